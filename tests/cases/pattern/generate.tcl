# Pattern tool test cases

set here [file dirname [file normalize [info script]]]
set top [file dirname [file dirname [file dirname $here]]]
source [file join $top tools pattern_sequence.tcl]

# Take the written rows from the benches' sequence
set written_rows {}
foreach cycle [dict get [pattern_sequence::load [file join $top benches pattern_sequence.txt]] cycles] {
    if {[dict get $cycle kind] eq "write"} {
        lappend written_rows [dict get $cycle row]
    }
}

# Cycle timing in ns, as in benches/pattern.sp
set t0 1.0
set period 40.0
set edge 0.1
set rwl_fall 35.0
set stop [expr {$t0 + 16 * $period}]

# Read time of every column that reads 0, in ns from RWL crossing half swing
set base_read 2.0

proc start_value {row column} {
    return [pattern_sequence::start_value $row $column]
}

# Interpolate piecewise-linear knots {time value ...}, flat outside them
proc knot_value {knots time} {
    set before_time ""
    foreach {t v} $knots {
        if {$time <= $t} {
            if {$before_time eq ""} { return $v }
            return [expr {$before_value + ($v - $before_value) * ($time - $before_time) / ($t - $before_time)}]
        }
        set before_time $t
        set before_value $v
    }
    return $before_value
}

# Knots of a pulse from 0 to 1 V that rises at start and falls at start + width
proc pulse {start width} {
    global edge
    return [list $start 0.0 [expr {$start + $edge}] 1.0 [expr {$start + $width}] 1.0 [expr {$start + $width + $edge}] 0.0]
}

# Write a wrdata table of named knot lists, sampled at every knot of any of them
proc write_table {path names signals} {
    set times {}
    foreach name $names {
        foreach {t v} [dict get $signals $name] {
            lappend times $t
        }
    }
    set times [lsort -real -unique $times]
    set stream [open $path w]
    puts $stream " [join [concat time $names] {  }]"
    foreach t $times {
        set line [format " %.9e" [expr {$t * 1e-9}]]
        foreach name $names {
            append line [format "  %.9e" [knot_value [dict get $signals $name] $t]]
        }
        puts $stream $line
    }
    close $stream
}

# Write the read table; slow holds {row column ns} of reads slower than the base, wrong {row column} of bits read wrong
proc read_table {path slow wrong} {
    global written_rows t0 period rwl_fall stop base_read edge
    set names [list v(vdd) v(rde)]
    dict set signals v(vdd) [list 0.0 1.0 $stop 1.0]
    set rde [list 0.0 0.0]
    for {set k 8} {$k < 16} {incr k} {
        lappend rde {*}[pulse [expr {$t0 + $k * $period}] $rwl_fall]
    }
    lappend rde $stop 0.0
    dict set signals v(rde) $rde

    # Each written row is read in its write cycle and again eight cycles later
    foreach row $written_rows k {0 1 2 3 4 5 6 7} {
        lappend names v(rwl$row)
        dict set signals v(rwl$row) [concat 0.0 0.0 [pulse [expr {$t0 + $k * $period}] $rwl_fall] \
            [pulse [expr {$t0 + ($k + 8) * $period}] $rwl_fall] $stop 0.0]
    }

    # GRBL falls through half swing its read time after RWL crosses half swing
    set applied {}
    for {set column 0} {$column < 8} {incr column} {
        lappend names v(grbl$column)
        set grbl [list 0.0 1.0]
        foreach row $written_rows k {0 1 2 3 4 5 6 7} {
            set value [start_value $row $column]
            if {$column == $k} {
                set value [expr {1 - $value}]
            }
            if {[lsearch -exact $wrong [list $row $column]] >= 0} {
                set value [expr {1 - $value}]
            }
            if {$value} {
                continue
            }
            set read $base_read
            foreach item $slow {
                lassign $item slow_row slow_column ns
                if {$slow_row == $row && $slow_column == $column} {
                    set read $ns
                    lappend applied $item
                }
            }
            set start [expr {$t0 + ($k + 8) * $period}]
            set cross [expr {$start + $edge / 2 + $read}]
            lappend grbl [expr {$cross - 1.0}] 1.0 [expr {$cross + 1.0}] 0.0 \
                [expr {$start + $rwl_fall}] 0.0 [expr {$start + $rwl_fall + 1.0}] 1.0
        }
        lappend grbl $stop 1.0
        dict set signals v(grbl$column) $grbl
    }
    if {[llength $applied] != [llength $slow]} {
        error "slow reads $slow name a column that does not read 0"
    }
    write_table $path $names $signals
}

# Write the hold table of every cell and write bitline; changed holds {row column} of cells of the
# unaddressed rows that end flipped, renamed {row column} a cell whose QB has another name, unset
# {row column} a cell that starts at the inverse of its .ic value, and high_lines the write bitlines
# that start at VDD. Each written cell ends at its new value.
proc hold_table {path changed {renamed {}} {unset {}} {high_lines {}}} {
    global written_rows stop
    set names [list v(vdd)]
    dict set signals v(vdd) [list 0.0 1.0 $stop 1.0]
    for {set row 0} {$row < 16} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            set value [start_value $row $column]
            set begin $value
            if {[list $row $column] eq $unset} {
                set begin [expr {1 - $value}]
            }
            set end $value
            if {[lsearch -exact $changed [list $row $column]] >= 0 || [lindex $written_rows $column] == $row} {
                set end [expr {1 - $value}]
            }
            set qb_name v(xdut.qb${row}_$column)
            if {[list $row $column] eq $renamed} {
                set qb_name v(xdut.nb${row}_$column)
            }
            lappend names v(xdut.q${row}_$column) $qb_name
            dict set signals v(xdut.q${row}_$column) [list 0.0 $begin [expr {$stop / 2}] $begin $stop $end]
            dict set signals $qb_name [list 0.0 [expr {1 - $begin}] [expr {$stop / 2}] [expr {1 - $begin}] $stop [expr {1 - $end}]]
        }
    }
    # Write bitlines start at VSS, or at VDD for the lines named in high_lines
    for {set column 0} {$column < 8} {incr column} {
        foreach line [list wbl$column wbln$column] {
            set begin [expr {$line in $high_lines ? 1.0 : 0.0}]
            lappend names v(xdut.$line)
            dict set signals v(xdut.$line) [list 0.0 $begin $stop $begin]
        }
    }
    write_table $path $names $signals
}

proc case {name lines} {
    global here
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    set stream [open [file join $folder expected] w]
    puts $stream [join $lines \n]
    close $stream
    return $folder
}

# Every bit right and every cell held
set folder [case good {
    "errors = 0"
    "read_ns = 2.000"
    "# All 32 zeros read 2 ns after RWL crosses half swing"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {}

# Row 5, column 2 starts at 1 and must read 1; it reads 0 at the base time
set folder [case wrong_bit {
    "errors = 1"
    "read_ns = 2.000"
    "# Row 5, column 2 stores 1 and is not written, and its GRBL falls: one wrong bit"
}]
read_table $folder/pattern_read.txt {} {{5 2}}
hold_table $folder/pattern_hold.txt {}

# Row 5, column 4 is written from 1 to 0 and reads 1
set folder [case write_lost {
    "errors = 1"
    "read_ns = 2.000"
    "# Row 5, column 4 is written with 0 and its GRBL stays high: one wrong bit"
}]
read_table $folder/pattern_read.txt {} {{5 4}}
hold_table $folder/pattern_hold.txt {}

# Row 9, column 3 starts at 0 and ends at 1
set folder [case changed_cell {
    "errors = 1"
    "read_ns = 2.000"
    "# Row 9, column 3 starts at 0 and ends at 1: one changed cell"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {{9 3}}

# The slower of two read times in the first read, then in the last
set folder [case slow_first {
    "errors = 0"
    "read_ns = 3.500"
    "# Row 0, column 2 reads 0 in 3.5 ns in the first read, row 8, column 7 in 2.5 ns in the last"
}]
read_table $folder/pattern_read.txt {{0 2 3.5} {8 7 2.5}} {}
hold_table $folder/pattern_hold.txt {}

set folder [case slow_last {
    "errors = 0"
    "read_ns = 3.500"
    "# Row 0, column 2 reads 0 in 2.5 ns in the first read, row 8, column 7 in 3.5 ns in the last"
}]
read_table $folder/pattern_read.txt {{0 2 2.5} {8 7 3.5}} {}
hold_table $folder/pattern_hold.txt {}

# Broken inputs
set folder [case read_missing {
    "exit = 1"
    "message = pattern_read.txt: file missing"
}]
hold_table $folder/pattern_hold.txt {}

set folder [case read_garbled {
    "exit = 1"
    "message = 'garbled' is not a number"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {}
set stream [open $folder/pattern_read.txt]
set lines [split [read -nonewline $stream] \n]
close $stream
lset lines 40 [regsub {\S+$} [lindex $lines 40] garbled]
set stream [open $folder/pattern_read.txt w]
puts $stream [join $lines \n]
close $stream

# The QB of row 12, column 6 under another name, as from a netlist that lost its label
set folder [case hold_node_renamed {
    "exit = 1"
    "message = no column v(xdut.qb12_6)"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {} {12 6}

# The QB of row 0, column 5, a cell of a written row, under another name
set folder [case written_node_renamed {
    "exit = 1"
    "message = no column v(xdut.qb0_5)"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {} {0 5}

# Row 2, column 6 starts at 1 instead of its .ic value 0, as after an .ic that did not hold
set folder [case start_not_held {
    "exit = 1"
    "message = cell 2, 6 does not start at 0"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {} {} {2 6}

# WBLN of column 3 starts at VDD instead of VSS, as after an .ic that did not hold
set folder [case bitline_not_at_vss {
    "exit = 1"
    "message = WBLN3 does not start at VSS"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {} {} {} {wbln3}

# The full-swing peer's tables differ only in their write bitlines, which start precharged to VDD.
# A case with "scheme = peer" in its expected file is judged with -scheme peer.
set all_lines {}
for {set column 0} {$column < 8} {incr column} {
    lappend all_lines wbl$column wbln$column
}

set folder [case peer_good {
    "scheme = peer"
    "errors = 0"
    "read_ns = 2.000"
    "# Every write bitline starts at VDD, every bit right and every cell held"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {} {} {} $all_lines

# The peer's WBL5 starts at VSS instead of VDD, as after an .ic or a precharge that did not hold
set folder [case peer_bitline_at_vss {
    "scheme = peer"
    "exit = 1"
    "message = WBL5 does not start at VDD"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {} {} {} [lsearch -all -inline -not -exact $all_lines wbl5]

# The tables of each scheme judged as the other's, both ways round
set folder [case peer_tables_as_lsbd {
    "exit = 1"
    "message = WBL0 does not start at VSS"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {} {} {} $all_lines

set folder [case lsbd_tables_as_peer {
    "scheme = peer"
    "exit = 1"
    "message = WBL0 does not start at VDD"
}]
read_table $folder/pattern_read.txt {} {}
hold_table $folder/pattern_hold.txt {}
