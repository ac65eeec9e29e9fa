# Half-select and disturb benches

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root

set cases tests/cases/half_select
set extracted build/extracted/local_array_16x2.spice
set runs build/test/half_select
set vdd 1.0
set least_tolerance 0.001

if {![file exists $extracted]} {
    test::check "half select: extracted array present" 0 "$extracted is missing; run make first"
    test::finish
}

# Take the schematic files of the array from the configuration, so that they follow the netlist
set config [test::text_of signoff/local_array.toml]
if {![regexp {name = "local_array_16x2"\s*\nschematic = \[([^\]]*)\]} $config -> listed]} {
    test::check "half select: schematic of the array listed" 0 "no schematic list for local_array_16x2 in signoff/local_array.toml"
    test::finish
}
set schematic [regexp -all -inline {[^", ]+\.spice} $listed]

# Apply the dead pull-ups bug to a copy of the bench and its include files
set copy [file join $runs dead_pullups_benches]
file delete -force $copy
set copied [test::copy_bench benches/half_select.sp $copy]
puts "copied [join $copied {, }] for the dead pull-ups patch"
lassign [test::run patch -s -d $copy -p1 -i [file normalize tests/faults/dead_pullups.patch]] code output
test::check "half select: the dead pull-ups patch applies to a copy of the benches" [expr {$code == 0}] $output

# Take the netlist whose q5_1 is named n5_1, and check that it is the array's netlist otherwise
set renamed $cases/renamed_node.spice
set wanted [lrange [split [string map {" q5_1 " " n5_1 "} [test::text_of cells/local_array_16x2.spice]] \n] 2 end]
test::check "half select: the renamed-node netlist differs from the array's only in q5_1" \
    [expr {[lrange [split [test::text_of $renamed] \n] 2 end] eq $wanted}] "$renamed is out of date with cells/local_array_16x2.spice"
set without [lmap path $schematic {expr {$path eq "cells/local_array_16x2.spice" ? $renamed : $path}}]

# Write one deck for each run: name, process, temperature, files
set decks [list \
    straight tt 27 [list $extracted benches/half_select.sp] \
    swapped tt 27 [list $extracted benches/half_select.sp $cases/swap.sp] \
    selected tt 27 [list $extracted benches/half_select.sp $cases/select.sp] \
    dead_one tt 27 [concat $schematic [list $copy/benches/half_select.sp]] \
    dead_two tt 125 [concat $schematic [list $copy/benches/half_select.sp]] \
    disturb_straight ss -40 [concat $schematic [list benches/disturb.sp]] \
    disturb_swapped ss -40 [concat $schematic [list benches/disturb.sp $cases/swap.sp]] \
    no_array tt 27 [list benches/half_select.sp] \
    old_ports tt 27 [list $cases/ports_before_vddwb.spice benches/half_select.sp] \
    renamed_node tt 27 [concat $without [list benches/half_select.sp]] \
    renamed_node_hsa tt 27 [concat $without [list benches/half_select.sp]] \
]
test::write_decks $runs $vdd $decks

# Run one renamed-node deck in the HSPICE compatibility mode that signoff sets
set stream [open [file join $runs renamed_node_hsa .spiceinit] a]
puts $stream "set ngbehavior=hsa"
close $stream

# Run them side by side, one thread each
puts "running [expr {[llength $decks] / 4}] decks: three on the extracted array at tt_27, the rest on the schematic"
flush stdout
test::run_decks $runs $decks ok log

# Half-selected columns keep both data values, and the selected column takes its new value
foreach {name expected what} {
    straight {0 1} "column 0 reads 0 and column 1 reads 1"
    swapped {1 0} "column 0 reads 1 and column 1 reads 0"
    selected {1 1} "column 0 reads its new 1 and column 1 still reads 1"
} {
    test::check "half select: $name runs" $ok($name) "ngspice failed; see $runs/$name/run.log"
    set flips [test::figure $log($name) flips]
    set levels [lmap column {0 1} {test::figure $log($name) grbl${column}_mv}]
    puts "$name: flips = $flips, GRBL ends at [join $levels { and }] mV"
    test::check "half select: $name, $what" [expr {$flips eq "0" && [test::recount $log($name) $expected $vdd] eq "0"}] \
        "flips '$flips', GRBL levels $levels mV"
}
set readback [test::figure $log(straight) readback_ns]
puts "straight: readback_ns = $readback"
test::check "half select: straight prints its read-back time" \
    [expr {[string is double -strict $readback] && $readback > 0}] "readback_ns '$readback'"

# Dead LSBD pull-ups flip one cell at tt_27 and both at tt_125, and every flip is counted
foreach {name count expected} {dead_one 1 {0 1} dead_two 2 {0 1}} {
    test::check "half select: $name runs" $ok($name) "ngspice failed; see $runs/$name/run.log"
    set flips [test::figure $log($name) flips]
    set recounted [test::recount $log($name) $expected $vdd]
    puts "$name: flips = $flips, $recounted from the GRBL levels"
    test::check "half select: $name counts $count flipped cell[expr {$count > 1 ? {s} : {}}]" \
        [expr {$flips eq $count && $recounted eq $count}] "flips '$flips', $recounted from the GRBL levels"
}

# The disturb bench prints the least of two unequal column figures, whichever column holds it
foreach figure {margin wbl_high} {
    set holders {}
    foreach name {disturb_straight disturb_swapped} {
        if {!$ok($name)} {
            test::check "half select: $name runs" 0 "ngspice failed; see $runs/$name/run.log"
            continue
        }
        set least [test::figure $log($name) ${figure}_mv]
        set first [test::figure $log($name) ${figure}0_mv]
        set second [test::figure $log($name) ${figure}1_mv]
        puts "$name: ${figure}_mv = $least, column 0 $first, column 1 $second"
        if {![string is double -strict $least] || ![string is double -strict $first] || ![string is double -strict $second]} {
            test::check "half select: $name prints $figure" 0 "'$least', '$first', '$second'"
            continue
        }
        test::check "half select: $name, the two columns differ in $figure" [expr {$first != $second}] "both $first"
        test::near "half select: $name prints the least $figure" $least [expr {min($first, $second)}] $least_tolerance " mV"
        lappend holders [expr {$first < $second ? 0 : 1}]
    }
    if {[llength $holders] == 2} {
        test::check "half select: swapping the data moves the least $figure to the other column" \
            [expr {[lindex $holders 0] != [lindex $holders 1]}] "column [lindex $holders 0] holds it both ways"
    }
}

# An array that is missing, has the wrong ports or lacks a node of the .ic list voids the run
foreach {name what} {
    no_array "without the array"
    old_ports "with the array's ports from before VDDWB"
    renamed_node "whose array has no node q5_1"
    renamed_node_hsa "whose array has no node q5_1, in compatibility mode"
} {
    set flips [test::figure $log($name) flips]
    test::check "half select: a deck $what fails" [expr {!$ok($name)}] "ngspice ran; see $runs/$name/run.log"
    test::check "half select: a deck $what prints no flips" [expr {$flips eq ""}] "flips = $flips"
}
foreach name {renamed_node renamed_node_hsa} {
    test::check "half select: $name stops on the .ic of the missing node" \
        [regexp {IC on non-existent node - xdut\.q5_1} $log($name)] "see $runs/$name/run.log"
}

test::finish
