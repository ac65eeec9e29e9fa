# Liberty check tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root
source tools/check_liberty.tcl
set cases tests/cases/liberty
set sample $cases/sample.lib
set lef views/local_array_16x8.lef

# Parse the sample
puts "parsing $sample"
set library [check_liberty::parse $sample]
test::check "liberty: the sample parses as local_array_16x8_ss_m40 at 1.0 V and -40 C" \
    [expr {[dict get $library library] eq "local_array_16x8_ss_m40" && [dict get $library voltage] == 1.0
        && [dict get $library temperature] == -40 && [dict get $library area] == 4649.103}] \
    "[dict get $library library], [dict get $library voltage] V, [dict get $library temperature] C, area [dict get $library area]"
set want_pins [list {WWL 16 input} {RWL 16 input} {CLE 8 input} {DRN 1 input} {EQ 1 input} {PREB 1 input} \
    {RDE 1 input} {WD 8 input} {GRBL 8 output} {VDDWB 1 pg} {VDD 1 pg} {VSS 1 pg}]
test::check "liberty: the sample's pins, buses and pg_pins in order" \
    [expr {[dict get $library pins] eq $want_pins}] [dict get $library pins]
test::check "liberty: the sample's templates and their indices" \
    [expr {[dict get $library templates read_delay index_1] eq {0.1 0.4 1}
        && [dict get $library templates read_delay index_2] eq {0.05 0.15 0.4}
        && [dict get $library templates write_constraint index_1] eq {0.1 0.8}
        && [dict get $library templates write_constraint index_2] eq {0.1 0.8}}] [dict get $library templates]
set kinds [lmap table [dict get $library tables] {
    list [dict get $table pin] [dict get $table related] [dict get $table timing_type] [dict get $table kind]
}]
set want_kinds [list {WD WWL setup_falling rise_constraint} {WD WWL setup_falling fall_constraint} \
    {WD WWL hold_falling rise_constraint} {WD WWL hold_falling fall_constraint} \
    {GRBL RWL combinational cell_fall} {GRBL RWL combinational fall_transition}]
test::check "liberty: the sample's six tables, the read arc and the write checks" \
    [expr {$kinds eq $want_kinds}] $kinds

# Look up entries off the diagonal, so that swapped indices show
foreach {i j want} {0 2 {3 0.1 0.4} 2 1 {2 1 0.15}} {
    set got [check_liberty::table_at $library GRBL RWL combinational cell_fall $i $j]
    test::check "liberty: table_at gives entry $i, $j of cell_fall with its index values" \
        [expr {$got eq $want}] "got $got, want $want"
}
test::refused liberty CHECK_LIBERTY "table_at of a table that does not exist" \
    {check_liberty::table_at $library GRBL WWL combinational cell_fall 0 0} "no cell_fall table of GRBL from WWL"
test::refused liberty CHECK_LIBERTY "table_at past the last row" \
    {check_liberty::table_at $library GRBL RWL combinational cell_fall 3 0} "no entry 3, 0"

# Run the sample through OpenSTA, Yosys and the LEF
puts "reading $sample into OpenSTA and Yosys"
set code [catch {check_liberty::opensta $sample} figures]
test::check "liberty: OpenSTA reads the sample with no warning and finds the read path and both checks" \
    [expr {$code == 0}] $figures
if {!$code} {
    set want [dict create \
        delay [lindex [check_liberty::table_at $library GRBL RWL combinational cell_fall 0 0] 0] \
        setup [lindex [check_liberty::table_at $library WD WWL setup_falling rise_constraint 0 0] 0] \
        hold [lindex [check_liberty::table_at $library WD WWL hold_falling rise_constraint 0 0] 0]]
    foreach name {delay setup hold} {
        test::near "liberty: OpenSTA's $name equals the first entry of its table" \
            [dict get $figures $name] [dict get $want $name] 1e-4 " ns"
    }
}
set code [catch {check_liberty::yosys $sample} ports]
test::check "liberty: Yosys reads the sample with no warning, with the ports parsed" \
    [expr {$code == 0 && $ports eq [lrange $want_pins 0 8]}] $ports
set code [catch {check_liberty::against_lef $library $lef} result]
test::check "liberty: the sample agrees with $lef" [expr {$code == 0}] $result

# Refuse the broken cases
puts "refusing the broken cases"
foreach {name script words} {
    "a missing file" {check_liberty::parse $cases/missing.lib} "missing.lib: no such file"
    "a dropped brace" {check_liberty::parse $cases/garbled.lib} "garbled.lib:131: pin (EQ) cannot be inside pin (DRN)"
    "a library left open" {check_liberty::parse $cases/unclosed.lib} "unclosed.lib:2: library (local_array_16x8_ss_m40) is never closed"
    "a row one value short" {check_liberty::parse $cases/short_row.lib} "short_row.lib:200: cell_fall of GRBL has 2 values in row 2"
    "a value with a unit" {check_liberty::parse $cases/not_a_number.lib} "not_a_number.lib:205: values holds '2ns'"
    "a table on an unknown template" {check_liberty::parse $cases/unknown_template.lib} "unknown_template.lib:199: cell_fall of GRBL names an unknown template"
    "a line without its colon" {check_liberty::parse $cases/unparsed_line.lib} "unparsed_line.lib:133: cannot read 'direction input;'"
    "GRBL as an input" {check_liberty::against_lef $cases/grbl_input.lib $lef} "LEF pin GRBL\[0\]"
    "an area 1 um2 too large" {check_liberty::against_lef $cases/area_off.lib $lef} "area 4650.1030 differs"
    "GRBL one bit narrow" {check_liberty::against_lef $cases/grbl_width_7.lib $lef} "LEF pin GRBL\[7\]"
    "a read arc on related_pin" {check_liberty::opensta $cases/related_pin.lib} "Warning 1216"
    "a missing file in OpenSTA" {check_liberty::opensta $cases/missing.lib} "no such file"
    "a missing file in Yosys" {check_liberty::yosys $cases/missing.lib} "no such file"
    "a dropped brace in Yosys" {check_liberty::yosys $cases/garbled.lib} "Syntax error"
    "a missing LEF" {check_liberty::against_lef $library $cases/missing.lef} "no such file"
} {
    test::refused liberty CHECK_LIBERTY $name $script $words
}

# Run the command line on every case
puts "running tools/check_liberty.tcl on every case"
lassign [test::run tclsh tools/check_liberty.tcl $sample] code output
test::check "liberty: the command passes the sample in four steps" \
    [expr {$code == 0 && [regexp -all -line {^ok } $output] == 4 && ![regexp -line {^FAIL } $output]}] \
    "exit $code: $output"
foreach {name step} {
    missing parse garbled parse unclosed parse short_row parse not_a_number parse unknown_template parse
    unparsed_line parse grbl_input against_lef area_off against_lef grbl_width_7 against_lef related_pin opensta
} {
    lassign [test::run tclsh tools/check_liberty.tcl $cases/$name.lib] code output
    test::check "liberty: the command fails $name.lib in its $step step" \
        [expr {$code == 1 && [regexp -line "^FAIL $step " $output]}] "exit $code: $output"
}
lassign [test::run tclsh tools/check_liberty.tcl $cases/missing.lib] code output
test::check "liberty: the command passes no step of a missing file" \
    [expr {$code == 1 && ![regexp -line {^ok } $output] && [regexp -all -line {^FAIL } $output] == 4}] "exit $code: $output"
lassign [test::run tclsh tools/check_liberty.tcl $sample $cases/area_off.lib] code output
test::check "liberty: one failing file of two fails the command" [expr {$code == 1}] "exit $code: $output"
lassign [test::run tclsh tools/check_liberty.tcl] code output
test::check "liberty: no file is refused" [expr {$code == 1 && [string match "usage:*" $output]}] "exit $code: $output"

test::finish
