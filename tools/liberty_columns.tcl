# Column study of the Liberty setups and holds

source [file join [file dirname [file normalize [info script]]] liberty_fresh.tcl]

namespace eval columns {
    # Rows whose every column is written at the view's setup and at its hold
    variable rows {setup {15} hold {0 15}}
}

proc columns::fail {message} {
    return -code error -errorcode {COLUMNS} $message
}

# Write every column of the study's rows at the view's setups and holds of the first table entry,
# with the other cells of the row at zero, at the value of the WD edge and in a checkerboard;
# return rows of {check pattern direction row column value outcome}
proc columns::study {path folder} {
    variable rows
    set library [check_liberty::parse $path]
    if {![regexp {^local_array_16x8_(\w+)$} [dict get $library library] -> name]} {
        fail "$path: library [dict get $library library] names no corner"
    }
    set corner [liberty::corner $name]
    set saved $liberty::cells
    set results {}
    foreach check {setup hold} {
        foreach direction {rise fall} {
            lassign [check_liberty::table_at $library WD WWL ${check}_falling ${direction}_constraint 0 0] \
                value wwl_slew wd_slew
            set offset [expr {$check eq "setup" ? $value : -$value}]
            foreach row [dict get $rows $check] {
                foreach pattern {zero new checkerboard} {
                    for {set column 0} {$column < $liberty::columns} {incr column} {
                        dict set liberty::cells $check [list $row $column $pattern]
                        set outcome [fresh::write [file join $folder $name $check $pattern $direction r${row}_c$column] \
                            $corner $check $direction $wwl_slew $wd_slew $offset]
                        puts [format "%s %-5s %-12s %-4s row %2d column %d at %.5g ns: %s" \
                            $name $check $pattern $direction $row $column $value $outcome]
                        flush stdout
                        lappend results [list $check $pattern $direction $row $column $value $outcome]
                    }
                }
            }
        }
    }
    set liberty::cells $saved
    return $results
}

# Rows of a study that failed: a setup whose write did not complete, or a hold whose cell did not
# keep the value written in the pulse
proc columns::misses {results} {
    set misses {}
    foreach result $results {
        if {[llength $result] != 7 || [lindex $result 0] ni {setup hold} || [lindex $result 6] ni {0 1 u}} {
            fail "study row $result is not {check pattern direction row column value outcome}"
        }
        set wanted [expr {[lindex $result 0] eq "setup" ? 1 : 0}]
        if {[lindex $result 6] ne $wanted} {
            lappend misses $result
        }
    }
    return $misses
}

proc columns::main {arguments} {
    if {$arguments eq {}} {
        fail "no Liberty file given"
    }
    foreach path $arguments {
        set results [study $path build/study/liberty_columns]
        set misses [misses $results]
        puts "$path: [expr {[llength $results] - [llength $misses]}] of [llength $results] writes as the view's setup and hold need"
        foreach miss $misses {
            lassign $miss check pattern direction row column value outcome
            puts "  $check not met: $pattern, $direction, row $row, column $column, $value ns ($outcome)"
        }
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {columns::main $::argv} problem]} {
        puts stderr "liberty_columns: $problem"
        exit 1
    }
}
