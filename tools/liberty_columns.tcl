# Column study of the Liberty setups

source [file join [file dirname [file normalize [info script]]] liberty_fresh.tcl]

namespace eval columns {}

proc columns::fail {message} {
    return -code error -errorcode {COLUMNS} $message
}

# Write every column at the view's setups of the first table entry, with the other cells of the
# row at zero, at the new value and in a checkerboard; return rows of {pattern direction column
# setup outcome}
proc columns::study {path folder} {
    set library [check_liberty::parse $path]
    if {![regexp {^local_array_16x8_(\w+)$} [dict get $library library] -> name]} {
        fail "$path: library [dict get $library library] names no corner"
    }
    set corner [liberty::corner $name]
    set saved [list $liberty::write_column $liberty::others]
    set rows {}
    foreach direction {rise fall} {
        lassign [check_liberty::table_at $library WD WWL setup_falling ${direction}_constraint 0 0] \
            setup wwl_slew wd_slew
        foreach pattern {zero new checkerboard} {
            for {set column 0} {$column < $liberty::columns} {incr column} {
                set liberty::write_column $column
                set liberty::others $pattern
                set outcome [fresh::write [file join $folder $name $pattern $direction c$column] $corner \
                    $direction $wwl_slew $wd_slew $setup]
                puts [format "%s %-12s %-4s column %d at %.5g ns: %s" $name $pattern $direction $column $setup $outcome]
                flush stdout
                lappend rows [list $pattern $direction $column $setup $outcome]
            }
        }
    }
    lassign $saved liberty::write_column liberty::others
    return $rows
}

# Rows of a study whose write did not complete
proc columns::misses {rows} {
    set misses {}
    foreach row $rows {
        if {[llength $row] != 5 || [lindex $row 4] ni {0 1 u}} {
            fail "study row $row is not {pattern direction column setup outcome}"
        }
        if {[lindex $row 4] ne "1"} {
            lappend misses $row
        }
    }
    return $misses
}

proc columns::main {arguments} {
    if {$arguments eq {}} {
        fail "no Liberty file given"
    }
    foreach path $arguments {
        set rows [study $path build/study/liberty_columns]
        set misses [misses $rows]
        puts "$path: [expr {[llength $rows] - [llength $misses]}] of [llength $rows] writes complete at the view's setup"
        foreach miss $misses {
            lassign $miss pattern direction column setup outcome
            puts "  not complete: $pattern, $direction, column $column, $setup ns ($outcome)"
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {columns::main $::argv} problem]} {
        puts stderr "liberty_columns: $problem"
        exit 1
    }
}
