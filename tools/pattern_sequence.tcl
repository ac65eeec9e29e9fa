# Pattern sequence reader

namespace eval pattern_sequence {
    variable rows 16
    variable columns 8
}

# Stop with a message about the sequence
proc pattern_sequence::fail {message} {
    return -code error -errorcode {INPUT SEQUENCE} $message
}

# Take a whole number from LOW to HIGH, or stop with a message naming the field
proc pattern_sequence::number {where name word low high} {
    if {![regexp {^-?[0-9]+$} $word]} {
        fail "$where: $name '$word' is not a whole number"
    }
    scan $word %d value
    if {$value < $low || $value > $high} {
        fail "$where: $name $word is outside $low to $high"
    }
    return $value
}

# Read a sequence file; return a dict of path, start and cycles. Each cycle is a dict of line,
# kind (write or read) and row, and for a write also column and data.
proc pattern_sequence::load {path} {
    variable rows
    variable columns
    if {![file isfile $path]} {
        fail "$path: file missing"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    set start ""
    set cycles {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where "$path:$number"
        set words [regexp -all -inline {\S+} [regsub {#.*$} $line ""]]
        if {![llength $words]} {
            continue
        }
        set shown [string trim $line]

        # Start line first
        if {$start eq ""} {
            if {$words ne {start checkerboard}} {
                fail "$where: want 'start checkerboard' as the first line, got '$shown'"
            }
            set start checkerboard
            continue
        }

        # One cycle a line
        switch -- [lindex $words 0] {
            write {
                if {[llength $words] != 4} {
                    fail "$where: want 'write ROW COLUMN DATA', got '$shown'"
                }
                lassign $words keyword row column data
                set row [number $where row $row 0 [expr {$rows - 1}]]
                set column [number $where column $column 0 [expr {$columns - 1}]]
                if {$data ni {0 1}} {
                    fail "$where: data '$data' is not 0 or 1"
                }
                lappend cycles [dict create line $number kind write row $row column $column data $data]
            }
            read {
                if {[llength $words] != 2} {
                    fail "$where: want 'read ROW', got '$shown'"
                }
                set row [number $where row [lindex $words 1] 0 [expr {$rows - 1}]]
                lappend cycles [dict create line $number kind read row $row]
            }
            default {
                fail "$where: unknown line '$shown'"
            }
        }
    }

    if {$start eq ""} {
        fail "$path: no start line"
    }
    if {![llength $cycles]} {
        fail "$path: no cycles"
    }
    return [dict create path $path start $start cycles $cycles]
}

# Value of a cell at the start, a checkerboard
proc pattern_sequence::start_value {row column} {
    return [expr {($row + $column) % 2}]
}

# Replay the sequence from its start; return, for each cycle, the values of the addressed row
# after it, column 0 first. For a read these are the values read back.
proc pattern_sequence::replay {sequence} {
    variable rows
    variable columns
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set stored($row,$column) [start_value $row $column]
        }
    }

    set values {}
    foreach cycle [dict get $sequence cycles] {
        set row [dict get $cycle row]
        if {[dict get $cycle kind] eq "write"} {
            set stored($row,[dict get $cycle column]) [dict get $cycle data]
        }
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line $stored($row,$column)
        }
        lappend values $line
    }
    return $values
}
