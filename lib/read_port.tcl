# Read port: RBL, read access, read data, VSS

namespace eval read_port {}

# Place the read stack from the left edge; x positions in um
proc read_port::columns {sizes} {
    dict with sizes {}
    if {$rd_w != $ra_w} {
        error "the read stack shares one diffusion, so rd_w ($rd_w) must equal ra_w ($ra_w)"
    }
    set half_cut [expr {[rules::get cut] / 2.0}]
    set to_gate [rules::get cut_gate]
    set left [expr {[rules::get diff_space] / 2.0}]
    set rbl_x [expr {$left + [rules::get diff_cut] + $half_cut}]
    set access_left [expr {$rbl_x + $half_cut + $to_gate}]
    set data_left [expr {$access_left + $ra_l + max([rules::get poly_space], [rules::get diff_overhang])}]
    set vss_x [expr {$data_left + $rd_l + $to_gate + $half_cut}]
    set right [expr {$vss_x + $half_cut + [rules::get diff_cut]}]
    return [dict create left $left rbl_x $rbl_x access_left $access_left data_left $data_left \
        vss_x $vss_x right $right width [expr {$right + [rules::get diff_space] / 2.0}]]
}

proc read_port::width {sizes} {
    return [dict get [read_port::columns $sizes] width]
}

proc read_port::rbl_x {sizes} {
    return [dict get [read_port::columns $sizes] rbl_x]
}

# Centre of the read data gate, where QB lands
proc read_port::gate_x {sizes} {
    set columns [read_port::columns $sizes]
    return [expr {[dict get $columns data_left] + [dict get $sizes rd_l] / 2.0}]
}

# Draw the read stack NAME in the row frame of the bitcell. WORDLINE rail lands the RWL
# gate on its met2 rail, and vss ties it to the source for a dummy cell.
proc read_port::draw {name sizes {wordline rail}} {
    if {$wordline ni {rail vss}} {
        error "the read access gate goes to its rail or to vss, not $wordline"
    }
    dict with sizes {}
    set frame [bitcell::frame $sizes]
    dict with frame {}
    set columns [read_port::columns $sizes]
    dict with columns {}
    set half_cut [expr {[rules::get cut] / 2.0}]
    set li_end [rules::get li_cut_end]
    set endcap [rules::get poly_endcap]
    set pad_poly [rules::get poly_cut]
    set pad_end [rules::get poly_cut_end]
    set access_x [expr {$access_left + $ra_l / 2.0}]
    set data_x [expr {$data_left + $rd_l / 2.0}]
    set bottom [expr {$n_top - $ra_w}]

    draw::open_cell $name

    # Draw the diffusion and both lvt gates
    draw::rect ndiff $left $bottom $right $n_top
    draw::cut ndiffc $rbl_x $n_contact_y
    draw::cut ndiffc $vss_x $n_contact_y
    draw::rect nmoslvt $access_left $bottom [expr {$access_left + $ra_l}] $n_top
    draw::rect nmoslvt $data_left $bottom [expr {$data_left + $rd_l}] $n_top

    # Bring RWL in from below through a contact beside the access gate
    set rwl_pad_bottom [expr {$rwl_gate_y - $half_cut - $pad_poly}]
    draw::rect poly $access_left $rwl_pad_bottom [expr {$access_left + $ra_l}] [expr {$n_top + $endcap}]
    draw::rect poly [expr {$access_x - $half_cut - $pad_end}] $rwl_pad_bottom \
        [expr {$access_x + $half_cut + $pad_end}] [expr {$rwl_gate_y + $half_cut + $pad_poly}]
    draw::cut polycont $access_x $rwl_gate_y
    draw::rect li [expr {$access_x - $half_cut}] [expr {$rwl_gate_y - $half_cut - $li_end}] \
        [expr {$access_x + $half_cut}] [expr {$rwl_gate_y + $half_cut + $li_end}]

    # Land RWL between the RBL line and the VSS strip, or run it on into that strip
    set m1_half [expr {[rules::get via1] / 2.0 + [rules::get m1_via1_end] + 0.005}]
    set lowest [expr {$rbl_x + $half_cut + [rules::get m1_mcon] + [rules::get m1_space] + $m1_half}]
    set highest [expr {$vss_x - $half_cut - [rules::get li_space] - $half_cut}]
    if {$lowest > $highest} {
        error "no room for the RWL via between RBL and VSS"
    }
    set via_x [rules::snap [expr {($lowest + $highest) / 2.0}]]
    set end_x [expr {$wordline eq "rail" ? $via_x : $vss_x}]
    draw::rect li [expr {$access_x - $half_cut}] [expr {$rwl_y - $half_cut}] \
        [expr {$end_x + $half_cut}] [expr {$rwl_y + $half_cut}]
    draw::rect li [expr {$access_x - $half_cut}] [expr {$rwl_gate_y - $half_cut}] \
        [expr {$access_x + $half_cut}] [expr {$rwl_y + $half_cut}]
    if {$wordline eq "rail"} {
        draw::li_to_met2 $via_x $rwl_y
    }

    # Take the data gate up to its QB contact
    draw::rect poly $data_left [expr {$bottom - $endcap}] [expr {$data_left + $rd_l}] [expr {$track_qb + $half_cut + $pad_end}]
    draw::rect poly [expr {$data_x - $half_cut - $pad_poly}] [expr {$track_qb - $half_cut - $pad_end}] \
        [expr {$data_x + $half_cut + $pad_poly}] [expr {$track_qb + $half_cut + $pad_end}]
    draw::cut polycont $data_x $track_qb
    draw::rect li [expr {$data_x - $half_cut}] [expr {$track_qb - $half_cut - $li_end}] \
        [expr {$data_x + $half_cut}] [expr {$track_qb + $half_cut + $li_end}]

    # Run RBL up in met1
    set line [expr {$half_cut + [rules::get m1_mcon]}]
    draw::rect li [expr {$rbl_x - $half_cut}] [expr {$n_contact_y - $half_cut - $li_end}] \
        [expr {$rbl_x + $half_cut}] [expr {$n_contact_y + $half_cut + $li_end}]
    draw::li_to_met1 $rbl_x $n_contact_y
    draw::rect metal1 [expr {$rbl_x - $line}] 0 [expr {$rbl_x + $line}] $height

    # Tie the source to the VSS rail
    draw::rect li [expr {$vss_x - $half_cut}] [expr {$vss_y - $half_cut}] \
        [expr {$vss_x + $half_cut}] [expr {$n_contact_y + $half_cut + $li_end}]
    draw::li_to_met2 $vss_x $vss_y
}
