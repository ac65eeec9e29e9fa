# Read bench on the extracted 16x2 array

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root

set cases tests/cases/read
set extracted build/extracted/local_array_16x2.spice
set runs build/test/read
set vdd 1.0
set trip_tolerance_mv 2.0
set column_tolerance_ns 0.05

if {![file exists $extracted]} {
    test::check "read: extracted array present" 0 "$extracted is missing; run make first"
    test::finish
}

# Read row 15 both ways round at tt_27, and find the trip point a second way
test::deck [file join $runs straight] tt 27 $vdd [list $extracted benches/read.sp]
test::deck [file join $runs swapped] tt 27 $vdd [list $extracted benches/read.sp $cases/swap.sp]
test::deck [file join $runs trip] tt 27 $vdd [list cells/local_read.spice $cases/trip.sp]
puts "running the read bench at tt_27 with each column reading 0 in turn, and the schematic trip point"
flush stdout
set channels {}
foreach name {straight swapped trip} {
    dict set channels $name [test::start_run [file join $runs $name]]
}
foreach name {straight swapped trip} {
    lassign [test::finish_run [dict get $channels $name] [file join $runs $name]] ok log($name)
    test::check "read: $name runs" $ok "ngspice failed; see $runs/$name/run.log"
}

# A stored 0 pulls GRBL low, and a stored 1 leaves it high (finding R1)
foreach {name zero one} {straight 0 1 swapped 1 0} {
    set low [test::figure $log($name) grbl_zero_end_mv]
    set high [test::figure $log($name) grbl_one_low_mv]
    puts "$name: GRBL of column $zero (stores 0) ends at $low mV, GRBL of column $one (stores 1) stays above $high mV"
    test::check "read: $name, the stored 0 of column $zero pulls GRBL low" \
        [expr {[string is double -strict $low] && $low < 0.1 * $vdd * 1000}] "GRBL ends at '$low' mV"
    test::check "read: $name, the stored 1 of column $one leaves GRBL high" \
        [expr {[string is double -strict $high] && $high > 0.9 * $vdd * 1000}] "GRBL falls to '$high' mV"
}

# The two columns are mirror images, so they read alike
foreach {figure label tolerance unit} [list access_ns "access time" $column_tolerance_ns ns read1_margin_mv "read-1 margin" 1.0 mV] {
    set first [test::figure $log(straight) $figure]
    set second [test::figure $log(swapped) $figure]
    puts "$label: $first $unit reading straight, $second $unit swapped"
    test::near "read: both columns give one $label" $first $second $tolerance " $unit"
}

# The trip point in the extracted array against the schematic inverter
set extracted_trip [test::figure $log(straight) trip_mv]
set schematic_trip [test::figure $log(trip) trip_mv]
puts "trip point: $extracted_trip mV in the extracted array, $schematic_trip mV in the schematic inverter"
test::near "read: trip point agrees with the schematic inverter" $extracted_trip $schematic_trip $trip_tolerance_mv " mV"

# The margin is the lowest RBL less the trip point
set low [test::figure $log(straight) rbl_one_low_mv]
set margin [test::figure $log(straight) read1_margin_mv]
if {[string is double -strict $low] && [string is double -strict $extracted_trip]} {
    test::near "read: margin is the lowest RBL less the trip point" $margin [expr {$low - $extracted_trip}] 0.01 " mV"
} else {
    test::check "read: lowest RBL and trip point printed" 0 "lowest RBL '$low', trip '$extracted_trip'"
}
test::finish
