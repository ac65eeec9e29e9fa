# Reader of ngspice wrdata tables, and interpolation along their columns

namespace eval wrdata {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Stop with a message about the input
proc wrdata::fail {message} {
    return -code error -errorcode {INPUT WRDATA} $message
}

# Accept a finite decimal number as ngspice prints it
proc wrdata::is_number {word} {
    variable number_pattern
    if {![regexp $number_pattern $word]} {
        return 0
    }
    return [expr {[scan $word %g] ni {Inf -Inf}}]
}

# Read one wrdata table; return a dict of path, header, lines and rows
proc wrdata::read_table {path columns} {
    if {![file isfile $path]} {
        fail "$path: file missing"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    set header ""
    set lines {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0} {
            continue
        }

        # Check the header of names
        if {$header eq ""} {
            set header $words
            if {[llength $words] != $columns} {
                fail "$path:$number: header has [llength $words] names, expected $columns"
            }
            set numeric 1
            foreach word $words {
                if {![is_number $word]} { set numeric 0 }
            }
            if {$numeric} {
                fail "$path:$number: header of vector names missing"
            }
            continue
        }

        # Check one row of numbers
        if {[llength $words] != $columns} {
            fail "$path:$number: expected $columns numbers, found [llength $words]"
        }
        set row {}
        foreach word $words {
            if {![is_number $word]} {
                fail "$path:$number: '$word' is not a number"
            }
            lappend row [scan $word %g]
        }
        lappend lines $number
        lappend rows $row
    }

    if {$header eq ""} {
        fail "$path: file empty"
    }
    if {[llength $rows] < 3} {
        fail "$path: [llength $rows] points, at least 3 needed"
    }
    return [dict create path $path header $header lines $lines rows $rows]
}

# Interpolate y at x on a rising list of xs, between the two points around x
proc wrdata::interpolate {xs ys x} {
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}
