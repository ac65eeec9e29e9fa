# Pattern bench stimulus

source [file join [file dirname [file normalize [info script]]] pattern_sequence.tcl]

namespace eval pattern_stimulus {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

proc pattern_stimulus::fail {message} {
    return -code error -errorcode {INPUT STIMULUS} $message
}

# Check that the sequence has the shape that the stimulus expresses: column c written in cycle c,
# each in its own row, then the written rows read back in the same order; return the writes
proc pattern_stimulus::writes_of {sequence} {
    set path [dict get $sequence path]
    set writes {}
    set reads {}
    foreach cycle [dict get $sequence cycles] {
        set where "$path:[dict get $cycle line]"
        set row [dict get $cycle row]
        if {[dict get $cycle kind] eq "read"} {
            lappend reads $cycle
            continue
        }

        # RDE is one pulse train from the first read to the end
        if {[llength $reads]} {
            fail "$where: a write after a read; RDE pulses in every cycle from the first read on"
        }
        set column [dict get $cycle column]
        foreach earlier $writes {
            if {[dict get $earlier column] == $column} {
                fail "$where: column $column is written twice; its WD is a DC source"
            }
            if {[dict get $earlier row] == $row} {
                fail "$where: row $row is written twice; its WWL source has one pulse"
            }
        }
        if {$column != [llength $writes]} {
            fail "$where: cycle [llength $writes] writes column $column; the stimulus writes column c in cycle c"
        }
        lappend writes $cycle
    }

    if {[llength $writes] != $pattern_sequence::columns} {
        fail "$path: [llength $writes] writes; the stimulus writes each of the $pattern_sequence::columns columns once"
    }
    if {[llength $reads] != [llength $writes]} {
        fail "$path: [llength $reads] reads; the stimulus reads each written row back once"
    }
    foreach write $writes read $reads {
        if {[dict get $read row] != [dict get $write row]} {
            fail "$path:[dict get $read line]: row [dict get $read row] is read where row [dict get $write row] is due; the stimulus reads the rows back in the order written"
        }
    }
    return $writes
}

# Rows as runs, such as "0 to 3 and 5 to 8"
proc pattern_stimulus::runs {rows} {
    set runs {}
    foreach row $rows {
        if {[llength $runs] && $row == [lindex $runs end end] + 1} {
            lset runs end 1 $row
        } else {
            lappend runs [list $row $row]
        }
    }
    set words [lmap run $runs {
        expr {[lindex $run 0] == [lindex $run 1] ? [lindex $run 0] : "[lindex $run 0] to [lindex $run 1]"}
    }]
    if {[llength $words] == 1} {
        return [lindex $words 0]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc pattern_stimulus::level {value} {
    return [expr {$value ? "{vdd}" : "0"}]
}

# Write the stimulus text of a sequence read from PATH, whose name NAME goes into the header
proc pattern_stimulus::stimulus {path name} {
    set rows $pattern_sequence::rows
    set columns $pattern_sequence::columns
    set writes [writes_of [pattern_sequence::load $path]]
    set count [llength $writes]
    set cycles [expr {2 * $count}]
    set written [lmap write $writes {dict get $write row}]
    set inverse 1
    foreach write $writes {
        if {[dict get $write data] == [pattern_sequence::start_value [dict get $write row] [dict get $write column]]} {
            set inverse 0
        }
    }

    # Header, times and cycle starts
    lappend lines \
        "* Stimulus of the pattern benches, shared by pattern.sp and peer_pattern.sp" \
        "* Written by tools/pattern_stimulus.tcl from $name. Each deck adds the start" \
        "* of its write bitlines, their equalizer or precharge, and its array." \
        ".param vdd=1.0" "" \
        "* KLU solves the capacitance extraction of the array in about half the time of the default solver" \
        ".options klu" "" \
        "* Write cycle times from the start of each 40 ns cycle, as in write_back_cycle.inc" \
        ".param edge=0.1n t0=1n period=40n drn_fall=20n wwl_rise=22n wwl_fall=32n drn_rise=34n rwl_fall=35n eq_rise=36n" "" \
        "* Cycle starts: writes in cycles 0 to [expr {$count - 1}], reads in cycles $count to [expr {$cycles - 1}]"
    for {set first 0} {$first < $cycles} {incr first 4} {
        set words {}
        for {set k $first} {$k < min($first + 4, $cycles)} {incr k} {
            lappend words [expr {$k ? "cycle$k={t0 + $k * period}" : "cycle0={t0}"}]
        }
        lappend lines ".param [join $words]"
    }

    # Supplies and start state
    lappend lines "" "* Print at 1 ns, as the half_select bench does" ".param step=1n stop={t0 + $cycles * period}" "" \
        "* Supplies at the corner's VDD for the whole run" "vvdd vdd 0 {vdd}" "vvddwb vddwb 0 {vdd}" "" \
        "* Wordlines of the rows that are never addressed" "vlow low 0 0" "" \
        "* Start state: cell (r, c) stores (r + c) mod 2, and each deck sets its write bitlines. Without uic" \
        "* the operating point holds these nodes and settles the rest of the array. signoff voids a run whose" \
        "* .ic names a node that the netlist lacks, but ngspice alone only warns and goes on where the value" \
        "* is a plain number, so the control section also probes every node that the decks set."
    for {set row 0} {$row < $rows} {incr row} {
        for {set first 0} {$first < $columns} {incr first 4} {
            set words {}
            for {set column $first} {$column < min($first + 4, $columns)} {incr column} {
                set value [pattern_sequence::start_value $row $column]
                lappend words "v(xdut.q${row}_$column)=[level $value]" "v(xdut.qb${row}_$column)=[level [expr {!$value}]]"
            }
            lappend lines ".ic [join $words]"
        }
    }

    # Write cycles
    lappend lines "" "* Write wordlines: column c is written in cycle c, in rows [runs $written]"
    for {set k 0} {$k < $count} {incr k} {
        set row [lindex $written $k]
        lappend lines "vwwl$row wwl$row 0 pwl(0 0 {cycle$k + wwl_rise} 0 {cycle$k + wwl_rise + edge} {vdd} {cycle$k + wwl_fall} {vdd} {cycle$k + wwl_fall + edge} 0)"
    }
    lappend lines "" "* Column select for its write cycle"
    for {set k 0} {$k < $count} {incr k} {
        set next [expr {$k + 1}]
        lappend lines "vcle$k cle$k 0 pwl(0 0 {cycle$k} 0 {cycle$k + edge} {vdd} {cycle$next} {vdd} {cycle$next + edge} 0)"
    }
    lappend lines "" [expr {$inverse ? "* Write data, the inverse of the start value of the written cell" : "* Write data of the written cell"}]
    foreach write $writes {
        set column [dict get $write column]
        lappend lines "vwd$column wd$column 0 [level [dict get $write data]]"
    }
    lappend lines "" "* Driver enable, low from DRN falling to DRN rising in each write cycle" "vdrn drn 0 pwl(0 {vdd}"
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "+ {cycle$k + drn_fall} {vdd} {cycle$k + drn_fall + edge} 0 {cycle$k + drn_rise} 0 {cycle$k + drn_rise + edge} {vdd}"
    }
    lappend lines "+ )"

    # Read wordlines and read cycles
    lappend lines "" "* Read wordlines: each written row is read in its write cycle for the write-back, and again eight cycles later"
    for {set k 0} {$k < $count} {incr k} {
        set row [lindex $written $k]
        set later [expr {$k + $count}]
        lappend lines "vrwl$row rwl$row 0 pwl(0 0 {cycle$k} 0 {cycle$k + edge} {vdd} {cycle$k + rwl_fall} {vdd} {cycle$k + rwl_fall + edge} 0" \
            "+ {cycle$later} 0 {cycle$later + edge} {vdd} {cycle$later + rwl_fall} {vdd} {cycle$later + rwl_fall + edge} 0)"
    }
    lappend lines "" "* RBL precharge released in every cycle, GRBL enable in the read cycles" \
        "vpreb preb 0 pulse(0 {vdd} {t0} {edge} {edge} {rwl_fall - edge} {period})" \
        "vrde rde 0 pulse(0 {vdd} {cycle$count} {edge} {edge} {rwl_fall - edge} {period})"

    # Level above
    lappend lines "" \
        "* GRBL precharge and load of the level above. Here GRBL must recover within the 5 ns from PREB" \
        "* falling to the next read, so the level above precharges it with a low-Vt pMOS, which brings" \
        "* 150 fF from 0 V to within 1 mV of VDD in that time at ss_m40. The 2/0.15 um pMOS of the" \
        "* single-read benches reaches only 0.24 V there." \
        "vglobal global 0 {vdd}"
    for {set column 0} {$column < $columns} {incr column} {
        lappend lines "xgpre$column grbl$column preb global global sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35" "cgrbl$column grbl$column 0 150f"
    }

    # Run and tables
    set grbl {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend grbl "v(grbl$column)"
    }
    lappend lines "" ".tran {step} {stop}" "" ".control" "set wr_singlescale" "set wr_vecnames" "run" "" \
        "* Read cycles for tools/pattern.tcl" \
        "wrdata pattern_read.txt v(vdd) v(rde) [join [lmap row $written {set row v(rwl$row)}]]" \
        "+ [join $grbl]" "" \
        "* Storage nodes of every cell and the write bitlines, all set by .ic. A probe of a missing node" \
        "* stops the run with an error, and tools/pattern.tcl fails on a missing column or a cell that does" \
        "* not start at its .ic value. It counts the cells of the rows never addressed that changed." \
        "wrdata pattern_hold.txt v(vdd)"
    for {set row 0} {$row < $rows} {incr row} {
        set words {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend words "v(xdut.q${row}_$column)" "v(xdut.qb${row}_$column)"
        }
        lappend lines "+ [join $words]"
    }
    set words {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend words "v(xdut.wbl$column)" "v(xdut.wbln$column)"
    }
    lappend lines "+ [join $words]" ".endc"
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] > 1} {
        puts stderr "usage: tclsh tools/pattern_stimulus.tcl ?SEQUENCE?"
        exit 2
    }
    if {[llength $::argv]} {
        set path [lindex $::argv 0]
        set name $path
    } else {
        set path [file join $pattern_stimulus::root benches pattern_sequence.txt]
        set name benches/pattern_sequence.txt
    }
    try {
        puts [pattern_stimulus::stimulus $path $name]
    } trap INPUT {message} {
        puts stderr "pattern_stimulus: $message"
        exit 1
    }
}
