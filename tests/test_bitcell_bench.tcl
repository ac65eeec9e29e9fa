# Bitcell bench tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root

set cases tests/cases/bitcell_bench
set extracted build/extracted/bitcell_tile.spice
set runs build/test/bitcell_bench
set tolerance_mv 5.0

if {![file exists $extracted]} {
    test::check "bitcell bench: extracted tile present" 0 "$extracted is missing; run make first"
    test::finish
}

# Write one deck for each run, every one at tt and 27 C
set decks [dict create \
    dc_extracted [list $extracted benches/bitcell.sp] \
    ramp_extracted [list $extracted $cases/write_ramp.sp] \
    unwritable [list $cases/unwritable_tile.spice benches/bitcell.sp] \
    unwritable_ramp [list $cases/unwritable_tile.spice $cases/write_ramp.sp] \
    late_write [list $cases/late_write_tile.spice benches/bitcell.sp] \
    late_write_ramp [list $cases/late_write_tile.spice $cases/write_ramp.sp] \
    weak_write0 [list $cases/weak_write0_tile.spice benches/bitcell.sp] \
    weak_write1 [list $cases/weak_write1_tile.spice benches/bitcell.sp] \
]
dict for {name files} $decks {
    test::deck [file join $runs $name] tt 27 1.0 $files
}

# Run them side by side, one thread each
puts "running [dict size $decks] ngspice decks at tt_27"
flush stdout
set channels {}
foreach name [dict keys $decks] {
    dict set channels $name [test::start_run [file join $runs $name]]
}
foreach name [dict keys $decks] {
    set folder [file join $runs $name]
    lassign [test::finish_run [dict get $channels $name] $folder] ok log($name)
    test::check "bitcell bench: $name runs" $ok "ngspice failed; see $folder/run.log"
}

# Read the butterfly script's figures from a DC run folder
proc bench_figures {folder} {
    lassign [test::run tclsh tools/butterfly.tcl $folder 1.0] code output
    return [list $code $output]
}

# Compare the DC write margin with the slow ramp on the extraction
lassign [bench_figures $runs/dc_extracted] code output
test::check "bitcell bench: butterfly reads the extracted run" [expr {$code == 0}] $output
foreach data {0 1} {
    set dc [test::figure $output write_margin_${data}_mv]
    set flip [test::figure $log(ramp_extracted) wwl_flip_$data]
    if {[string is double -strict $flip]} {
        set ramp [expr {1000.0 * (1.0 - $flip)}]
        puts [format "writing %d: DC sweep %s mV, 5 us ramp %.3f mV" $data $dc $ramp]
        test::near "bitcell bench: DC write margin writing $data within $tolerance_mv mV of the ramp" $dc $ramp $tolerance_mv " mV"
    } else {
        test::check "bitcell bench: ramp flips writing $data" 0 "wwl_flip_$data not measured"
    }
}

# Check that an unwritable cell gives a margin of 0 and no error, after the ramp shows it unwritable
test::check "bitcell bench: the ramp never writes the unwritable cell" \
    [expr {![regexp -line {^\s*wwl_flip_[01]\s*=\s*[-+0-9.]} $log(unwritable_ramp)]}] "a flip was measured in $runs/unwritable_ramp/run.log"
lassign [bench_figures $runs/unwritable] code output
test::check "bitcell bench: unwritable cell measures" [expr {$code == 0}] $output
test::check "bitcell bench: unwritable cell has a write margin of 0" \
    [expr {[test::figure $output write_margin_mv] eq "0.000"}] "write_margin_mv = [test::figure $output write_margin_mv]"
test::check "bitcell bench: unwritable cell still has a hold SNM" \
    [expr {[test::figure $output hold_snm_mv] > 0}] "hold_snm_mv = [test::figure $output hold_snm_mv]"

# Check that a cell writing just under VDD keeps its small margin, as the ramp measures it
lassign [bench_figures $runs/late_write] code output
set dc [test::figure $output write_margin_mv]
set flips [lmap data {0 1} {test::figure $log(late_write_ramp) wwl_flip_$data}]
if {$code == 0 && [string is double -strict [lindex $flips 0]] && [string is double -strict [lindex $flips 1]]} {
    set ramp [expr {1000.0 * (1.0 - max([lindex $flips 0], [lindex $flips 1]))}]
    puts [format "late write: DC sweep %s mV, 5 us ramp %.3f mV" $dc $ramp]
    test::check "bitcell bench: a late write keeps a margin above 0" [expr {$dc > 0}] "write_margin_mv = $dc"
    test::near "bitcell bench: a late write within $tolerance_mv mV of the ramp" $dc $ramp $tolerance_mv " mV"
} else {
    test::check "bitcell bench: late write measured by both methods" 0 "code $code, DC $dc, ramp flips $flips"
}

# Check that the worse data value is printed, with either side weak
foreach {name worse better} {weak_write0 0 1 weak_write1 1 0} {
    lassign [bench_figures $runs/$name] code output
    set margin [test::figure $output write_margin_mv]
    set low [test::figure $output write_margin_${worse}_mv]
    set high [test::figure $output write_margin_${better}_mv]
    puts "$name: write_margin_0_mv = [test::figure $output write_margin_0_mv], write_margin_1_mv = [test::figure $output write_margin_1_mv]"
    test::check "bitcell bench: $name makes writing $worse the worse value" \
        [expr {$code == 0 && $low < $high}] "writing $worse $low mV, writing $better $high mV"
    test::check "bitcell bench: $name prints the worse value" \
        [expr {$code == 0 && $margin eq $low}] "write_margin_mv $margin, writing $worse $low mV"
}

test::finish
