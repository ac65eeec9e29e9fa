# 8T bitcell

namespace eval bitcell {
    # Widths and lengths: pull-down, pull-up, write access, read data, read access
    variable names {pd_w pd_l pu_w pu_l ax_w ax_l rd_w rd_l ra_w ra_l}
}

# Check a full set of sizes in um, given as name and value pairs
proc bitcell::sizes {args} {
    variable names
    if {[llength $args] % 2} {
        error "sizes come in name and value pairs: $args"
    }
    set sizes [dict create {*}$args]
    foreach name [dict keys $sizes] {
        if {$name ni $names} {
            error "unknown size $name, expected one of $names"
        }
        set value [dict get $sizes $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "size $name must be a positive length in um, not $value"
        }
    }
    foreach name $names {
        if {![dict exists $sizes $name]} {
            error "size $name is not given"
        }
    }
    return $sizes
}

# Row frame: rails, diffusion edges and the height shared by every cell of a row
proc bitcell::frame {sizes} {
    dict with sizes {}
    set rail [rules::get via1]
    set pitch [expr {$rail + [rules::get m2_space]}]
    set vss_y [expr {$rail / 2.0}]
    set wwl_y [expr {$vss_y + $pitch}]
    set rwl_y [expr {$wwl_y + $pitch}]
    set frame [dict create rail $rail vss_y $vss_y wwl_y $wwl_y rwl_y $rwl_y rwl_gate_y 0.745]

    # Keep the WWL poly bus under the widest diffusion, and its contact clear of it
    set half_cut [expr {[rules::get cut] / 2.0}]
    set bus_top [expr {$wwl_y + $half_cut + [rules::get polycut_diff] - [rules::get poly_diff_space]}]
    set access_bottom [expr {$bus_top + [rules::get poly_diff_space]}]
    set pd_bottom [expr {$bus_top + [rules::get poly_space] + [rules::get poly_endcap]}]
    set read_bottom [expr {[dict get $frame rwl_gate_y] + $half_cut + [rules::get polycut_diff]}]
    set read_w [expr {max($rd_w, $ra_w)}]
    set n_top [expr {max($access_bottom + $ax_w, $pd_bottom + $pd_w, $read_bottom + $read_w)}]
    set narrow [expr {min($ax_w, $pd_w, $rd_w, $ra_w)}]
    if {$narrow < 0.29} {
        error "an nMOS narrower than 0.29 um leaves no room for its contact and the cross-coupling"
    }
    if {$pu_w < 0.25} {
        error "a pull-up narrower than 0.25 um leaves no room for its contact"
    }

    # Stack the two cross-coupling tracks between the nMOS and pMOS rows
    set track_q [expr {$n_top + [rules::get polycut_diff] + $half_cut}]
    set track_qb [expr {$track_q + 2 * $half_cut + [rules::get li_cut_end] + [rules::get li_space]}]
    set p_bottom [expr {$track_qb + $half_cut + [rules::get polycut_pdiff]}]
    set p_top [expr {$p_bottom + $pu_w}]
    set nwell_bottom [expr {$p_bottom - [rules::get nwell_pdiff]}]
    if {$nwell_bottom - $n_top < [rules::get nwell_ndiff]} {
        error "nwell too close to the nMOS row"
    }

    # Round the height up to 10 nm, with room for the mirrored row above
    set height [expr {max($p_top + [rules::get poly_endcap] + [rules::get poly_space] / 2.0,
                          $nwell_bottom + [rules::get nwell_width])}]
    set height [expr {ceil($height * 100.0 - 1e-6) / 100.0}]

    dict set frame bus_top $bus_top
    dict set frame n_top $n_top
    dict set frame n_contact_y [expr {$n_top - $narrow / 2.0}]
    dict set frame track_q $track_q
    dict set frame track_qb $track_qb
    dict set frame p_bottom $p_bottom
    dict set frame p_top $p_top
    dict set frame p_contact_y [expr {($p_bottom + $p_top) / 2.0}]
    dict set frame nwell_bottom $nwell_bottom
    dict set frame height $height
    dict set frame vdd_y [expr {$height - $rail / 2.0}]
    return $frame
}

# Draw the 8T cell NAME with the read port cell PORT; return its width and port columns.
# WORDLINE rail lands the WWL bus on its met2 rail, and vss ties it to VSS for a dummy cell.
proc bitcell::draw {name port sizes {wordline rail}} {
    if {$wordline ni {rail vss}} {
        error "the write access gates go to their rail or to vss, not $wordline"
    }
    dict with sizes {}
    set frame [bitcell::frame $sizes]
    dict with frame {}
    set cut [rules::get cut]
    set half_cut [expr {$cut / 2.0}]
    set to_gate [rules::get cut_gate]
    set li_end [rules::get li_cut_end]
    set li_space [rules::get li_space]
    set gate_max [expr {max($pd_l, $pu_l)}]

    # Place the nMOS row from the left: WBL, A1, Q, PD1, VSS, PD2, QB, A2, WBLN
    set left [expr {[rules::get diff_space] / 2.0}]
    set wbl_x [expr {$left + [rules::get diff_cut] + $half_cut}]
    set a1_left [expr {$wbl_x + $half_cut + $to_gate}]
    set a1_right [expr {$a1_left + $ax_l}]
    set q_x [expr {$a1_right + $to_gate + $half_cut}]
    set inner2 [expr {$q_x + $half_cut + $to_gate + $gate_max}]
    # Widen the middle until both cross-coupling contacts fit, each beside the other gate
    set poly_space [rules::get poly_space]
    set pad_poly [rules::get poly_cut]
    set pads_apart [expr {3 * $cut + 2 * $li_space + 2 * $pad_poly + $poly_space - 2 * ($half_cut + $to_gate + $gate_max)}]
    set pad_to_gate [expr {$poly_space + $cut + $li_space + $pad_poly - $to_gate - $gate_max}]
    set middle [expr {max(2 * $to_gate + $cut, $pads_apart, $pad_to_gate)}]
    set inner3 [expr {$inner2 + $middle}]
    set mid_x [expr {($inner2 + $inner3) / 2.0}]
    set qb_x [expr {$inner3 + $gate_max + $to_gate + $half_cut}]
    set a2_left [expr {$qb_x + $half_cut + $to_gate}]
    set a2_right [expr {$a2_left + $ax_l}]
    set wbln_x [expr {$a2_right + $to_gate + $half_cut}]
    set right [expr {$wbln_x + $half_cut + [rules::get diff_cut]}]
    set port_x [expr {$right + [rules::get diff_space] / 2.0}]

    # Step the nMOS row between access and pull-down widths away from every gate
    set overhang [rules::get diff_overhang]
    if {$ax_w >= $pd_w} {
        set step1 [expr {$a1_right + $overhang}]
        set step2 [expr {$a2_left - $overhang}]
    } else {
        set step1 [expr {$inner2 - $pd_l - $overhang}]
        set step2 [expr {$inner3 + $pd_l + $overhang}]
    }

    draw::open_cell $name

    # Draw the nMOS row
    draw::rect ndiff $left [expr {$n_top - $ax_w}] $step1 $n_top
    draw::rect ndiff $step1 [expr {$n_top - $pd_w}] $step2 $n_top
    draw::rect ndiff $step2 [expr {$n_top - $ax_w}] $right $n_top
    foreach x [list $wbl_x $q_x $mid_x $qb_x $wbln_x] {
        draw::cut ndiffc $x $n_contact_y
    }

    # Draw the pMOS row
    draw::rect pdiff [expr {$q_x - $half_cut - [rules::get diff_cut]}] $p_bottom \
        [expr {$qb_x + $half_cut + [rules::get diff_cut]}] $p_top
    foreach x [list $q_x $mid_x $qb_x] {
        draw::cut pdiffc $x $p_contact_y
    }

    # Draw the WWL poly: both access gates joined by a bus under the row
    set endcap [rules::get poly_endcap]
    set bus_bottom [expr {$bus_top - [rules::get poly_width]}]
    draw::rect poly $a1_left $bus_bottom $a2_right $bus_top
    foreach gate_left [list $a1_left $a2_left] {
        draw::rect poly $gate_left $bus_bottom [expr {$gate_left + $ax_l}] [expr {$n_top + $endcap}]
        draw::rect nmos $gate_left [expr {$n_top - $ax_w}] [expr {$gate_left + $ax_l}] $n_top
    }

    # Draw the latch gates, widened outward where the pull-ups are longer, the left one
    # from its QB contact up so that no notch is left beside that contact
    set gate_bottom [expr {$n_top - $pd_w - $endcap}]
    set wide_bottom [expr {$p_bottom - $endcap}]
    set gate_top [expr {$p_top + $endcap}]
    set pad_bottom [expr {$track_qb - $half_cut - [rules::get poly_cut_end]}]
    draw::rect poly [expr {$inner2 - $pd_l}] $gate_bottom $inner2 $pad_bottom
    draw::rect poly [expr {$inner2 - $pu_l}] $pad_bottom $inner2 $gate_top
    draw::rect poly $inner3 $gate_bottom [expr {$inner3 + $pd_l}] $wide_bottom
    draw::rect poly $inner3 $wide_bottom [expr {$inner3 + $pu_l}] $gate_top
    draw::rect nmos [expr {$inner2 - $pd_l}] [expr {$n_top - $pd_w}] $inner2 $n_top
    draw::rect nmos $inner3 [expr {$n_top - $pd_w}] [expr {$inner3 + $pd_l}] $n_top
    draw::rect pmos [expr {$inner2 - $pu_l}] $p_bottom $inner2 $p_top
    draw::rect pmos $inner3 $p_bottom [expr {$inner3 + $pu_l}] $p_top

    # Cross-couple: Q reaches the right gate low, QB the left gate high
    set pad_end [rules::get poly_cut_end]
    set gate_q_x [expr {$qb_x - $half_cut - $li_space - $half_cut}]
    set gate_qb_x [expr {$q_x + $half_cut + $li_space + $half_cut}]
    foreach {x y} [list $gate_q_x $track_q $gate_qb_x $track_qb] {
        draw::rect poly [expr {$x - $half_cut - $pad_poly}] [expr {$y - $half_cut - $pad_end}] \
            [expr {$x + $half_cut + $pad_poly}] [expr {$y + $half_cut + $pad_end}]
        draw::cut polycont $x $y
        draw::rect li [expr {$x - $half_cut}] [expr {$y - $half_cut - $li_end}] \
            [expr {$x + $half_cut}] [expr {$y + $half_cut + $li_end}]
    }

    # Wire Q and QB in li: a strip over both rows and a track to the far gate
    set strip_bottom [expr {$n_contact_y - $half_cut - $li_end}]
    set strip_top [expr {$p_contact_y + $half_cut + $li_end}]
    draw::rect li [expr {$q_x - $half_cut}] $strip_bottom [expr {$q_x + $half_cut}] $strip_top
    draw::rect li [expr {$qb_x - $half_cut}] $strip_bottom [expr {$qb_x + $half_cut}] $strip_top
    draw::rect li [expr {$q_x - $half_cut}] [expr {$track_q - $half_cut}] \
        [expr {$gate_q_x + $half_cut}] [expr {$track_q + $half_cut}]

    # Draw the read port, and run the QB track on to its gate
    draw::place $port $port_x 0
    set port_gate_x [expr {$port_x + [read_port::gate_x $sizes]}]
    draw::rect li [expr {$gate_qb_x - $half_cut}] [expr {$track_qb - $half_cut}] \
        [expr {$port_gate_x + $half_cut}] [expr {$track_qb + $half_cut}]

    # Tie the latch sources to the rails; their li turns the contact ends sideways
    foreach {contact_y rail_y} [list $n_contact_y $vss_y $p_contact_y $vdd_y] {
        draw::rect li [expr {$mid_x - $half_cut - $li_end}] [expr {$contact_y - $half_cut}] \
            [expr {$mid_x + $half_cut + $li_end}] [expr {$contact_y + $half_cut}]
        draw::rect li [expr {$mid_x - $half_cut}] [expr {min($contact_y, $rail_y) - $half_cut}] \
            [expr {$mid_x + $half_cut}] [expr {max($contact_y, $rail_y) + $half_cut}]
        draw::li_to_met2 $mid_x $rail_y
    }

    # Take the WWL bus up to its met2 rail under the Q contact, or across in li to the VSS tie
    draw::rect poly [expr {$q_x - $half_cut - $pad_poly}] [expr {$wwl_y - $half_cut - $pad_end}] \
        [expr {$q_x + $half_cut + $pad_poly}] $bus_top
    draw::cut polycont $q_x $wwl_y
    draw::rect li [expr {$q_x - $half_cut}] [expr {$wwl_y - $half_cut - $li_end}] \
        [expr {$q_x + $half_cut}] [expr {$wwl_y + $half_cut + $li_end}]
    if {$wordline eq "rail"} {
        draw::li_to_met2 $q_x $wwl_y
    } else {
        draw::rect li [expr {$q_x - $half_cut}] [expr {$wwl_y - $half_cut}] \
            [expr {$mid_x + $half_cut}] [expr {$wwl_y + $half_cut}]
    }

    # Run the write bitlines in met1
    set width [expr {$port_x + [read_port::width $sizes]}]
    set line [expr {$half_cut + [rules::get m1_mcon]}]
    foreach x [list $wbl_x $wbln_x] {
        draw::rect li [expr {$x - $half_cut}] [expr {$n_contact_y - $half_cut - $li_end}] \
            [expr {$x + $half_cut}] [expr {$n_contact_y + $half_cut + $li_end}]
        draw::li_to_met1 $x $n_contact_y
        draw::rect metal1 [expr {$x - $line}] 0 [expr {$x + $line}] $height
    }

    # Run the met2 rails across the cell
    foreach y [list $vss_y $wwl_y $rwl_y $vdd_y] {
        draw::rect metal2 0 [expr {$y - $rail / 2.0}] $width [expr {$y + $rail / 2.0}]
    }

    # Cover the pMOS row with nwell up to the shared rail
    draw::rect nwell 0 $nwell_bottom $width $height

    return [dict create width $width wbl_x $wbl_x wbln_x $wbln_x q_x $q_x qb_x $qb_x \
        rbl_x [expr {$port_x + [read_port::rbl_x $sizes]}]]
}
