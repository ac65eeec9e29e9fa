# Butterfly post script tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
set script [file join $test::root tools butterfly.tcl]
set cases [file join $test::root tests cases butterfly]
source $script

set figure_names {
    hold_snm_mv hold_snm_lobe0_mv hold_snm_lobe1_mv
    write_margin_mv write_margin_0_mv write_margin_1_mv
}

# Allow for the three decimals of the hand figures
set tolerance 0.002

# Run one case folder and compare the output with its expected file
proc run_case {folder} {
    global script figure_names tolerance
    set name "butterfly [file tail $folder]"
    set path [file join $folder expected]
    if {![file isfile $path]} {
        test::check $name 0 "no expected file"
        return
    }
    set expected [test::read_expected $path {vdd 1 exit 0 arguments {DIR VDD}}]

    set arguments [lmap word [dict get $expected arguments] {
        switch -- $word {
            DIR { set folder }
            VDD { dict get $expected vdd }
            default { set word }
        }
    }]
    lassign [test::run [info nameofexecutable] $script {*}$arguments] code output

    # Drop the line that exec adds to the output of a failing child
    regsub {\n?child process exited abnormally$} $output "" output
    set lines [split $output \n]
    set problems {}

    # Check a broken input
    if {[dict get $expected exit] != 0} {
        set problems [test::refusal_problems butterfly $expected $code $output {_mv\s*=}]
        test::check $name [expr {$problems eq ""}] [join $problems "; "]
        return
    }

    # Check the figures of a good input
    if {$code != 0} {
        lappend problems "exit $code: $output"
    }
    if {[llength $lines] != [llength $figure_names]} {
        lappend problems "want [llength $figure_names] lines, got: $output"
    }
    foreach figure $figure_names {
        set got [test::figure $output $figure]
        if {![string is double -strict $got]} {
            lappend problems "$figure missing"
            continue
        }
        if {[dict exists $expected $figure]} {
            set want [dict get $expected $figure]
            if {abs($got - $want) > $tolerance} {
                lappend problems "$figure = $got, want $want"
            }
        }
    }
    test::check $name [expr {$problems eq ""}] [join $problems "; "]
}

# Interpolate sorted samples, flat outside them
proc sample_at {xs ys x} {
    if {$x <= [lindex $xs 0]} { return [lindex $ys 0] }
    if {$x >= [lindex $xs end]} { return [lindex $ys end] }
    set low 0
    set high [expr {[llength $xs] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} { set low $middle } else { set high $middle }
    }
    lassign [lrange $xs $low $high] x0 x1
    lassign [lrange $ys $low $high] y0 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Bisect the largest side for which a test on the far corner holds
proc largest_side {fits most} {
    if {$most <= 0 || ![{*}$fits 0.0]} { return 0.0 }
    if {[{*}$fits $most]} { return $most }
    set low 0.0
    set high $most
    for {set i 0} {$i < 50} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$fits $middle]} { set low $middle } else { set high $middle }
    }
    return $low
}

proc below_upper {ux uy x y side} {
    expr {$y + $side <= [sample_at $ux $uy [expr {$x + $side}]]}
}

proc right_of_left {lx ly x y side} {
    expr {$x - $side >= [sample_at $lx $ly [expr {$y - $side}]]}
}

# Search squares in the upper-left lobe in plain Q, QB axes
# The lobe lies below the curve y = U(x) and right of the curve x = L(y); the search grows
# squares up from points of L and down from points of U, plus a dense scan along L.
proc direct_lobe {upper left} {
    lassign $upper ux uy
    lassign $left lx ly
    set top [lindex $ux end]
    set best 0.0

    set starts $lx
    for {set i 0} {$i <= 400} {incr i} {
        lappend starts [expr {$top * $i / 400.0}]
    }
    foreach y $starts {
        set x [sample_at $lx $ly $y]
        set most [expr {min($top - $x, $top - $y)}]
        set best [expr {max($best, [largest_side [list below_upper $ux $uy $x $y] $most])}]
    }
    foreach x $ux {
        set y [sample_at $ux $uy $x]
        set most [expr {min($x, $y)}]
        set best [expr {max($best, [largest_side [list right_of_left $lx $ly $x $y] $most])}]
    }
    return $best
}

# Split a hold table into scale and read columns
proc columns {table} {
    set scale {}
    set read {}
    foreach row [dict get $table rows] {
        lappend scale [lindex $row 0]
        lappend read [lindex $row 1]
    }
    return [list $scale $read]
}

# Compare the rotated-axes lobes with the direct search
proc check_direct {case} {
    global cases
    set folder [file join $cases $case]
    set hold_q [wrdata::read_table [file join $folder hold_q.txt] 2]
    set hold_qb [wrdata::read_table [file join $folder hold_qb.txt] 2]
    lassign [butterfly::hold_lobes $hold_q $hold_qb] lobe0 lobe1

    # Mirror across Q = QB for the lobe of Q high
    set direct0 [direct_lobe [columns $hold_q] [columns $hold_qb]]
    set direct1 [direct_lobe [columns $hold_qb] [columns $hold_q]]
    set gap [expr {1000.0 * max(abs($lobe0 - $direct0), abs($lobe1 - $direct1))}]
    test::check "butterfly $case direct search" [expr {$gap <= 0.001}] \
        [format "lobes %.4f %.4f mV, direct search %.4f %.4f mV" \
            [expr {1000 * $lobe0}] [expr {1000 * $lobe1}] [expr {1000 * $direct0}] [expr {1000 * $direct1}]]

    # Exchange the inverters, which mirrors the plot and swaps the lobes
    lassign [butterfly::hold_lobes $hold_qb $hold_q] swapped0 swapped1
    set gap [expr {1000.0 * max(abs($swapped0 - $lobe1), abs($swapped1 - $lobe0))}]
    test::check "butterfly $case exchanged inverters" [expr {$gap <= 1e-6}] \
        [format "lobes %.4f %.4f mV after the exchange" [expr {1000 * $swapped0}] [expr {1000 * $swapped1}]]
}

# Run every case folder
foreach folder [lsort [glob -type d [file join $cases *]]] {
    run_case $folder
}

# Check the square method against a direct search
foreach case {symmetric symmetric_1v8 asymmetric asymmetric_exchanged monostable smooth} {
    check_direct $case
}

test::finish
