# Write bitline equalizer

namespace eval equalizer {
    variable names {eq_nw eq_pw}
}

# Frame of the row, drawn upright and turned over by the tiler, so that VSS faces the column
# logic. Its upper rail is VDDWB, shared with the write driver.
proc equalizer::frame {sizes} {
    dict with sizes {}
    return [strip::frame $eq_nw $eq_pw 3 2]
}

# Draw NAME one column wide. The row also carries WDB and RDB from the column logic down to
# the write driver and the LSBD.
proc equalizer::draw {name sizes width} {
    set frame [equalizer::frame $sizes]
    dict with frame {}
    lassign $low_tracks rdb_y wdb_y eq_y
    lassign $high_tracks eqb_y wbl_y

    draw::open_cell $name
    strip::rails $frame 0 $width
    set terminals [strip::devices $frame 2.66 {{WBL WBL} {EQ EQB} {WBLN WBLN}}]

    # WBL reaches the gate from its line at 0.26
    strip::join 2.66 $n_y $p_y
    strip::riser 2.66 $p_y $wbl_y
    strip::track $wbl_y 0.26 2.66
    strip::via_pad 0.26 $wbl_y
    strip::line1 0.26 $wbl_y $height
    strip::line1 3.46 [expr {$n_y - [rules::get cut] / 2.0 - [rules::get m1_mcon_end]}] $height
    draw::cut mcon 3.46 $n_y
    draw::cut mcon 3.46 $p_y

    # EQ arrives in a narrow met1 line at 1.46, EQB in a wide one at 1.86
    lassign [strip::terminal $terminals EQ n] x y
    strip::riser $x $y $eq_y
    strip::track $eq_y 1.46 $x
    strip::via_pad 1.46 $eq_y
    set half [expr {[rules::get m1_width] / 2.0}]
    draw::rect metal1 [expr {1.46 - $half}] 0 [expr {1.46 + $half}] $eq_y
    lassign [strip::terminal $terminals EQB p] x y
    strip::riser $x $y $eqb_y
    strip::track $eqb_y 1.86 $x
    strip::via_pad 1.86 $eqb_y
    strip::line1 1.86 0 $eqb_y

    # WDB steps from the column logic's line at 0.26 to 1.06, clear of WBL
    strip::line1 0.26 0 $wdb_y
    strip::via_pad 0.26 $wdb_y
    strip::track $wdb_y 0.26 1.06
    strip::via_pad 1.06 $wdb_y
    strip::line1 1.06 $wdb_y $height

    # RDB goes from met1 at 3.18 to its met3 line
    strip::line1 3.18 0 $rdb_y
    strip::via_pad 3.18 $rdb_y
    set line [column_logic::line RDB]
    strip::track $rdb_y $line 3.18
    strip::via2 $line $rdb_y
    strip::line3 $line $rdb_y $height

    # met3 lines that pass through
    foreach net {WD LE WE WEB} {
        strip::line3 [column_logic::line $net] 0 $height
    }
    return $frame
}
