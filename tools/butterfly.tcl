# Bitcell butterfly and write margins

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval butterfly {
    # Allowed distance of a sweep's ends from 0 and VDD, in volts
    variable end_slack 0.001

    # Least step of QB - Q between points of a hold curve, in volts
    variable least_step 1e-6
}

# Stop with a message about the input
proc butterfly::fail {message} {
    return -code error -errorcode {INPUT BUTTERFLY} $message
}

# Check that the scale runs from 0 to VDD and increases
proc butterfly::check_sweep {table vdd} {
    variable end_slack
    set path [dict get $table path]
    set lines [dict get $table lines]
    set scale {}
    foreach row [dict get $table rows] {
        lappend scale [lindex $row 0]
    }

    # Allow a little over the slack because 0.999 and similar values are not exact in binary
    set slack [expr {$end_slack * (1.0 + 1e-9)}]
    set first [lindex $scale 0]
    set last [lindex $scale end]
    if {abs($first) > $slack} {
        fail "$path:[lindex $lines 0]: sweep starts at $first V, not 0"
    }
    if {abs($last - $vdd) > $slack} {
        fail "$path:[lindex $lines end]: sweep ends at $last V, not VDD = $vdd V"
    }

    for {set i 1} {$i < [llength $scale]} {incr i} {
        if {[lindex $scale $i] <= [lindex $scale $i-1]} {
            fail "$path:[lindex $lines $i]: sweep does not increase"
        }
    }
}

# Turn a hold sweep into c = QB - Q and t = Q + QB, ordered by rising c
proc butterfly::rotate {table forced} {
    variable least_step
    set path [dict get $table path]
    set lines [dict get $table lines]
    set cs {}
    set ts {}
    foreach row [dict get $table rows] {
        lassign $row scale read
        if {$forced eq "q"} {
            set x $scale
            set y $read
        } else {
            set x $read
            set y $scale
        }
        lappend cs [expr {$y - $x}]
        lappend ts [expr {$x + $y}]
    }

    # Require the inverter direction: c falls along a Q sweep and rises along a QB sweep
    set sense [expr {$forced eq "q" ? -1 : 1}]
    set way [expr {$sense < 0 ? "fall" : "rise"}]
    for {set i 1} {$i < [llength $cs]} {incr i} {
        set step [expr {$sense * ([lindex $cs $i] - [lindex $cs $i-1])}]
        if {$step < $least_step} {
            fail "$path:[lindex $lines $i]: QB - Q does not $way from the point before; not an inverter curve"
        }
    }

    if {$sense < 0} {
        set cs [lreverse $cs]
        set ts [lreverse $ts]
    }
    return [list $cs $ts]
}

# Find the largest square in each lobe; return {lobe0 lobe1} in volts
proc butterfly::hold_lobes {hold_q hold_qb} {
    lassign [rotate $hold_q q] csA tsA
    lassign [rotate $hold_qb qb] csB tsB

    # Limit to the common range of c
    set low [expr {max([lindex $csA 0], [lindex $csB 0])}]
    set high [expr {min([lindex $csA end], [lindex $csB end])}]
    if {$low > $high} {
        fail "[dict get $hold_q path], [dict get $hold_qb path]: hold curves share no range of QB - Q"
    }

    # Scan the breakpoints of both curves
    set most0 0.0
    set most1 0.0
    foreach c [concat $csA $csB] {
        if {$c < $low || $c > $high} {
            continue
        }
        set d [expr {[wrdata::interpolate $csA $tsA $c] - [wrdata::interpolate $csB $tsB $c]}]
        set most0 [expr {max($most0, $d)}]
        set most1 [expr {max($most1, -$d)}]
    }
    return [list [expr {$most0 / 2.0}] [expr {$most1 / 2.0}]]
}

# Find the WWL at which a write flips the cell; VDD where it never does
proc butterfly::flip_voltage {table vdd data} {
    set path [dict get $table path]
    set lines [dict get $table lines]
    set rows [dict get $table rows]

    # Check the held state at WWL = 0
    lassign [lindex $rows 0] wwl q qb
    set held [expr {$q - $qb}]
    if {$data == 0 && $held <= 0} {
        fail "$path:[lindex $lines 0]: Q - QB = $held V at WWL = 0; writing 0 needs the cell to hold 1"
    }
    if {$data == 1 && $held >= 0} {
        fail "$path:[lindex $lines 0]: Q - QB = $held V at WWL = 0; writing 1 needs the cell to hold 0"
    }

    # Find the first change of sign of Q - QB
    set sign [expr {$held > 0 ? 1 : -1}]
    set before_wwl $wwl
    set before $held
    foreach row [lrange $rows 1 end] {
        lassign $row wwl q qb
        set difference [expr {$q - $qb}]
        if {$sign * $difference <= 0} {
            return [expr {$before_wwl + ($wwl - $before_wwl) * $before / ($before - $difference)}]
        }
        set before_wwl $wwl
        set before $difference
    }
    return $vdd
}

# Read the four tables and work out every figure in mV
proc butterfly::measure {run_dir vdd} {
    set tables {}
    foreach {name columns} {hold_q 2 hold_qb 2 write_0 3 write_1 3} {
        set table [wrdata::read_table [file join $run_dir $name.txt] $columns]
        check_sweep $table $vdd
        dict set tables $name $table
    }

    lassign [hold_lobes [dict get $tables hold_q] [dict get $tables hold_qb]] lobe0 lobe1

    # Clamp the flip at VDD, since a sweep may end up to the slack above it
    foreach data {0 1} {
        set flip [flip_voltage [dict get $tables write_$data] $vdd $data]
        set margin($data) [expr {max(0.0, $vdd - $flip)}]
    }

    return [dict create \
        hold_snm_mv [expr {1000.0 * min($lobe0, $lobe1)}] \
        hold_snm_lobe0_mv [expr {1000.0 * $lobe0}] \
        hold_snm_lobe1_mv [expr {1000.0 * $lobe1}] \
        write_margin_mv [expr {1000.0 * min($margin(0), $margin(1))}] \
        write_margin_0_mv [expr {1000.0 * $margin(0)}] \
        write_margin_1_mv [expr {1000.0 * $margin(1)}]]
}

# Check the arguments and print the figures
proc butterfly::main {arguments} {
    if {[llength $arguments] != 2} {
        fail "usage: tclsh tools/butterfly.tcl RUN_DIR VDD"
    }
    lassign $arguments run_dir word
    if {![wrdata::is_number $word] || [scan $word %g] <= 0} {
        fail "VDD '$word' is not a positive number of volts"
    }

    # Print only after every input has passed
    set figures [measure $run_dir [scan $word %g]]
    dict for {name value} $figures {
        puts [format "%s = %.3f" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    try {
        butterfly::main $::argv
    } trap INPUT {message} {
        puts stderr "butterfly: $message"
        exit 1
    }
}
