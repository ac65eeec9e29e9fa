# Local read circuit: RBL precharge, read inverter and GRBL pull-down

namespace eval local_read {
    variable names {pre_w inv_nw inv_pw grbl_w p_l}
}

# Frame of the local read row; RDE and PREB cross it on the first track of each band
proc local_read::frame {sizes} {
    dict with sizes {}
    return [strip::frame [expr {max($inv_nw, $grbl_w)}] [expr {max($inv_pw, $pre_w)}] 2 2]
}

# Tracks that run through the whole row, for the taps at the array edges
proc local_read::crossing {sizes} {
    set frame [local_read::frame $sizes]
    return [list [lindex [dict get $frame low_tracks] 0] [lindex [dict get $frame high_tracks] 0]]
}

# x of the GRBL line in a column
proc local_read::grbl_line {layout} {
    return [expr {[dict get $layout rbl_x] + $strip::slot}]
}

# Draw NAME one column wide, drawn with VSS at the bottom; the tiler turns it over.
# LAYOUT is the bitcell's, so that RBL lines up with the column.
proc local_read::draw {name sizes layout} {
    dict with sizes {}
    if {$inv_nw != $grbl_w || $inv_pw != $pre_w} {
        error "the local read strip has one width per row: inv_nw = grbl_w and inv_pw = pre_w"
    }
    set frame [local_read::frame $sizes]
    dict with frame {}
    set width [dict get $layout width]
    set rbl_x [dict get $layout rbl_x]
    set slot $strip::slot
    set x0 [expr {$rbl_x - 4 * $slot}]
    if {$x0 + 6 * $slot + 0.125 > $width - [rules::get diff_space] / 2.0} {
        error "the local read strip does not fit in a column $width um wide"
    }
    lassign $low_tracks rde_y rd_y
    lassign $high_tracks preb_y rbl_y

    draw::open_cell $name
    strip::rails $frame 0 $width [list $rde_y $preb_y]

    # Inverter, GRBL stack and precharge, RBL on the precharge drain. Low-Vt devices keep
    # the read path fast at 0.9 V and ss_m40, where the standard pMOS barely turns on;
    # the kit's low-Vt pMOS is at least 0.35 um long.
    set terminals [strip::devices $frame $x0 {
        {RD RD} {RBL RBL high} {VSS VDD} {RD PREB} {~ RBL} {RDE -} {GRBL -}
    } lvt 0.15 $p_l]

    # Supplies
    strip::to_rail [expr {$x0 + 2 * $slot}] $n_y $vss_y
    strip::to_rail [expr {$x0 + 2 * $slot}] $p_y $vdd_y

    # RD: the inverter output to the stack gate and up the column in met3
    set rd_x $x0
    strip::join $rd_x $n_y $p_y
    strip::riser $rd_x $n_y $rd_y
    lassign [strip::terminal $terminals RD n [expr {$x0 + 3 * $slot}]] gate_x gate_y
    strip::riser $gate_x $gate_y $rd_y
    strip::track $rd_y $rd_x $gate_x
    set rd_line [column_logic::line RD]
    strip::via2 $rd_line $rd_y
    strip::line3 $rd_line 0 $rd_y

    # RDE and PREB from their crossing tracks
    lassign [strip::terminal $terminals RDE n] gate_x gate_y
    strip::riser $gate_x $gate_y $rde_y
    lassign [strip::terminal $terminals PREB p] gate_x gate_y
    strip::riser $gate_x $gate_y $preb_y

    # GRBL down to the array edge in met3
    set grbl_x [expr {$x0 + 6 * $slot}]
    strip::riser $grbl_x $n_y $rd_y
    set grbl_line [local_read::grbl_line $layout]
    strip::track $rd_y $grbl_line $grbl_x
    strip::via2 $grbl_line $rd_y
    strip::line3 $grbl_line $rd_y $height

    # RBL enters from the array, lands on the precharge drain and reaches the inverter gate
    strip::line1 $rbl_x 0 [expr {$rbl_y + [rules::get via1] / 2.0 + [rules::get m1_via1_end]}]
    draw::cut mcon $rbl_x $p_y
    strip::via_pad $rbl_x $rbl_y
    lassign [strip::terminal $terminals RBL p [expr {$x0 + $slot}]] gate_x gate_y
    strip::riser $gate_x $gate_y $rbl_y
    strip::track $rbl_y $gate_x $rbl_x
    return $frame
}
