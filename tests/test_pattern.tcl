# Pattern post script tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
set script [file join $test::root tools pattern.tcl]
set cases [file join $test::root tests cases pattern]

# The figures that a good input prints, and those that its expected file gives
set figure_names {errors wrong_bits changed_cells read_ns}
set checked_names {errors read_ns}

# Allow for the three decimals of read_ns
set tolerance 0.0005

# Run one case folder and compare the output with its expected file
proc run_case {folder} {
    global script figure_names checked_names tolerance
    set name "pattern [file tail $folder]"
    set path [file join $folder expected]
    if {![file isfile $path]} {
        test::check $name 0 "no expected file"
        return
    }
    set expected [test::read_expected $path {exit 0}]
    lassign [test::run [info nameofexecutable] $script $folder] code output

    # Drop the line that exec adds to the output of a failing child
    regsub {\n?child process exited abnormally$} $output "" output
    set lines [split $output \n]
    set problems {}

    # Check a broken input
    if {[dict get $expected exit] != 0} {
        set problems [test::refusal_problems pattern $expected $code $output {=\s*[-+0-9.]}]
        test::check $name [expr {$problems eq ""}] [join $problems "; "]
        return
    }

    # Check the figures of a good input
    if {$code != 0} {
        lappend problems "exit $code: $output"
    }
    if {[llength $lines] != [llength $figure_names]} {
        lappend problems "want [llength $figure_names] lines, got: $output"
    }
    foreach figure $figure_names {
        if {![string is double -strict [test::figure $output $figure]]} {
            lappend problems "$figure missing"
        }
    }
    foreach figure $checked_names {
        set got [test::figure $output $figure]
        set want [dict get $expected $figure]
        if {[string is double -strict $got] && abs($got - $want) > $tolerance} {
            lappend problems "$figure = $got, want $want"
        }
    }
    test::check $name [expr {$problems eq ""}] [join $problems "; "]
}

foreach folder [lsort [glob -type d [file join $cases *]]] {
    run_case $folder
}

# The bench must write the pattern that the tool judges
source $script
set deck [test::text_of [file join $test::root benches pattern.sp]]
set order [lmap {match row} [regexp -all -inline -line {^vwwl(\d+) } $deck] {set row}]
test::check "pattern: the deck writes the rows in the tool's order" \
    [expr {$order eq $pattern::written_rows}] "deck writes rows $order, tool expects $pattern::written_rows"

set wrong {}
for {set row 0} {$row < $pattern::rows} {incr row} {
    for {set column 0} {$column < $pattern::columns} {incr column} {
        set value [pattern::start_value $row $column]
        set q [expr {$value ? "\{vdd\}" : "0"}]
        set qb [expr {$value ? "0" : "\{vdd\}"}]
        if {[string first "v(xdut.q${row}_$column)=$q v(xdut.qb${row}_$column)=$qb" $deck] < 0} {
            lappend wrong "$row,$column"
        }
    }
}
test::check "pattern: the deck starts every cell at the tool's start value" [expr {$wrong eq ""}] "cells $wrong"

set wrong {}
foreach row $pattern::written_rows column {0 1 2 3 4 5 6 7} {
    set value [pattern::expected $row $column]
    if {![regexp -line "^vwd$column wd$column 0 (\\S+)$" $deck -> level] || $level ne [expr {$value ? "\{vdd\}" : "0"}]} {
        lappend wrong $column
    }
}
test::check "pattern: the deck writes the inverse of each start value" [expr {$wrong eq ""}] "columns $wrong"

# The deck must write the tables in the columns that the tool reads
proc deck_list {deck table} {
    if {![regexp "wrdata [string map {. \\.} $table] (\[^\n\]*(?:\n\\+\[^\n\]*)*)" $deck -> list]} {
        return {}
    }
    return [regexp -all -inline {v\([^)]+\)} $list]
}
foreach {table names} [list pattern_read.txt [pattern::read_names] pattern_hold.txt [pattern::hold_names]] {
    set listed [deck_list $deck $table]
    test::check "pattern: the deck writes $table in the tool's columns" [expr {$listed eq $names}] \
        "deck writes [llength $listed] vectors, the tool reads [llength $names]"
}

# ngspice alone goes on without an .ic whose node the netlist lacks where the value is a plain
# number, so the bench must probe every node that it sets, and thus stop on a missing one
set probed [deck_list $deck pattern_hold.txt]
set set_nodes {}
foreach {match line} [regexp -all -inline -line {^\.ic (.*)$} $deck] {
    lappend set_nodes {*}[regexp -all -inline {v\([^)]+\)} $line]
}
set missing {}
foreach node $set_nodes {
    if {$node ni $probed} {
        lappend missing $node
    }
}
test::check "pattern: the deck probes every node that it sets by .ic" \
    [expr {[llength $set_nodes] == 272 && $missing eq ""}] \
    "[llength $set_nodes] nodes set, want 272; missing [join $missing { }]"

test::finish
