# Write times of the write bench

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval write_time {
    # Vectors of the table, in the order that benches/write.sp writes them
    variable names {
        v(vdd) v(stored0) v(stored1) v(second_cycle) v(wwl0) v(cle0) v(cle1)
        v(xdut.q0_0) v(xdut.qb0_0) v(xdut.q0_1) v(xdut.qb0_1)
        v(xdut.wbl0) v(xdut.wbln0) v(xdut.wbl1) v(xdut.wbln1) v(xdut.web0)
    }

    # Largest distance of a storage node from its data level at the operating point, in VDD
    variable start_tolerance 0.1

    variable cycle_names {first second}
}

proc write_time::fail {message} {
    return -code error -errorcode {INPUT WRITE_TIME} $message
}

# Read the table; return a dict of its times and of each vector's values by name
proc write_time::load {path} {
    variable names
    set table [wrdata::read_table $path [expr {[llength $names] + 1}]]
    set header [string tolower [dict get $table header]]
    set rows [dict get $table rows]
    set lines [dict get $table lines]

    set times {}
    foreach row $rows line $lines {
        set time [lindex $row 0]
        if {[llength $times] && $time <= [lindex $times end]} {
            fail "$path:$line: time does not increase"
        }
        lappend times $time
    }

    set waves [dict create time $times]
    foreach name $names {
        set index [lsearch -exact $header $name]
        if {$index < 1} {
            fail "$path: no column $name"
        }
        dict set waves $name [lmap row $rows {lindex $row $index}]
    }
    return $waves
}

proc write_time::first {waves name} {
    return [lindex [dict get $waves $name] 0]
}

proc write_time::level_at {waves name time} {
    return [wrdata::interpolate [dict get $waves time] [dict get $waves $name] $time]
}

# Find the first time from START to before STOP at which a vector passes LEVEL going up or
# down, interpolated; return "" when it does not
proc write_time::crossing {waves name level direction start stop} {
    set sense [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set times [dict get $waves time]
    set values [dict get $waves $name]
    set before [expr {$sense * ([lindex $values 0] - $level)}]
    for {set i 1} {$i < [llength $times]} {incr i} {
        set after [expr {$sense * ([lindex $values $i] - $level)}]
        if {$before < 0 && $after >= 0} {
            set early [lindex $times $i-1]
            set late [lindex $times $i]
            set time [expr {$early + ($late - $early) * $before / ($before - $after)}]
            if {$time >= $stop} {
                return ""
            }
            if {$time >= $start} {
                return $time
            }
        }
        set before $after
    }
    return ""
}

# Take a data value, which a DC source holds at 0 or 1
proc write_time::data_value {path waves column} {
    set value [first $waves v(stored$column)]
    if {$value != 0 && $value != 1} {
        fail "$path: v(stored$column) is $value, not 0 or 1"
    }
    return [expr {int($value)}]
}

# Nodes that a column's write takes high and low, and the write bitline that it lifts
proc write_time::targets {column data} {
    if {$data == 0} {
        return [list v(xdut.q0_$column) v(xdut.qb0_$column) v(xdut.wbl$column)]
    }
    return [list v(xdut.qb0_$column) v(xdut.q0_$column) v(xdut.wbln$column)]
}

# Check that a cell starts at its data. The first row is the operating point, which the .ic holds.
proc write_time::check_start {path waves column data vdd} {
    variable start_tolerance
    set q [first $waves v(xdut.q0_$column)]
    set qb [first $waves v(xdut.qb0_$column)]
    if {abs($q - $data * $vdd) > $start_tolerance * $vdd
        || abs($qb - (1 - $data) * $vdd) > $start_tolerance * $vdd} {
        fail "$path: column $column does not start at its data $data: Q0_$column is $q V and QB0_$column $qb V at the operating point"
    }
}

# Time one column's write in its cycle; return a dict of its figures
proc write_time::time_write {path waves column data start stop half} {
    variable cycle_names
    set cycle [lindex $cycle_names $column]
    lassign [targets $column $data] high low line

    # Find the WWL pulse of the cycle
    set rise [crossing $waves v(wwl0) $half rise $start $stop]
    if {$rise eq ""} {
        fail "$path: WWL does not rise in the $cycle cycle"
    }
    set fall [crossing $waves v(wwl0) $half fall $rise $stop]
    if {$fall eq ""} {
        fail "$path: WWL does not fall in the $cycle cycle"
    }

    # Check that the column is the one selected
    set other [expr {1 - $column}]
    if {[level_at $waves v(cle$column) $rise] <= $half || [level_at $waves v(cle$other) $rise] > $half} {
        fail "$path: column $column is not the only one selected as WWL rises in the $cycle cycle"
    }

    # A write whose node has not crossed by the end of its cycle does not complete. It is timed to
    # that end instead, a lower bound that is over the 10 ns limit, and counted in incomplete.
    set done [crossing $waves $high $half rise $rise $stop]
    set figures [dict create incomplete [expr {$done eq ""}]]
    if {$done eq ""} {
        set done $stop
    }
    dict set figures ns [expr {($done - $rise) * 1e9}]
    dict set figures fall_mv [expr {[level_at $waves $line $fall] * 1e3}]
    dict set figures window [list $rise $fall]
    return $figures
}

# Least of the new high node minus the new low node of a cell over a window
proc write_time::least_gap {waves column data window} {
    lassign [targets $column $data] high low
    lassign $window start stop
    set gaps {}
    foreach time [list $start $stop] {
        lappend gaps [expr {[level_at $waves $high $time] - [level_at $waves $low $time]}]
    }
    foreach time [dict get $waves time] top [dict get $waves $high] bottom [dict get $waves $low] {
        if {$time > $start && $time < $stop} {
            lappend gaps [expr {$top - $bottom}]
        }
    }
    return [tcl::mathfunc::min {*}$gaps]
}

# Read the table of a run and work out the figures
proc write_time::measure {run_dir} {
    set path [file join $run_dir write_cycles.txt]
    set waves [load $path]
    set times [dict get $waves time]

    # Take the supply, the data and the start of the second cycle
    set vdd [first $waves v(vdd)]
    if {!($vdd > 0)} {
        fail "$path: VDD is $vdd V, not positive"
    }
    set half [expr {$vdd / 2.0}]
    set data [list [data_value $path $waves 0] [data_value $path $waves 1]]
    set second [first $waves v(second_cycle)]
    if {!($second > [lindex $times 0] && $second < [lindex $times end])} {
        fail "$path: the second cycle starts at $second s, outside the table"
    }
    foreach column {0 1} {
        check_start $path $waves $column [lindex $data $column] $vdd
    }

    # Time both writes
    set writes [list \
        [time_write $path $waves 0 [lindex $data 0] [lindex $times 0] $second $half] \
        [time_write $path $waves 1 [lindex $data 1] $second [lindex $times end] $half]]
    set figures {}
    set incomplete 0
    foreach column {0 1} write $writes {
        dict set figures write${column}_ns [dict get $write ns]
        dict set figures wbl_fall${column}_mv [dict get $write fall_mv]
        incr incomplete [dict get $write incomplete]
    }
    dict set figures write_ns [expr {max([dict get $figures write0_ns], [dict get $figures write1_ns])}]
    dict set figures incomplete $incomplete
    dict set figures wbl_fall_mv [expr {min([dict get $figures wbl_fall0_mv], [dict get $figures wbl_fall1_mv])}]

    # Hold the first cell through the second write
    dict set figures written_gap_mv \
        [expr {[least_gap $waves 0 [lindex $data 0] [dict get [lindex $writes 1] window]] * 1e3}]

    # Time the first cycle's bitline rise from the write driver's enable WEB, which lags DRN by
    # about 1 ns at tt_27; a line that never rises has no rise time
    set enable [crossing $waves v(xdut.web0) $half fall [lindex $times 0] $second]
    if {$enable eq ""} {
        fail "$path: WEB0 does not fall in the first cycle"
    }
    set line [lindex [targets 0 [lindex $data 0]] 2]
    set risen [crossing $waves $line $half rise $enable $second]
    if {$risen ne ""} {
        dict set figures wbl_rise_ns [expr {($risen - $enable) * 1e9}]
    }
    return $figures
}

proc write_time::main {arguments} {
    if {[llength $arguments] != 1} {
        fail "usage: tclsh tools/write_time.tcl RUN_DIR"
    }

    # Print only after every input has passed
    set figures [measure [lindex $arguments 0]]
    foreach {name format} {write0_ns %.3f write1_ns %.3f write_ns %.3f incomplete %d
                           wbl_fall0_mv %.1f wbl_fall1_mv %.1f wbl_fall_mv %.1f
                           written_gap_mv %.1f wbl_rise_ns %.3f} {
        if {[dict exists $figures $name]} {
            puts [format "%s = $format" $name [dict get $figures $name]]
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    try {
        write_time::main $::argv
    } trap INPUT {message} {
        puts stderr "write_time: $message"
        exit 1
    }
}
