# Energy bench and its hand calculation

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root

set script tools/wbl_energy.tcl
set cases tests/cases/energy
set runs build/test/energy
set vdd 1.0

# Run one case folder and compare the output with its expected file
proc run_case {folder} {
    global script cases
    set name "wbl_energy [file tail $folder]"
    set expected [test::read_expected [file join $folder expected] {exit 0 vdd 1.0 array {} peer {}}]
    set paths {}
    foreach file {array peer} {
        set path [file join $folder [dict get $expected $file]]
        if {[dict get $expected $file] eq ""} {
            set path [file join $folder $file.spice]
            if {![file exists $path]} {
                set path [file join $cases $file.spice]
            }
        }
        lappend paths $path
    }
    lassign [test::run [info nameofexecutable] $script [file join $folder bench.txt] {*}$paths [dict get $expected vdd]] code output
    regsub {\n?child process exited abnormally$} $output "" output
    set problems {}

    # Check a broken input or a disagreement
    set want [dict get $expected exit]
    if {$want == 1} {
        set problems [test::refusal_problems wbl_energy $expected $code $output {(?n)^\s*[a-z_0-9]+\s*=\s*[-+0-9.]}]
    } elseif {$code != $want} {
        lappend problems "exit $code, want $want: $output"
    }
    if {$want == 3} {
        set last [lindex [split $output \n] end]
        if {[string first [dict get $expected message] $last] < 0} {
            lappend problems "last line lacks '[dict get $expected message]': $last"
        }
    }

    # Check the figures that the expected file gives, to 0.01%
    dict for {figure value} $expected {
        if {$figure in {exit message vdd array peer}} {
            continue
        }
        set got [test::figure $output $figure]
        set tolerance [expr {max(abs($value) * 1e-4, 1e-3)}]
        if {![string is double -strict $got] || abs($got - $value) > $tolerance} {
            lappend problems "$figure = '$got', want $value"
        }
    }
    test::check $name [expr {$problems eq ""}] [join $problems "; "]
}

foreach folder [lsort [glob -type d [file join $cases *]]] {
    run_case $folder
}

# The measured cycle of the bench must hold the values for which the tool picks its lines
source $script
set deck [test::text_of benches/energy.sp]
set held {}
foreach column {0 1} {
    foreach instance {xdut xpeer} {
        if {[regexp "v\\($instance\\.q2_$column\\)=(0|\\{vdd\\})" $deck -> value]} {
            lappend held $instance$column=[expr {$value eq "0" ? 0 : 1}]
        }
    }
}
test::check "energy: the measured row holds 0 in column 0 and 1 in column 1 of both arrays, as the tool takes" \
    [expr {$held eq {xdut0=0 xpeer0=0 xdut1=1 xpeer1=1}}] "row 2 holds $held"
test::check "energy: the tool charges WBLN0 and WBL1 of the array and WBL0 and WBLN1 of the peer" \
    [expr {$wbl_energy::charged eq {array {wbln0 wbl1} peer {wbl0 wbln1}}}] "$wbl_energy::charged"

# Run the bench on both extractions, and once without the low-swing array
set netlists {build/extracted/local_array_16x2.spice build/extracted/peer_array_16x2.spice}
foreach path $netlists {
    if {![file exists $path]} {
        test::check "energy: $path present" 0 "run make first"
        test::finish
    }
}
# Hold the bench to the hand figure at tt_27 only. The spec check runs every other corner on the
# same extractions, so a second corner here would only repeat one of its runs.
set corners {tt_27 tt 27}
set decks {}
foreach {corner process temp} $corners {
    lappend decks $corner $process $temp [concat $netlists benches/energy.sp]
}
lappend decks no_array tt 27 [list [lindex $netlists 1] benches/energy.sp]
test::write_decks $runs $vdd $decks
puts "running the energy bench at tt_27 on both extractions, and again without the low-swing array"
flush stdout
test::run_decks $runs $decks ok log

# Compare each corner with the hand calculation
foreach {corner process temp} $corners {
    test::check "energy: $corner runs" $ok($corner) "ngspice failed; see $runs/$corner/run.log"
    foreach figure {wbl_fj peer_wbl_fj wbl_ratio rise_mv equalized_mv weak_high_mv low_mv} {
        puts "  $corner bench: $figure = [test::figure $log($corner) $figure]"
    }
    lassign [test::run [info nameofexecutable] $script [file join $runs $corner run.log] {*}$netlists $vdd] code output
    foreach line [split $output \n] {
        puts "  $corner hand: $line"
    }
    test::check "energy: $corner, wbl_fj and peer_wbl_fj within 35% of the hand calculation" [expr {$code == 0}] \
        [lindex [split $output \n] end]

    # Check that each column's low line is held at VSS
    set low [test::figure $log($corner) low_mv]
    test::check "energy: $corner holds the low lines of the array within 20 mV of VSS" \
        [expr {[string is double -strict $low] && abs($low) < 20}] "low_mv '$low'"
}
test::check "energy: the bench fails without the low-swing array" [expr {!$ok(no_array)}] \
    "ngspice ran; see $runs/no_array/run.log"

test::finish
