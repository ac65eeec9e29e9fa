# Write bitline precharge of the full-swing peer

namespace eval wbl_precharge {
    variable names {wpre_w wpre_l}
}

# Frame of the row, drawn upright and turned over by the tiler, so that its VDDWB rail meets
# that of the write driver. The row holds pMOS only.
proc wbl_precharge::frame {sizes} {
    dict with sizes {}
    return [strip::frame 0.42 $wpre_w 2 0]
}

# Draw NAME one column wide: a low-Vt pMOS from VDDWB to each bitline. The row also carries
# DB, D, EN, DRN, CLE and CLEB from the peer logic down to the write driver.
proc wbl_precharge::draw {name sizes width} {
    set frame [wbl_precharge::frame $sizes]
    dict with frame {}
    lassign $low_tracks db_y wpreb_y

    draw::open_cell $name
    strip::rails $frame 0 $width [list $wpreb_y]
    set length [dict get $sizes wpre_l]
    set terminals [concat \
        [strip::devices $frame 0.26 {{- WBL} {- WPREB} {- VDDWB}} plvt 0.15 $length] \
        [strip::devices $frame 2.66 {{- VDDWB} {- WPREB} {- WBLN}} plvt 0.15 $length]]

    # Join both sources in li to one rail contact between them. DB passes over the left one in
    # met1, and a contact over the right one would crowd the write driver's VDDWB via below.
    set half_cut [expr {[rules::get cut] / 2.0}]
    draw::rect li [expr {1.06 - $half_cut}] [expr {$p_y - $half_cut}] [expr {2.66 + $half_cut}] [expr {$p_y + $half_cut}]
    strip::to_rail 1.86 $p_y $vdd_y

    # Gates down across the empty nMOS band to the WPREB track
    foreach at {0.66 3.06} {
        lassign [strip::terminal $terminals WPREB p $at] x y
        strip::riser $x $y $wpreb_y
    }

    # Bitlines from their contacts to the write driver
    set from [expr {$p_y - [rules::get cut] / 2.0 - [rules::get m1_mcon_end]}]
    foreach x {0.26 3.46} {
        draw::cut mcon $x $p_y
        strip::line1 $x $from $height
    }

    # DB steps from the peer logic's line at 0.26 to the write driver's at 1.06, clear of WBL
    strip::line1 0.26 0 $db_y
    strip::via_pad 0.26 $db_y
    strip::track $db_y 0.26 1.06
    strip::via_pad 1.06 $db_y
    strip::line1 1.06 $db_y $height

    # met3 lines that pass through
    foreach net {D CLE CLEB EN DRN} {
        strip::line3 [peer_logic::line $net] 0 $height
    }
    return $frame
}
