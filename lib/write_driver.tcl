# Write driver: two tristate inverters onto WBL and WBLN

namespace eval write_driver {
    variable names {driver_nw driver_pw driver_pl}
}

# Frame of the row; its upper rail is VDDWB
proc write_driver::frame {sizes} {
    dict with sizes {}
    return [strip::frame $driver_nw $driver_pw 2 2]
}

# Draw NAME one column wide
proc write_driver::draw {name sizes width} {
    set frame [write_driver::frame $sizes]
    dict with frame {}
    lassign $low_tracks we_y wdb_y
    lassign $high_tracks web_y wd_y

    draw::open_cell $name
    strip::rails $frame 0 $width
    set terminals [strip::devices $frame 0.26 {
        {WBL WBL} {WDB WDB} {~ ~} {WE WEB} {VSS VDDWB} {WE WEB} {~ ~} {WD WD high} {WBLN WBLN}
    } lvt 0.15 [dict get $sizes driver_pl]]
    strip::to_rail 1.86 $n_y $vss_y
    strip::to_rail 1.86 $p_y $vdd_y

    # WDB comes down in met1 from the equalizer row
    lassign [strip::terminal $terminals WDB n] x y
    strip::riser $x $y $wdb_y
    strip::track $wdb_y $x 1.06
    strip::via_pad 1.06 $wdb_y
    strip::line1 1.06 $wdb_y $height

    # Enables to the stacked gates beside each supply
    foreach at {1.46 2.26} {
        lassign [strip::terminal $terminals WE n $at] x y
        strip::riser $x $y $we_y
        lassign [strip::terminal $terminals WEB p $at] x y
        strip::riser $x $y $web_y
    }
    foreach net {WE WEB} y [list $we_y $web_y] {
        set line [column_logic::line $net]
        strip::track $y 1.46 $line
        strip::via2 $line $y
        strip::line3 $line $y $height
    }

    # WD from its met3 line
    lassign [strip::terminal $terminals WD p] x y
    strip::riser $x $y $wd_y
    set line [column_logic::line WD]
    strip::track $wd_y $line $x
    strip::via2 $line $wd_y
    strip::line3 $line $wd_y $height

    # Bitlines and the lines that pass through
    foreach x {0.26 3.46} {
        strip::line1 $x 0 $height
        draw::cut mcon $x $n_y
        draw::cut mcon $x $p_y
    }
    foreach net {RDB LE} {
        strip::line3 [column_logic::line $net] 0 $height
    }

    # Join this VDDWB rail to the one of the LSBD
    strip::line1 2.66 0 $vdd_y
    strip::via_pad 2.66 $vdd_y
    return $frame
}
