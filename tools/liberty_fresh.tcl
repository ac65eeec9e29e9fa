# Second simulation of the Liberty views

source [file join [file dirname [file normalize [info script]]] liberty.tcl]
source [file join [file dirname [file normalize [info script]]] check_liberty.tcl]

namespace eval fresh {
    # Grid points of the arc and of the setup and hold, by index position
    variable arc_point {1 1}
    variable constraint_point {0 0}

    # Agreement with the tables, as a share, and the least tolerance of a constraint in ns
    variable share 0.05
    variable least 0.01
    variable leakage_share 0.10
}

proc fresh::fail {message} {
    return -code error -errorcode {FRESH} $message
}

# Relative error of GOT against the table's VALUE, which must not be zero
proc fresh::error_of {value got} {
    if {![liberty::is_number $value] || ![liberty::is_number $got] || $value == 0} {
        fail "cannot compare $got with $value"
    }
    return [expr {abs($got - $value) / abs($value)}]
}

# Leakage from each supply in nW as a transient average of the idle array, started by .ic on the
# cells and the spare latches alone, so that the first operating point settles the write bitlines
# where they idle
proc fresh::leakage {folder corner} {
    set vdd [dict get $corner vdd]
    set lines [list "meas tran m_vdd avg i(vvdd) from=1.5n to=2.5n" "meas tran m_vddwb avg i(vvddwb) from=1.5n to=2.5n"]
    set measures [liberty::simulate $folder benches/liberty_pins.sp $corner [liberty::idle_sources $vdd] \
        [liberty::state $vdd {} 0] [liberty::control 3 $lines]]
    return [lmap name {m_vdd m_vddwb} {expr {-[liberty::value $measures $name] * $vdd * 1e9}}]
}

# Leakage of one supply as the Liberty file gives it
proc fresh::leakage_of {path supply} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    set pattern [string map [list SUPPLY $supply] {leakage_power \(\) \{\s*related_pg_pin : SUPPLY;\s*value : (\S+);}]
    if {![regexp $pattern $text -> value]} {
        fail "$path has no leakage of $supply"
    }
    return $value
}

# Delay and transition of RWL[15] to GRBL[7] at SLEW and LOAD, in ns
proc fresh::arc {folder corner slew load} {
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    set rows {}
    for {set row 0} {$row < 15} {incr row} {
        dict set rows $row 1
    }
    dict set rows 15 {1 1 1 1 1 1 1 0}
    set stimulus [join [list [liberty::pwl rwl rwl15 [list 0 0 {*}[liberty::edge [expr {1.0 + $slew}] $slew 0 $vdd]]] \
        ".param load=${load}p"] \n]\n
    set lines [list "meas tran m_delay trig v(rwl15) val=$half rise=1 targ v(grbl7) val=$half fall=1" \
        "meas tran m_high when v(grbl7)=[expr {0.8 * $vdd}] fall=1" \
        "meas tran m_low when v(grbl7)=[expr {0.2 * $vdd}] fall=1"]
    set measures [liberty::simulate $folder benches/liberty_check_read.sp $corner $stimulus \
        [liberty::state $vdd $rows] [liberty::control 30 $lines]]
    return [list [expr {[liberty::value $measures m_delay] * 1e9}] \
        [expr {([liberty::value $measures m_low] - [liberty::value $measures m_high]) * 1e9}]]
}

# Write the cell of CHECK (setup or hold) in the block's write cycle with its WD edge in DIRECTION
# OFFSET ns ahead of the WWL fall, in a run of its own; return 1 where the cell holds the value of
# the edge, 0 where it holds the other value and u for anything else (liberty::outcome)
proc fresh::write {folder corner check direction wwl_slew wd_slew offset} {
    return [lindex [liberty::write_tries $folder $corner $check $direction [list [list $wwl_slew $wd_slew $offset]]] 0]
}

# Verdict on a setup or a hold from the outcome with the WD edge exactly at the view's value and
# the outcome with it the tolerance beyond: a setup must write the cell at the value and not with
# the edge closer to the WWL fall, and a hold must keep the value just written at the value and not
# with the edge further ahead of the fall
proc fresh::verdict {check at beyond} {
    if {$check ni {setup hold}} {
        fail "check $check is neither setup nor hold"
    }
    foreach outcome [list $at $beyond] {
        if {$outcome ni {0 1 u}} {
            fail "write outcome $outcome is none of 0, 1 and u"
        }
    }
    set wanted [expr {$check eq "setup" ? 1 : 0}]
    return [expr {$at eq $wanted && $beyond ne $wanted}]
}

# Compare one Liberty file with fresh runs at its corner; return a list of {name ok message}
proc fresh::compare {path folder} {
    variable arc_point
    variable constraint_point
    variable share
    variable least
    variable leakage_share
    set library [check_liberty::parse $path]
    if {![regexp {^local_array_16x8_(\w+)$} [dict get $library library] -> name]} {
        fail "$path: library [dict get $library library] names no corner"
    }
    set corner [liberty::corner $name]
    set results {}

    # Arc at one grid point
    lassign [check_liberty::table_at $library GRBL RWL combinational cell_fall {*}$arc_point] delay slew load
    lassign [check_liberty::table_at $library GRBL RWL combinational fall_transition {*}$arc_point] transition
    lassign [arc [file join $folder $name arc] $corner $slew $load] got_delay got_transition
    foreach {what table got} [list delay $delay $got_delay transition $transition $got_transition] {
        set error [error_of $table $got]
        lappend results [list "$name RWL\[15\] to GRBL\[7\] $what" [expr {$error <= $share}] \
            [format "%.4g ns in Liberty, %.4g ns in ngspice at %g ns and %g pF (%.1f%%)" $table $got $slew $load [expr {100 * $error}]]]
    }

    # Setup and hold of each WD direction at one grid point. A setup try writes its cell from the
    # old value; the tolerance beyond its setup is closer to the WWL fall. A hold try starts its cell
    # with the value of the edge and writes the other value in the same pulse; the tolerance beyond
    # its hold is further ahead of the fall.
    foreach check {setup hold} sense {-1 1} legend {{1 written, 0 kept, u neither} {0 kept, 1 overwritten, u neither}} {
        lassign [dict get $liberty::cells $check] row column
        foreach direction {rise fall} word {rising falling} {
            lassign [check_liberty::table_at $library WD WWL ${check}_falling ${direction}_constraint {*}$constraint_point] \
                value wwl_slew wd_slew
            set offset [expr {$check eq "setup" ? $value : -$value}]
            set beyond [expr {$offset + $sense * max($share * abs($value), $least)}]
            set outcomes {}
            foreach edge [list $offset $beyond] part {at beyond} {
                lappend outcomes [write [file join $folder $name $check $direction $part] $corner $check $direction \
                    $wwl_slew $wd_slew $edge]
            }
            lappend results [list "$name WD\[$column\] $word $check to WWL\[$row\] falling" [verdict $check {*}$outcomes] \
                [format "%.5g ns in Liberty at %g ns and %g ns; WD %s %.5g ns ahead gives %s and %.5g ns ahead gives %s (%s)" \
                    $value $wwl_slew $wd_slew $word $offset [lindex $outcomes 0] $beyond [lindex $outcomes 1] $legend]]
        }
    }

    # Leakage of each supply by a transient average, against the operating point of the table
    lassign [leakage [file join $folder $name leakage] $corner] vdd_leakage vddwb_leakage
    foreach supply {VDD VDDWB} got [list $vdd_leakage $vddwb_leakage] {
        set table [leakage_of $path $supply]
        set error [error_of $table $got]
        lappend results [list "$name leakage of $supply" [expr {$error <= $leakage_share}] \
            [format "%.4g nW in Liberty, %.4g nW in a transient average (%.1f%%)" $table $got [expr {100 * $error}]]]
    }
    return $results
}

proc fresh::main {arguments} {
    set folder build/liberty/fresh
    set failed 0
    if {$arguments eq {}} {
        fail "no Liberty file given"
    }
    foreach path $arguments {
        foreach result [compare $path $folder] {
            lassign $result name ok message
            puts "[expr {$ok ? "ok  " : "FAIL"}]  $name: $message"
            if {!$ok} {
                incr failed
            }
        }
    }
    return $failed
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {fresh::main $::argv} failed]} {
        puts stderr "liberty_fresh: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
