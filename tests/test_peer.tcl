# Peer half-select bench

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root

set cases tests/cases/half_select
set extracted build/extracted/peer_array_16x2.spice
set runs build/test/peer
set vdd 1.0
set least_swing_mv [expr {0.9 * $vdd * 1000}]
set largest_gap_mv 50.0

if {![file exists $extracted]} {
    test::check "peer: extracted peer array present" 0 "$extracted is missing; run make first"
    test::finish
}
set netlist [list $extracted]

# Apply each deliberate bug to its own copy of the bench and its include files
foreach fault {wbl_precharge_off vddwb_low write_driver_off} {
    set copy [file join $runs ${fault}_benches]
    file delete -force $copy
    test::copy_bench benches/peer_half_select.sp $copy
    lassign [test::run patch -s -d $copy -p1 -i [file normalize tests/faults/$fault.patch]] code output
    test::check "peer: the $fault patch applies to a copy of the benches" [expr {$code == 0}] $output
}

# Write one deck for each run: name, process, temperature, files
set corners {tt_27 tt 27 ss_m40 ss -40 ff_125 ff 125}
set decks {}
foreach {corner process temp} $corners {
    lappend decks straight_$corner $process $temp [concat $netlist [list benches/peer_half_select.sp]]
    lappend decks swapped_$corner $process $temp [concat $netlist [list benches/peer_half_select.sp $cases/swap.sp]]
    lappend decks selected_$corner $process $temp [concat $netlist [list benches/peer_half_select.sp $cases/select.sp]]
}
lappend decks no_array tt 27 [list benches/peer_half_select.sp]
lappend decks wbl_precharge_off tt 27 [concat $netlist [list $runs/wbl_precharge_off_benches/benches/peer_half_select.sp]]
lappend decks vddwb_low tt 27 [concat $netlist [list $runs/vddwb_low_benches/benches/peer_half_select.sp]]
lappend decks write_driver_off tt 27 [concat $netlist [list $runs/write_driver_off_benches/benches/peer_half_select.sp $cases/select.sp]]
test::write_decks $runs $vdd $decks

# Run them side by side, one thread each
puts "running [expr {[llength $decks] / 4}] decks on $extracted: three cases at tt_27, ss_m40 and ff_125, then the broken inputs at tt_27"
flush stdout
test::run_decks $runs $decks ok log

# Check every case at every corner
foreach {corner process temp} $corners {
    foreach {case expected half_selected what} {
        straight {0 1} 1 "column 0 reads 0 and column 1 reads 1"
        swapped {1 0} 1 "column 0 reads 1 and column 1 reads 0"
        selected {1 1} 0 "column 0 reads its new 1 and column 1 still reads 1"
    } {
        set name ${case}_$corner
        test::check "peer: $name runs" $ok($name) "ngspice failed; see $runs/$name/run.log"

        # Read the figures and check the read-back
        set flips [test::figure $log($name) flips]
        set levels [lmap column {0 1} {test::figure $log($name) grbl${column}_mv}]
        set swing [test::figure $log($name) swing_mv]
        set gap [test::figure $log($name) precharge_gap_mv]
        puts "$name: flips = $flips, GRBL ends at [join $levels { and }] mV, swing_mv = $swing, precharge_gap_mv = $gap"
        test::check "peer: $name, $what" [expr {$flips eq "0" && [test::recount $log($name) $expected $vdd] eq "0"}] \
            "flips '$flips', GRBL levels $levels mV"

        # Check the full swing of the half-selected columns
        if {$half_selected} {
            test::check "peer: $name swings the half-selected bitlines by at least $least_swing_mv mV" \
                [expr {[string is double -strict $swing] && $swing >= $least_swing_mv}] "swing_mv '$swing'"
        }

        # Check the precharge before the next cycle
        test::check "peer: $name precharges every write bitline to within $largest_gap_mv mV of VDDWB" \
            [expr {[string is double -strict $gap] && $gap <= $largest_gap_mv}] "precharge_gap_mv '$gap'"
    }
}

# The printed swing and gap are the least swing and the lowest of the four bitlines, whichever
# column holds them, and swapping the data moves them at tt_27
foreach {corner process temp} $corners {
    foreach case {straight swapped} {
        set name ${case}_$corner
        set swings [lmap column {0 1} {test::figure $log($name) swing${column}_mv}]
        set lines {}
        foreach line {wbl0 wbln0 wbl1 wbln1} {
            lappend lines [test::figure $log($name) ${line}_next]
        }
        set supply [test::figure $log($name) supply_next]
        set numbers [concat $swings $lines [list $supply]]
        if {[lsearch -not -regexp $numbers {^[-+0-9.eE]+$}] >= 0} {
            test::check "peer: $name prints every column's swing and bitline" 0 "swings $swings, bitlines $lines, supply $supply"
            continue
        }
        test::check "peer: $name, the two columns differ in swing" [expr {[lindex $swings 0] != [lindex $swings 1]}] "both [lindex $swings 0]"
        test::near "peer: $name prints the least swing" [test::figure $log($name) swing_mv] [tcl::mathfunc::min {*}$swings] 0.001 " mV"
        test::near "peer: $name prints the gap to the lowest bitline" [test::figure $log($name) precharge_gap_mv] \
            [expr {($supply - [tcl::mathfunc::min {*}$lines]) * 1000}] 0.01 " mV"
        set lowest($name) [lsearch -exact $lines [tcl::mathfunc::min {*}$lines]]
        set least($name) [lsearch -exact $swings [tcl::mathfunc::min {*}$swings]]
    }
}
if {[info exists least(straight_tt_27)] && [info exists least(swapped_tt_27)]} {
    test::check "peer: swapping the data moves the least swing to the other column" \
        [expr {$least(straight_tt_27) != $least(swapped_tt_27)}] "column $least(straight_tt_27) holds it both ways"
    test::check "peer: swapping the data moves the lowest bitline" \
        [expr {$lowest(straight_tt_27) != $lowest(swapped_tt_27)}] "line $lowest(straight_tt_27) is lowest both ways"
}

# Check that a deck without the array fails
set flips [test::figure $log(no_array) flips]
test::check "peer: a deck without the array fails" [expr {!$ok(no_array)}] "ngspice ran; see $runs/no_array/run.log"
test::check "peer: a deck without the array prints no flips" [expr {$flips eq ""}] "flips = $flips"

# Check that each figure can fail just past its limit
foreach {name figure failing} {
    wbl_precharge_off precharge_gap_mv {$value > $largest_gap_mv}
    vddwb_low swing_mv {$value < $least_swing_mv}
} {
    test::check "peer: $name runs" $ok($name) "ngspice failed; see $runs/$name/run.log"
    set value [test::figure $log($name) $figure]
    puts "$name: $figure = $value"
    test::check "peer: $name fails its $figure limit" \
        [expr {[string is double -strict $value] && [expr $failing]}] "$figure '$value'"
}

# Check that a dead write driver leaves the selected column unwritten and the flip is counted
test::check "peer: write_driver_off runs" $ok(write_driver_off) "ngspice failed; see $runs/write_driver_off/run.log"
set flips [test::figure $log(write_driver_off) flips]
set recounted [test::recount $log(write_driver_off) {1 1} $vdd]
set swings [lmap column {0 1} {test::figure $log(write_driver_off) swing${column}_mv}]
puts "write_driver_off: flips = $flips, $recounted from the GRBL levels, column swings [join $swings { and }] mV"
test::check "peer: write_driver_off counts the unwritten selected cell" \
    [expr {$flips eq "1" && $recounted eq "1"}] "flips '$flips', $recounted from the GRBL levels"

test::finish
