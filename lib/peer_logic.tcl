# Column logic of the full-swing peer: data select, DB and the driver enable. Every pMOS is low-Vt
# and 0.35 um long, as in the NOR gates of the column logic: with standard pMOS the peer wrote the
# wrong data at ss_m40 and sf_m40 with 0.9 V (peer page, Logic at low supply)

namespace eval peer_logic {
    variable names {logic_nw logic_pw}

    # met3 lines of a column. D, EN and DRN take the lines on which the write driver reads
    # WD, WE and WEB in the low-swing array.
    variable lines {D 0 WD 0 CLE 1 RD 2 CLEB 3 EN 4 DRN 5}
}

# x of the met3 line of NET in a column
proc peer_logic::line {net} {
    variable lines
    return [strip::met3_x [dict get $lines $net]]
}

# Frames of the two rows: R1 beside the precharge row, R2 turned over at the top
proc peer_logic::frames {sizes} {
    dict with sizes {}
    return [dict create \
        r1 [strip::frame $logic_nw $logic_pw 1 2] \
        r2 [strip::frame $logic_nw $logic_pw 3 3]]
}

# Row R1: the DB and RDB inverters sharing their supplies, and the CLEB inverter
proc peer_logic::draw_r1 {name frame width} {
    dict with frame {}
    set low [lindex $low_tracks 0]
    lassign $high_tracks cleb_y cle_y

    draw::open_cell $name
    strip::rails $frame 0 $width
    set terminals [concat \
        [strip::devices $frame 0.26 {{DB DB} {D D} {VSS VDD} {RD RD} {RDB RDB}} plvt 0.15 0.35] \
        [strip::devices $frame 2.38 {{VSS VDD} {CLE CLE high} {CLEB CLEB}} plvt 0.15 0.35]]
    foreach x {1.06 2.38} {
        strip::to_rail $x $n_y $vss_y
        strip::to_rail $x $p_y $vdd_y
    }

    # DB runs down in met1 to the row's edge
    strip::join 0.26 $n_y $p_y
    draw::cut mcon 0.26 $n_y
    strip::line1 0.26 0 [expr {$n_y + [rules::get cut] / 2.0 + [rules::get m1_mcon_end]}]

    # D and RD from their met3 lines, on one track
    foreach net {D RD} {
        lassign [strip::terminal $terminals $net n] x y
        strip::riser $x $y $low
        strip::track $low [peer_logic::line $net] $x
        strip::via2 [peer_logic::line $net] $low
    }

    # RDB goes up to the select gates of R2 in li
    strip::join 1.86 $n_y $height

    # CLE from its met3 line, CLEB out to its own
    lassign [strip::terminal $terminals CLE p] x y
    strip::riser $x $y $cle_y
    strip::track $cle_y [peer_logic::line CLE] $x
    strip::via2 [peer_logic::line CLE] $cle_y
    strip::join 3.18 $n_y $p_y
    strip::riser 3.18 $p_y $cleb_y
    strip::track $cleb_y [peer_logic::line CLEB] 3.18
    strip::via2 [peer_logic::line CLEB] $cleb_y

    # met3 lines: D down from R2, RD up from the read circuit
    strip::line3 [peer_logic::line RD] 0 $low
    foreach net {D CLE CLEB EN DRN} {
        strip::line3 [peer_logic::line $net] 0 $height
    }
}

# Row R2, drawn upright: the transmission gates that select D, and the EN inverter
proc peer_logic::draw_r2 {name frame width} {
    dict with frame {}
    lassign $low_tracks drn_y wd_y select_low
    lassign $high_tracks d_y cle_high select_high

    draw::open_cell $name
    strip::rails $frame 0 $width [list $drn_y]
    set terminals [concat \
        [strip::devices $frame 0.26 {{WD WD} {CLE CLEB} {D D} {CLEB CLE} {RDB RDB}} plvt 0.15 0.35] \
        [strip::devices $frame 2.38 {{VSS VDD} {DRN DRN} {EN EN}} plvt 0.15 0.35]]
    strip::to_rail 2.38 $n_y $vss_y
    strip::to_rail 2.38 $p_y $vdd_y

    # WD from its met3 line at the top of the array
    strip::join 0.26 $n_y $p_y
    strip::riser 0.26 $n_y $wd_y
    strip::track $wd_y 0.26 [peer_logic::line WD]
    strip::via2 [peer_logic::line WD] $wd_y
    strip::line3 [peer_logic::line WD] 0 $wd_y

    # D out on the line that R1 and the write driver read
    strip::join 1.06 $n_y $p_y
    strip::riser 1.06 $p_y $d_y
    strip::track $d_y [peer_logic::line D] 1.06
    strip::via2 [peer_logic::line D] $d_y
    strip::line3 [peer_logic::line D] $d_y $height

    # RDB arrives in li from R1
    strip::join 1.86 $n_y $height

    # CLE to the nMOS of the WD gate and the pMOS of the RDB gate, CLEB to the other two
    foreach {net side track} [list CLE n $select_low CLE p $cle_high CLEB n $select_low CLEB p $select_high] {
        lassign [strip::terminal $terminals $net $side] x y
        strip::riser $x $y $track
        strip::track $track $x [peer_logic::line $net]
        strip::via2 [peer_logic::line $net] $track
    }
    strip::line3 [peer_logic::line CLE] 0 $height
    strip::line3 [peer_logic::line CLEB] $select_low $height

    # DRN from its crossing track, and down its met3 line to the write driver's pMOS enables
    lassign [strip::terminal $terminals DRN n] x y
    strip::riser $x $y $drn_y
    strip::via2 [peer_logic::line DRN] $drn_y
    strip::line3 [peer_logic::line DRN] $drn_y $height

    # EN out to the write driver's nMOS enables
    strip::join 3.18 $n_y $p_y
    strip::riser 3.18 $p_y $select_high
    strip::track $select_high [peer_logic::line EN] 3.18
    strip::via2 [peer_logic::line EN] $select_high
    strip::line3 [peer_logic::line EN] $select_high $height
}

# Draw NAME one column wide from the two rows
proc peer_logic::draw {name sizes width} {
    set frames [peer_logic::frames $sizes]
    peer_logic::draw_r1 ${name}_r1 [dict get $frames r1] $width
    peer_logic::draw_r2 ${name}_r2 [dict get $frames r2] $width
    set h1 [dict get $frames r1 height]
    set h2 [dict get $frames r2 height]

    draw::open_cell $name
    draw::place ${name}_r1 0 0
    draw::place_turned ${name}_r2 0 $h1 v $width $h2
    return $frames
}
