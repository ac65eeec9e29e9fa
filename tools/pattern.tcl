# Pattern bench read-back errors and read time

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] pattern_sequence.tcl]

namespace eval pattern {
    variable rows $pattern_sequence::rows
    variable columns $pattern_sequence::columns
    variable sequence_path [file join [file dirname [file dirname [file normalize [info script]]]] benches pattern_sequence.txt]
}

# Stop with a message about the input
proc pattern::fail {message} {
    return -code error -errorcode {INPUT PATTERN} $message
}

# Read the benches' sequence once
proc pattern::sequence {} {
    variable sequence_path
    variable sequence
    if {![info exists sequence]} {
        set sequence [pattern_sequence::load $sequence_path]
    }
    return $sequence
}

proc pattern::start_value {row column} {
    return [pattern_sequence::start_value $row $column]
}

# Rows of the write cycles, in their order
proc pattern::written_rows {} {
    set rows {}
    foreach cycle [dict get [sequence] cycles] {
        if {[dict get $cycle kind] eq "write"} {
            lappend rows [dict get $cycle row]
        }
    }
    return $rows
}

# Read cycles in their order; return a list of {row values}, the values that the columns of the
# row must read back, column 0 first
proc pattern::reads {} {
    set reads {}
    foreach cycle [dict get [sequence] cycles] values [pattern_sequence::replay [sequence]] {
        if {[dict get $cycle kind] eq "read"} {
            lappend reads [list [dict get $cycle row] $values]
        }
    }
    return $reads
}

# Read a table and pick the named columns; return a dict of name to {times values}
proc pattern::columns_of {path names} {
    set table [wrdata::read_table $path [expr {[llength $names] + 1}]]
    set header [string tolower [dict get $table header]]
    set rows [dict get $table rows]
    set times [lmap row $rows {lindex $row 0}]
    for {set i 1} {$i < [llength $times]} {incr i} {
        if {[lindex $times $i] <= [lindex $times $i-1]} {
            fail "$path:[lindex [dict get $table lines] $i]: time does not increase"
        }
    }

    set picked {}
    foreach name $names {
        set index [lsearch -exact $header [string tolower $name]]
        if {$index < 1} {
            fail "$path: no column $name"
        }
        dict set picked $name [list $times [lmap row $rows {lindex $row $index}]]
    }
    return $picked
}

# Take VDD from its column, which a DC source holds
proc pattern::supply {path picked} {
    set vdd [lindex [dict get $picked v(vdd)] 1 0]
    if {!($vdd > 0)} {
        fail "$path: VDD is $vdd V, not positive"
    }
    return $vdd
}

# Interpolate a waveform at a time within it
proc pattern::value_at {wave time} {
    lassign $wave times values
    return [wrdata::interpolate $times $values $time]
}

# Times at which a waveform crosses a level going up or down, interpolated
proc pattern::crossings {wave level direction} {
    lassign $wave times values
    set sense [expr {$direction eq "rise" ? 1 : -1}]
    set found {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set before [expr {$sense * ([lindex $values $i-1] - $level)}]
        set after [expr {$sense * ([lindex $values $i] - $level)}]
        if {$before < 0 && $after >= 0} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            lappend found [expr {$t0 + ($t1 - $t0) * $before / ($before - $after)}]
        }
    }
    return $found
}

# Find the read cycle of a row: its RWL pulse with RDE high; return {rise fall}
proc pattern::read_pulse {path picked row half} {
    set rwl [dict get $picked v(rwl$row)]
    set rises [crossings $rwl $half rise]
    set falls [crossings $rwl $half fall]
    if {[llength $rises] != [llength $falls]} {
        fail "$path: RWL of row $row rises [llength $rises] times and falls [llength $falls] times"
    }

    set pulses {}
    foreach rise $rises fall $falls {
        if {$fall <= $rise} {
            fail "$path: RWL of row $row falls at $fall s before it rises at $rise s"
        }
        if {[value_at [dict get $picked v(rde)] [expr {($rise + $fall) / 2}]] > $half} {
            lappend pulses [list $rise $fall]
        }
    }
    if {[llength $pulses] != 1} {
        fail "$path: row $row is read [llength $pulses] times with RDE high, not once"
    }
    return [lindex $pulses 0]
}

# Vectors of the read table, in the order that the deck writes them
proc pattern::read_names {} {
    variable columns
    set names [list v(vdd) v(rde)]
    foreach cycle [reads] {
        lappend names v(rwl[lindex $cycle 0])
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend names v(grbl$column)
    }
    return $names
}

# Vectors of the hold table, in the order that the deck writes them: both storage nodes of every
# cell, row by row, then the write bitlines, which are every node that the deck sets by .ic
proc pattern::hold_names {} {
    variable rows
    variable columns
    set names [list v(vdd)]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend names v(xdut.q${row}_$column) v(xdut.qb${row}_$column)
        }
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend names v(xdut.wbl$column) v(xdut.wbln$column)
    }
    return $names
}

# Judge the reads; return {wrong read-times}
# A column reads 0 when its GRBL, precharged above half swing as RWL rises, is below half as
# RWL falls, and 1 when it stays above. A GRBL already low as RWL rises reads wrong.
proc pattern::judge_reads {path} {
    variable columns
    set picked [columns_of $path [read_names]]
    set half [expr {[supply $path $picked] / 2.0}]

    set wrong 0
    set times {}
    foreach cycle [reads] {
        lassign $cycle row expected
        lassign [read_pulse $path $picked $row $half] rise fall
        for {set column 0} {$column < $columns} {incr column} {
            set grbl [dict get $picked v(grbl$column)]
            if {[value_at $grbl $rise] <= $half} {
                incr wrong
                continue
            }
            set read [expr {[value_at $grbl $fall] > $half}]
            if {$read != [lindex $expected $column]} {
                incr wrong
            }
            if {!$read} {
                foreach crossing [crossings $grbl $half fall] {
                    if {$crossing > $rise} {
                        lappend times [expr {$crossing - $rise}]
                        break
                    }
                }
            }
        }
    }
    return [list $wrong $times]
}

# Check that every cell and write bitline starts at its .ic value, and count the cells of the rows
# never addressed that end away from it. The write bitlines start at VSS in the low-swing array
# (scheme lsbd) and at VDD in the full-swing peer (scheme peer). The first point is the operating
# point, which holds every node set by .ic at its value. A node missing from the table fails.
proc pattern::count_changed {path scheme} {
    variable rows
    variable columns
    set written_rows [written_rows]
    set picked [columns_of $path [hold_names]]
    set half [expr {[supply $path $picked] / 2.0}]

    set high [expr {$scheme eq "peer"}]
    for {set column 0} {$column < $columns} {incr column} {
        foreach line [list wbl$column wbln$column] {
            if {([lindex [dict get $picked v(xdut.$line)] 1 0] >= $half) != $high} {
                fail "$path: [string toupper $line] does not start at [expr {$high ? "VDD" : "VSS"}]; its .ic did not hold"
            }
        }
    }

    set changed 0
    for {set cell 0} {$cell < $rows * $columns} {incr cell} {
        set row [expr {$cell / $columns}]
        set column [expr {$cell % $columns}]
        set value [start_value $row $column]
        set q [lindex [dict get $picked v(xdut.q${row}_$column)] 1]
        set qb [lindex [dict get $picked v(xdut.qb${row}_$column)] 1]
        if {([lindex $q 0] > $half) != $value || ([lindex $qb 0] > $half) == $value} {
            fail "$path: cell $row, $column does not start at $value; its .ic did not hold"
        }
        if {$row in $written_rows} {
            continue
        }
        if {([lindex $q end] > $half) != $value || ([lindex $qb end] > $half) == $value} {
            incr changed
        }
    }
    return $changed
}

# Read both tables of a run and work out the figures
proc pattern::measure {run_dir scheme} {
    lassign [judge_reads [file join $run_dir pattern_read.txt]] wrong times
    set changed [count_changed [file join $run_dir pattern_hold.txt] $scheme]
    set figures [dict create errors [expr {$wrong + $changed}] wrong_bits $wrong changed_cells $changed]

    # With no column reading 0 there is no read time, and the errors already fail the row
    if {[llength $times]} {
        dict set figures read_ns [expr {[tcl::mathfunc::max {*}$times] * 1e9}]
    }
    return $figures
}

# Check the arguments and print the figures
proc pattern::main {arguments} {
    set usage "usage: tclsh tools/pattern.tcl RUN_DIR ?-scheme lsbd|peer?"
    if {[llength $arguments] == 1} {
        set scheme lsbd
    } elseif {[llength $arguments] == 3 && [lindex $arguments 1] eq "-scheme" && [lindex $arguments 2] in {lsbd peer}} {
        set scheme [lindex $arguments 2]
    } else {
        fail $usage
    }

    # Print only after every input has passed
    set figures [measure [lindex $arguments 0] $scheme]
    foreach name {errors wrong_bits changed_cells} {
        puts "$name = [dict get $figures $name]"
    }
    if {[dict exists $figures read_ns]} {
        puts [format "read_ns = %.3f" [dict get $figures read_ns]]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    try {
        pattern::main $::argv
    } trap INPUT {message} {
        puts stderr "pattern: $message"
        exit 1
    }
}
