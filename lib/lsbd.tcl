# Low-swing bitline driver

namespace eval lsbd {
    variable names {lsbd_up_w lsbd_up_l lsbd_down_w}
}

# Frames of the pull-down row and of the pull-up row above it, which is turned over. Both
# rows hold nMOS only, and their upper rail is VDDWB.
proc lsbd::frames {sizes} {
    dict with sizes {}
    return [dict create \
        down [strip::frame $lsbd_down_w 0.42 2 1] \
        up [strip::frame $lsbd_up_w 0.42 2 0]]
}

# Bitline lines through a row, with a contact on each diffusion terminal
proc lsbd::bitlines {frame wbl_from wbln_from} {
    dict with frame {}
    strip::line1 0.26 $wbl_from $height
    strip::line1 3.46 $wbln_from $height
    foreach x {0.26 3.46} {
        draw::cut mcon $x $n_y
    }
}

# Pull-down row: WBL through RD and LE, WBLN through RDB and LE
proc lsbd::draw_down {name frame width} {
    dict with frame {}
    lassign $low_tracks rd_y le_y
    set rdb_y [lindex $high_tracks 0]

    draw::open_cell $name
    strip::rails $frame 0 $width
    set terminals [strip::devices $frame 0.26 {
        {WBL -} {RD -} {~ -} {LE -} {VSS -} {LE -} {~ -} {RDB -} {WBLN -}
    }]
    strip::to_rail 1.86 $n_y $vss_y

    # RD from its met3 line
    lassign [strip::terminal $terminals RD n] x y
    strip::riser $x $y $rd_y
    strip::track $rd_y $x [column_logic::line RD]
    strip::via2 [column_logic::line RD] $rd_y

    # LE to both enable gates
    foreach at {1.46 2.26} {
        lassign [strip::terminal $terminals LE n $at] x y
        strip::riser $x $y $le_y
    }
    strip::track $le_y 1.46 2.26
    strip::via2 [column_logic::line LE] $le_y
    strip::line3 [column_logic::line LE] $le_y $height

    # RDB rises over the empty pMOS band to its track
    lassign [strip::terminal $terminals RDB n] x y
    strip::riser $x $y $rdb_y
    strip::track $rdb_y [column_logic::line RDB] $x
    strip::via2 [column_logic::line RDB] $rdb_y
    strip::line3 [column_logic::line RDB] $rdb_y $height

    # WBLN steps over from the array's line at 2.28 on the VSS rail, clear of the RBL end below
    set low 0.05
    set high 0.28
    lsbd::bitlines $frame 0 $low
    strip::line1 2.28 0 $high
    set half [expr {[rules::get cut] / 2.0 + [rules::get m1_mcon]}]
    draw::rect metal1 [expr {2.28 - $half}] $low [expr {3.46 + $half}] $high
}

# Pull-up row, drawn upright: WBL through RDB and LE from VDDWB, WBLN through RD and LE
proc lsbd::draw_up {name frame width length} {
    dict with frame {}
    lassign $low_tracks shared_y rd_y

    draw::open_cell $name
    strip::rails $frame 0 $width
    set terminals [strip::devices $frame 0.26 {
        {WBL -} {RDB -} {~ -} {LE -} {VDDWB -} {LE -} {~ -} {RD -} {WBLN -}
    } lvt $length]
    strip::to_rail 1.86 $n_y $vdd_y

    # RDB and LE share the track beside VSS
    lassign [strip::terminal $terminals RDB n] x y
    strip::riser $x $y $shared_y
    strip::track $shared_y $x [column_logic::line RDB]
    strip::via2 [column_logic::line RDB] $shared_y
    foreach at {1.46 2.26} {
        lassign [strip::terminal $terminals LE n $at] x y
        strip::riser $x $y $shared_y
    }
    strip::track $shared_y 1.46 2.26
    strip::via2 [column_logic::line LE] $shared_y

    # RD from its met3 line
    lassign [strip::terminal $terminals RD n] x y
    strip::riser $x $y $rd_y
    strip::track $rd_y [column_logic::line RD] $x
    strip::via2 [column_logic::line RD] $rd_y

    # Lines that pass through
    lsbd::bitlines $frame 0 0
    foreach net {RDB LE} {
        strip::line3 [column_logic::line $net] 0 $height
    }

    # Join this VDDWB rail to the one above the write driver
    strip::line1 2.66 0 $vdd_y
    strip::via_pad 2.66 $vdd_y
}

# Draw NAME one column wide from its two rows
proc lsbd::draw {name sizes width} {
    set frames [lsbd::frames $sizes]
    lsbd::draw_down ${name}_down [dict get $frames down] $width
    lsbd::draw_up ${name}_up [dict get $frames up] $width [dict get $sizes lsbd_up_l]
    set down [dict get $frames down height]
    set up [dict get $frames up height]

    draw::open_cell $name
    draw::place ${name}_down 0 0
    draw::place_turned ${name}_up 0 $down v $width $up
    return $frames
}
