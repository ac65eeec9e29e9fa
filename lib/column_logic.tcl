# Column logic: RDB, CLEB, WDB, EQB and WEB inverters, LE and WE gates

namespace eval column_logic {
    variable names {logic_nw logic_pw nor_w nor_l}

    # met3 lines of a column, as multiples of the met3 pitch from its left edge. RDB takes
    # the line of CLE below the column logic, where CLE has ended.
    variable lines {WD 0 CLE 1 RDB 1 RD 2 LE 3 WE 4 WEB 5}
}

# x of the met3 line of NET in a column
proc column_logic::line {net} {
    variable lines
    return [strip::met3_x [dict get $lines $net]]
}

# Frames of the three rows: R1 beside the array, R2 turned over, R3 at the top. The pMOS
# of R2 and R3 are NOR_W wide, so that LE and WE rise within the 2 ns before WWL.
proc column_logic::frames {sizes} {
    dict with sizes {}
    return [dict create \
        r1 [strip::frame $logic_nw $logic_pw 2 1] \
        r2 [strip::frame $logic_nw $nor_w 1 1] \
        r3 [strip::frame $logic_nw $nor_w 2 1]]
}

# Row R1: WDB and EQB inverters sharing VSS, and the RDB inverter
proc column_logic::draw_r1 {name frame width} {
    dict with frame {}
    set slot $strip::slot
    lassign $low_tracks eq_y rd_y
    set wd_y [lindex $high_tracks 0]

    draw::open_cell $name
    strip::rails $frame 0 $width [list $eq_y]
    set terminals [concat \
        [strip::devices $frame 0.26 {{WDB WDB} {WD WD high} {VSS VDD} {EQ EQ} {EQB EQB}}] \
        [strip::devices $frame 2.38 {{VSS VDD} {RD RD} {RDB RDB}}]]
    foreach x {1.06 2.38} {
        strip::to_rail $x $n_y $vss_y
        strip::to_rail $x $p_y $vdd_y
    }

    # Outputs run down in met1 to the row's edge
    foreach x {0.26 1.86 3.18} {
        strip::join $x $n_y $p_y
        draw::cut mcon $x $n_y
        strip::line1 $x 0 [expr {$n_y + [rules::get cut] / 2.0 + [rules::get m1_mcon_end]}]
    }

    # Inputs: EQ on its crossing track, RD and WD from their met3 lines
    lassign [strip::terminal $terminals EQ n] x y
    strip::riser $x $y $eq_y

    # Take EQ down to the equalizer below in a narrow met1 line, which clears the VSS
    # contact at 1.06 where a bitline-wide one would not
    set half [expr {[rules::get m1_width] / 2.0}]
    draw::rect metal1 [expr {$x - $half}] 0 [expr {$x + $half}] $eq_y
    lassign [strip::terminal $terminals RD n] x y
    strip::riser $x $y $rd_y
    strip::track $rd_y [column_logic::line RD] $x
    strip::via2 [column_logic::line RD] $rd_y
    lassign [strip::terminal $terminals WD p] x y
    strip::riser $x $y $wd_y
    strip::track $wd_y [column_logic::line WD] $x
    strip::via2 [column_logic::line WD] $wd_y
}

# Row R2, drawn upright: the WEB inverter and the WE gate
proc column_logic::draw_r2 {name frame width nor_l} {
    dict with frame {}
    set we_y [lindex $low_tracks 0]
    set web_y [lindex $high_tracks 0]

    draw::open_cell $name
    strip::rails $frame 0 $width
    set terminals [concat \
        [strip::devices $frame 0.26 {{VSS VDD} {WE WE} {WEB WEB}}] \
        [strip::devices $frame 1.58 {{WE VDD} {CLEB CLEB} {VSS ~} {DRN DRN} {WE WE}} plvt 0.15 $nor_l]]
    foreach {x y rail_y} [list 0.26 $n_y $vss_y 2.38 $n_y $vss_y 0.26 $p_y $vdd_y 1.58 $p_y $vdd_y] {
        strip::to_rail $x $y $rail_y
    }

    # WE: both nMOS drains, the pMOS drain and the WEB inverter gate
    strip::join 3.18 $n_y $p_y
    foreach x {1.58 3.18} {
        strip::riser $x $n_y $we_y
    }
    lassign [strip::terminal $terminals WE n 0.66] x y
    strip::riser $x $y $we_y
    strip::track $we_y $x 3.18
    strip::via2 [column_logic::line WE] $we_y

    # WEB out on the VDD side
    strip::join 1.06 $n_y $p_y
    strip::riser 1.06 $p_y $web_y
    strip::track $web_y 1.06 [column_logic::line WEB]
    strip::via2 [column_logic::line WEB] $web_y
    return $terminals
}

# Row R3: the CLEB inverter and the LE gate
proc column_logic::draw_r3 {name frame width nor_l} {
    dict with frame {}
    lassign $low_tracks drn_y le_y
    set cle_y [lindex $high_tracks 0]

    draw::open_cell $name
    strip::rails $frame 0 $width [list $drn_y]
    set terminals [concat \
        [strip::devices $frame 0.26 {{VSS VDD} {CLE CLE high} {CLEB CLEB}}] \
        [strip::devices $frame 1.58 {{LE VDD} {CLE CLE high} {VSS ~} {DRN DRN} {LE LE}} plvt 0.15 $nor_l]]
    foreach {x y rail_y} [list 0.26 $n_y $vss_y 2.38 $n_y $vss_y 0.26 $p_y $vdd_y 1.58 $p_y $vdd_y] {
        strip::to_rail $x $y $rail_y
    }

    # CLE from its met3 line to both gates
    foreach x {0.66 1.98} {
        lassign [strip::terminal $terminals CLE p $x] gate_x gate_y
        strip::riser $gate_x $gate_y $cle_y
    }
    strip::track $cle_y 0.66 1.98
    strip::via2 [column_logic::line CLE] $cle_y

    # LE out in met3
    strip::join 3.18 $n_y $p_y
    foreach x {1.58 3.18} {
        strip::riser $x $n_y $le_y
    }
    strip::track $le_y 1.58 3.18
    strip::via2 [column_logic::line LE] $le_y

    # DRN from its crossing track; the gate contact continues down to R2 in li
    lassign [strip::terminal $terminals DRN n] x y
    strip::riser $x $y $drn_y
    strip::join $x $drn_y 0

    # CLEB leaves at the bottom for R2
    strip::join 1.06 $n_y $p_y
    strip::join 1.06 $n_y 0
    return $terminals
}

# Draw NAME one column wide from the three rows
proc column_logic::draw {name sizes width} {
    set frames [column_logic::frames $sizes]
    column_logic::draw_r1 ${name}_r1 [dict get $frames r1] $width
    foreach row {r2 r3} {
        column_logic::draw_$row ${name}_$row [dict get $frames $row] $width [dict get $sizes nor_l]
    }
    set h1 [dict get $frames r1 height]
    set h2 [dict get $frames r2 height]
    set h3 [dict get $frames r3 height]
    set top [expr {$h1 + $h2 + $h3}]
    set middle [expr {$h1 + $h2}]
    set r2 [dict get $frames r2]

    draw::open_cell $name
    draw::place ${name}_r1 0 0
    draw::place_turned ${name}_r2 0 $h1 v $width $h2
    draw::place ${name}_r3 0 $middle

    # DRN and CLEB cross the VSS rail between R3 and R2 in li
    set half_cut [expr {[rules::get cut] / 2.0}]
    set drn_gate [expr {$middle - [dict get $r2 low_y]}]
    draw::rect li [expr {2.78 - $half_cut}] $drn_gate [expr {2.78 + $half_cut}] [expr {$middle + $half_cut}]
    set cleb_gate [expr {$middle - [dict get $r2 low_y]}]
    draw::rect li [expr {1.06 - $half_cut}] [expr {$middle - $half_cut}] [expr {1.98 + $half_cut}] [expr {$middle + $half_cut}]
    draw::rect li [expr {1.98 - $half_cut}] $cleb_gate [expr {1.98 + $half_cut}] [expr {$middle + $half_cut}]

    # met3 lines between the rows and to the edges
    set r1_tracks [dict get $frames r1 low_tracks]
    set r3_low [dict get $frames r3 low_tracks]
    set r3_high [dict get $frames r3 high_tracks]
    strip::line3 [column_logic::line WD] 0 $top
    strip::line3 [column_logic::line CLE] [expr {$middle + [lindex $r3_high 0]}] $top
    strip::line3 [column_logic::line RD] 0 [lindex $r1_tracks 1]
    strip::line3 [column_logic::line LE] 0 [expr {$middle + [lindex $r3_low 1]}]
    strip::line3 [column_logic::line WE] 0 [expr {$middle - [lindex [dict get $r2 low_tracks] 0]}]
    strip::line3 [column_logic::line WEB] 0 [expr {$middle - [lindex [dict get $r2 high_tracks] 0]}]
    return $frames
}
