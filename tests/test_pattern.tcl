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
    set expected [test::read_expected $path {exit 0 scheme lsbd}]
    lassign [test::run [info nameofexecutable] $script $folder -scheme [dict get $expected scheme]] code output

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

# Arguments just past those that the tool takes
foreach {name words} {"no run folder" {} "an unknown scheme" {-scheme nokit} "a scheme with no word" {-scheme}
    "an option with no scheme" {-peer} "a word after the scheme" {-scheme peer peer}} {
    lassign [test::run [info nameofexecutable] $script {*}[expr {$name eq "no run folder" ? "" : [list [file join $cases good]]}] {*}$words] code output
    test::check "pattern: $name is refused" [expr {$code == 1 && [string match "*usage:*" $output]}] "exit $code: $output"
}

# A deck with each of its includes, from the benches folder, in place of its .include line
proc deck_text {name} {
    set folder [file join $test::root benches]
    set lines {}
    foreach line [split [test::text_of [file join $folder $name]] \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> included]} {
            lappend lines {*}[split [test::text_of [file join $folder $included]] \n]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# The deck must write the tables in the columns that the tool reads
proc deck_list {deck table} {
    if {![regexp "wrdata [string map {. \\.} $table] (\[^\n\]*(?:\n\\+\[^\n\]*)*)" $deck -> list]} {
        return {}
    }
    return [regexp -all -inline {v\([^)]+\)} $list]
}

# Both benches must write the pattern that the tool judges, each with its write bitlines where the
# tool's scheme expects them
source $script
foreach {bench scheme level} {pattern.sp lsbd 0 peer_pattern.sp peer "\{vdd\}"} {
    set deck [deck_text $bench]
    set order [lmap {match row} [regexp -all -inline -line {^vwwl(\d+) } $deck] {set row}]
    test::check "pattern: $bench writes the rows in the tool's order" \
        [expr {$order eq [pattern::written_rows]}] "deck writes rows $order, tool expects [pattern::written_rows]"

    # The array's wordlines come from the stimulus only in the addressed rows, and are tied low elsewhere
    set nodes {}
    if {[regexp {\nxdut ([^\n]*(?:\n\+[^\n]*)*)} $deck -> instance]} {
        set nodes [regexp -all -inline {\S+} [string map {"\n+" " "} $instance]]
    }
    set read_rows [lmap cycle [pattern::reads] {lindex $cycle 0}]
    set wrong {}
    for {set row 0} {$row < $pattern::rows} {incr row} {
        set wwl [expr {$row in [pattern::written_rows] ? "wwl$row" : "low"}]
        set rwl [expr {$row in [pattern::written_rows] || $row in $read_rows ? "rwl$row" : "low"}]
        if {[lindex $nodes $row] ne $wwl || [lindex $nodes [expr {$pattern::rows + $row}]] ne $rwl} {
            lappend wrong $row
        }
    }
    test::check "pattern: $bench drives the wordlines of the rows that the sequence addresses" \
        [expr {[llength $nodes] && $wrong eq ""}] "[llength $nodes] nodes on xdut; rows $wrong"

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
    test::check "pattern: $bench starts every cell at the tool's start value" [expr {$wrong eq ""}] "cells $wrong"

    set wrong {}
    set words " [string map {\n " "} $deck] "
    for {set column 0} {$column < $pattern::columns} {incr column} {
        foreach line [list wbl$column wbln$column] {
            if {[string first " v(xdut.$line)=$level " $words] < 0} {
                lappend wrong $line
            }
        }
    }
    test::check "pattern: $bench starts every write bitline at $level, as the tool judges -scheme $scheme" \
        [expr {$wrong eq ""}] "lines $wrong"

    set wrong {}
    foreach cycle [dict get [pattern::sequence] cycles] {
        if {[dict get $cycle kind] ne "write"} {
            continue
        }
        set column [dict get $cycle column]
        if {![regexp -line "^vwd$column wd$column 0 (\\S+)$" $deck -> written] || $written ne [expr {[dict get $cycle data] ? "\{vdd\}" : "0"}]} {
            lappend wrong $column
        }
    }
    test::check "pattern: $bench writes the data of the sequence" [expr {$wrong eq ""}] "columns $wrong"

    foreach {table names} [list pattern_read.txt [pattern::read_names] pattern_hold.txt [pattern::hold_names]] {
        set listed [deck_list $deck $table]
        test::check "pattern: $bench writes $table in the tool's columns" [expr {$listed eq $names}] \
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
    test::check "pattern: $bench probes every node that it sets by .ic" \
        [expr {[llength $set_nodes] == 272 && $missing eq ""}] \
        "[llength $set_nodes] nodes set, want 272; missing [join $missing { }]"

    # The stimulus is shared: a deck's own lines are only its include, the start of its write
    # bitlines, their equalizer or precharge, and its array
    set own {}
    foreach line [split [test::text_of [file join $test::root benches $bench]] \n] {
        if {$line eq "" || [string match "\\**" $line]} {
            continue
        }
        if {![regexp {^(\.include pattern_stimulus\.inc|\.ic v\(xdut\.wbln?\d|veq |vwpreb |\.param wpre_|xdut |\+ )} $line]} {
            lappend own [string range $line 0 30]
        }
    }
    test::check "pattern: $bench takes its stimulus from pattern_stimulus.inc" [expr {$own eq ""}] "own lines: [join $own {; }]"
}

test::finish
