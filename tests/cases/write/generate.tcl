# Write tool test cases

set here [file dirname [file normalize [info script]]]

# Cycle timing in ns, as in benches/write.sp
set t0 1.0
set cycle 40.0
set edge 0.1
set drn_fall 20.0
set wwl_rise 22.0
set wwl_fall 32.0
set drn_rise 34.0
set t1 [expr {$t0 + $cycle}]
set stop [expr {$t1 + $cycle}]

# Vectors in the order that the bench writes them
set names {
    v(vdd) v(stored0) v(stored1) v(second_cycle) v(wwl0) v(cle0) v(cle1)
    v(xdut.q0_0) v(xdut.qb0_0) v(xdut.q0_1) v(xdut.qb0_1)
    v(xdut.wbl0) v(xdut.wbln0) v(xdut.wbl1) v(xdut.wbln1) v(xdut.web0)
}

# Settings of a good table. Levels are in volts at a 1 V supply and scale with vdd.
set defaults {
    vdd 1.0
    data {0 1}
    stored {}
    write {1.4 0.8}
    fall {0.95 0.97}
    rise 3.0
    gap {0.92 0.12}
    q1_start {}
    swap_select 0
    one_pulse 0
}

# Interpolate piecewise-linear knots {time value ...}, flat outside them
proc knot_value {knots time} {
    set last_time ""
    foreach {t v} $knots {
        if {$time <= $t} {
            if {$last_time eq ""} {
                return $v
            }
            return [expr {$last_value + ($v - $last_value) * ($time - $last_time) / ($t - $last_time)}]
        }
        set last_time $t
        set last_value $v
    }
    return $last_value
}

# Scale the values of knots by a factor
proc scaled {knots factor} {
    set result {}
    foreach {t v} $knots {
        lappend result $t [expr {$v * $factor}]
    }
    return $result
}

# Knots of a pulse of height 1 from start to end, each edge taking the bench's edge time
proc pulse {start end} {
    global edge
    return [list $start 0.0 [expr {$start + $edge}] 1.0 $end 1.0 [expr {$end + $edge}] 0.0]
}

# Knots of a node going from one level to another through their middle at time cross
proc step {from to cross} {
    return [list [expr {$cross - 0.4}] $from [expr {$cross + 0.4}] $to]
}

# Build every vector of a table from the settings; times in ns
proc signals {settings} {
    global t0 t1 cycle edge drn_fall wwl_rise wwl_fall drn_rise stop
    set vdd [dict get $settings vdd]
    set stored [dict get $settings stored]
    if {$stored eq ""} {
        set stored [dict get $settings data]
    }

    # Supply, data and the start of the second cycle, each held by a DC source
    dict set result v(vdd) [list 0.0 $vdd]
    foreach column {0 1} {
        dict set result v(stored$column) [list 0.0 [lindex $stored $column]]
    }
    dict set result v(second_cycle) [list 0.0 [expr {$t1 * 1e-9}]]

    # Wordline, column selects and driver enable of both cycles
    set wwl [concat [list 0.0 0.0] [pulse [expr {$t0 + $wwl_rise}] [expr {$t0 + $wwl_fall}]]]
    if {![dict get $settings one_pulse]} {
        lappend wwl {*}[pulse [expr {$t1 + $wwl_rise}] [expr {$t1 + $wwl_fall}]]
    }
    dict set result v(wwl0) [scaled $wwl $vdd]
    set first_select [list 0.0 1.0 $t1 1.0 [expr {$t1 + $edge}] 0.0]
    set second_select [list 0.0 0.0 $t1 0.0 [expr {$t1 + $edge}] 1.0]
    if {[dict get $settings swap_select]} {
        lassign [list $second_select $first_select] first_select second_select
    }
    dict set result v(cle0) [scaled $first_select $vdd]
    dict set result v(cle1) [scaled $second_select $vdd]
    set enable [list 0.0 1.0]
    foreach start [list $t0 $t1] {
        lappend enable [expr {$start + $drn_fall}] 1.0 [expr {$start + $drn_fall + $edge}] 0.0 \
            [expr {$start + $drn_rise}] 0.0 [expr {$start + $drn_rise + $edge}] 1.0
    }
    dict set result v(xdut.web0) [scaled $enable $vdd]

    # Both cells and write bitlines; each write crosses its time after WWL crosses half swing
    set middle [expr {$t1 + ($wwl_rise + $wwl_fall + $edge) / 2}]
    foreach column {0 1} start [list $t0 $t1] {
        set data [lindex [dict get $settings data] $column]
        set rise_cross [expr {$start + $wwl_rise + $edge / 2}]
        set fall_cross [expr {$start + $wwl_fall + $edge / 2}]
        set enable_cross [expr {$start + $drn_fall + $edge / 2}]

        # New high node and new low node of the written cell
        set write [lindex [dict get $settings write] $column]
        set high [list 0.0 0.0]
        set low [list 0.0 1.0]
        if {$write eq "late"} {
            lappend high {*}[step 0.0 1.0 [expr {$t1 + 4.0}]]
            lappend low {*}[step 1.0 0.0 [expr {$t1 + 4.0}]]
        } elseif {$write ne "never"} {
            lappend high {*}[step 0.0 1.0 [expr {$rise_cross + $write}]]
            lappend low {*}[step 1.0 0.0 [expr {$rise_cross + $write}]]
        }

        # Column 0, once written, sags toward its old value while half-selected in the second cycle
        if {$column == 0 && $write ne "never"} {
            lassign [dict get $settings gap] top bottom
            set second_rise [expr {$t1 + $wwl_rise + $edge / 2}]
            set second_fall [expr {$t1 + $wwl_fall + $edge / 2}]
            lappend high $second_rise 1.0 $middle $top $second_fall 1.0
            lappend low $second_rise 0.0 $middle $bottom $second_fall 0.0
        }

        set q $high
        set qb $low
        if {$data} {
            lassign [list $low $high] q qb
        }
        if {$column == 1 && [dict get $settings q1_start] ne ""} {
            set q [lreplace $q 0 1 0.0 [dict get $settings q1_start]]
        }
        dict set result v(xdut.q0_$column) [scaled $q $vdd]
        dict set result v(xdut.qb0_$column) [scaled $qb $vdd]

        # The line that the driver lifts in the cycle, then the one that it holds at VSS
        set rise [dict get $settings rise]
        if {$column == 1 || $rise ne "never"} {
            if {$column == 1} {
                set rise 3.0
            }
            set level [lindex [dict get $settings fall] $column]
            set lifted [list 0.0 0.0 $enable_cross 0.0 [expr {$enable_cross + 2 * $rise}] 1.0 \
                [expr {$fall_cross - 0.5}] 1.0 $fall_cross $level [expr {$fall_cross + 0.5}] $level \
                [expr {$start + $drn_rise}] $level [expr {$start + $drn_rise + 1.0}] 0.0]
        } else {
            set lifted [list 0.0 0.0]
        }
        set lines [list $lifted [list 0.0 0.0]]
        if {$data} {
            set lines [lreverse $lines]
        }
        dict set result v(xdut.wbl$column) [scaled [lindex $lines 0] $vdd]
        dict set result v(xdut.wbln$column) [scaled [lindex $lines 1] $vdd]
    }
    return $result
}

# Write a wrdata table of the vectors, sampled at every knot of any of them and at the ends
proc write_table {path signals} {
    global names stop
    set times [list 0.0 $stop]
    dict for {name knots} $signals {
        foreach {t v} $knots {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set stream [open $path w]
    puts $stream [format "%-16s" time][join [lmap name $names {format "%-16s" $name}] ""]
    foreach t $times {
        set line [format " %.9e" [expr {$t * 1e-9}]]
        foreach name $names {
            append line [format "  %.9e" [knot_value [dict get $signals $name] $t]]
        }
        puts $stream $line
    }
    close $stream
}

# Write a case folder with its expected file and, unless told not to, its table
proc case {name settings lines {table 1}} {
    global here defaults
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    set stream [open [file join $folder expected] w]
    puts $stream [join $lines \n]
    close $stream
    if {$table} {
        write_table [file join $folder write_cycles.txt] [signals [dict merge $defaults $settings]]
    }
    return [file join $folder write_cycles.txt]
}

# Replace lines of a table by a command applied to their words
proc edit_table {path edits} {
    set stream [open $path]
    set lines [split [read -nonewline $stream] \n]
    close $stream
    foreach {index command} $edits {
        lset lines $index [{*}$command [lindex $lines $index]]
    }
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
}

# Remove the header of a table
proc drop_header {path} {
    set stream [open $path]
    set lines [split [read -nonewline $stream] \n]
    close $stream
    set stream [open $path w]
    puts $stream [join [lrange $lines 1 end] \n]
    close $stream
}

proc drop_last {line} {
    return [regsub {\s+\S+$} $line ""]
}

proc garble_last {line} {
    return [regsub {\S+$} $line garbled]
}

proc set_time {time line} {
    return [regsub {\S+} $line $time]
}

# Good tables
case good_data01 {} {
    "write0_ns = 1.400"
    "write1_ns = 0.800"
    "write_ns = 1.400"
    "incomplete = 0"
    "wbl_fall0_mv = 950.0"
    "wbl_fall1_mv = 970.0"
    "wbl_fall_mv = 950.0"
    "written_gap_mv = 800.0"
    "wbl_rise_ns = 3.000"
    "# Column 0 stores 0 and is written with 1 in 1.4 ns, column 1 stores 1 and is written with 0 in 0.8 ns"
}

case good_data10 {data {1 0}} {
    "write0_ns = 1.400"
    "write1_ns = 0.800"
    "write_ns = 1.400"
    "incomplete = 0"
    "wbl_fall0_mv = 950.0"
    "wbl_fall1_mv = 970.0"
    "wbl_fall_mv = 950.0"
    "written_gap_mv = 800.0"
    "wbl_rise_ns = 3.000"
    "# The data swapped, so that QB0_0, WBLN0, Q0_1 and WBL1 go high"
}

case good_low_supply {vdd 0.8} {
    "write0_ns = 1.400"
    "write1_ns = 0.800"
    "write_ns = 1.400"
    "incomplete = 0"
    "wbl_fall0_mv = 760.0"
    "wbl_fall1_mv = 776.0"
    "wbl_fall_mv = 760.0"
    "written_gap_mv = 640.0"
    "wbl_rise_ns = 3.000"
    "# Every level at 0.8 V, so each time is taken at 0.4 V"
}

# Writes that do not complete in their cycle
case never_first {write {late 0.8}} {
    "write0_ns = 17.950"
    "write1_ns = 0.800"
    "write_ns = 17.950"
    "incomplete = 1"
    "written_gap_mv = 800.0"
    "# Column 0 flips 4 ns into the second cycle, so its write is timed from 23.05 ns to the cycle's end at 41 ns"
}

case never_second {write {1.4 never}} {
    "write0_ns = 1.400"
    "write1_ns = 17.950"
    "write_ns = 17.950"
    "incomplete = 1"
    "# Column 1 never flips, so its write is timed from 63.05 ns to the end of the table at 81 ns"
}

case never_both {write {never never}} {
    "write0_ns = 17.950"
    "write1_ns = 17.950"
    "write_ns = 17.950"
    "incomplete = 2"
    "written_gap_mv = -1000.0"
    "# Neither cell flips, and column 0 still holds its old value in the second cycle"
}

# Each side of the 10 ns limit
case limit_over {write {10.02 0.8}} {
    "write0_ns = 10.020"
    "write_ns = 10.020"
    "incomplete = 0"
    "# Column 0 completes 10.02 ns after WWL crosses half swing, after WWL has fallen"
}

case limit_inside {write {9.98 0.8}} {
    "write0_ns = 9.980"
    "write_ns = 9.980"
    "incomplete = 0"
    "# Column 0 completes 9.98 ns after WWL crosses half swing"
}

# The slower write in each column
case slow_first {write {2.5 1.0}} {
    "write0_ns = 2.500"
    "write1_ns = 1.000"
    "write_ns = 2.500"
    "# Column 0 takes 2.5 ns and column 1 1.0 ns"
}

case slow_second {write {1.0 2.5}} {
    "write0_ns = 1.000"
    "write1_ns = 2.500"
    "write_ns = 2.500"
    "# Column 0 takes 1.0 ns and column 1 2.5 ns"
}

# The lower bitline as WWL falls in each column
case low_line_first {fall {0.88 0.96}} {
    "wbl_fall0_mv = 880.0"
    "wbl_fall1_mv = 960.0"
    "wbl_fall_mv = 880.0"
    "# WBL0 is at 880 mV and WBLN1 at 960 mV as WWL falls"
}

case low_line_second {data {1 0} fall {0.96 0.88}} {
    "wbl_fall0_mv = 960.0"
    "wbl_fall1_mv = 880.0"
    "wbl_fall_mv = 880.0"
    "# With the data swapped, WBLN0 is at 960 mV and WBL1 at 880 mV as WWL falls"
}

# The first cell loses its new value while half-selected
case crossed {gap {0.35 0.6}} {
    "written_gap_mv = -250.0"
    "# In the middle of the second write, column 0's new high node sags to 350 mV and its new low node rises to 600 mV"
}

# A bitline that the driver never lifts has no rise time
case bitline_stuck {rise never} {
    "write0_ns = 1.400"
    "wbl_fall0_mv = 0.0"
    "wbl_fall_mv = 0.0"
    "absent = wbl_rise_ns"
    "# WBL0 stays at VSS through the first cycle"
}

case slow_bitline {rise 4.5} {
    "wbl_rise_ns = 4.500"
    "# WBL0 crosses half swing 4.5 ns after WEB0 falls through it"
}

# Broken inputs
case missing {} {
    "exit = 1"
    "message = write_cycles.txt: file missing"
} 0

set path [case empty {} {
    "exit = 1"
    "message = file empty"
} 0]
close [open $path w]

set path [case no_header {} {
    "exit = 1"
    "message = header of vector names missing"
}]
drop_header $path

set path [case no_column {} {
    "exit = 1"
    "message = no column v(xdut.qb0_1)"
}]
edit_table $path {0 {string map {v(xdut.qb0_1) v(xdut.nb0_1)}}}

set path [case garbled {} {
    "exit = 1"
    "message = 'garbled' is not a number"
}]
edit_table $path {20 garble_last}

set path [case short_row {} {
    "exit = 1"
    "message = expected 17 numbers, found 16"
}]
edit_table $path {30 drop_last}

set path [case time_repeated {} {
    "exit = 1"
    "message = time does not increase"
}]
set stream [open $path]
set lines [split [read -nonewline $stream] \n]
close $stream
edit_table $path [list 25 [list set_time [lindex [regexp -inline {\S+} [lindex $lines 24]] 0]]]

case stored_two {stored {0 2}} {
    "exit = 1"
    "message = v(stored1) is 2.0, not 0 or 1"
}

case start_not_held {q1_start 0.6} {
    "exit = 1"
    "message = column 1 does not start at its data 1"
}

case vdd_zero {vdd 0.0} {
    "exit = 1"
    "message = VDD is 0.0 V, not positive"
}

case selects_swapped {swap_select 1} {
    "exit = 1"
    "message = column 0 is not the only one selected as WWL rises in the first cycle"
}

case one_pulse {one_pulse 1} {
    "exit = 1"
    "message = WWL does not rise in the second cycle"
}
