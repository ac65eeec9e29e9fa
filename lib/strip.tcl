# Periphery rows: a CMOS strip between a VSS rail and a VDD rail

namespace eval strip {
    # Distance from a diffusion contact to the next gate, and from track to track
    variable slot 0.4
    variable pitch 0.42

    # Rails tall enough for via2 to a supply strap
    variable rail 0.37
}

# Row frame for nMOS width WN, pMOS width WP, LOWER tracks beside VSS and UPPER beside VDD
proc strip::frame {wn wp lower upper} {
    variable pitch
    variable rail
    set half_cut [expr {[rules::get cut] / 2.0}]
    # Leave room beside each rail for the taller met2 pad of a via2
    set first [expr {$rail + [rules::get m2_space] + 0.14}]

    set low_tracks {}
    for {set index 0} {$index < $lower} {incr index} {
        lappend low_tracks [expr {$first + $index * $pitch}]
    }
    set n_bottom [expr {$lower ? [lindex $low_tracks end] + 0.3 : $first}]
    set n_top [expr {$n_bottom + $wn}]

    # Gate contacts sit in the gap at two levels, so an nMOS gate and a pMOS gate
    # can share one slot with the poly cut between them
    set low_y [expr {$n_top + [rules::get polycut_diff] + $half_cut}]
    set high_y [expr {$low_y + 2 * $half_cut + 2 * [rules::get poly_cut_end] + [rules::get poly_space]}]
    set p_bottom [expr {$high_y + $half_cut + [rules::get polycut_pdiff]}]
    set p_top [expr {$p_bottom + $wp}]
    set top_track [expr {$upper ? $p_top + 0.3 + ($upper - 1) * $pitch : $p_top + [rules::get poly_endcap]}]
    set height [rules::snap [expr {$top_track + $first}]]

    set high_tracks {}
    for {set index 0} {$index < $upper} {incr index} {
        lappend high_tracks [expr {$height - $first - $index * $pitch}]
    }
    return [dict create rail $rail vss_y [expr {$rail / 2.0}] vdd_y [expr {$height - $rail / 2.0}] \
        low_tracks $low_tracks high_tracks $high_tracks n_bottom $n_bottom n_top $n_top \
        n_y [expr {($n_bottom + $n_top) / 2.0}] low_y $low_y high_y $high_y \
        p_bottom $p_bottom p_top $p_top p_y [expr {($p_bottom + $p_top) / 2.0}] \
        nwell_bottom [expr {$p_bottom - [rules::get nwell_pdiff]}] height $height]
}

# Draw the rails, the nwell and any tracks that cross the whole row, from x1 to x2
proc strip::rails {frame x1 x2 {crossing {}}} {
    dict with frame {}
    draw::rect metal2 $x1 0 $x2 $rail
    draw::rect metal2 $x1 [expr {$height - $rail}] $x2 $height
    draw::rect nwell $x1 $nwell_bottom $x2 $height
    foreach y $crossing {
        strip::track $y $x1 $x2 0
    }
}

# Draw one strip from slot x0. SLOTS alternate contacts {n p} and gates {n p},
# where - is no device and ~ a node with no contact. KIND lvt draws low-Vt devices, and
# plvt low-Vt pMOS beside standard nMOS. The gates are N_LENGTH and P_LENGTH long.
# Return the terminals.
proc strip::devices {frame x0 slots {kind standard} {n_length 0.15} {p_length 0.15}} {
    variable slot
    dict with frame {}
    set half_cut [expr {[rules::get cut] / 2.0}]
    set end [expr {$half_cut + [rules::get diff_cut]}]
    set endcap [rules::get poly_endcap]
    if {$kind ni {standard lvt plvt}} {
        error "unknown device kind $kind"
    }
    set nmos [expr {$kind eq "lvt" ? "nmoslvt" : "nmos"}]
    set pmos [expr {$kind in {lvt plvt} ? "pmoslvt" : "pmos"}]
    set terminals {}

    # Paint each diffusion from its first to its last contact
    foreach side {n p} index {0 1} bottom [list $n_bottom $p_bottom] top [list $n_top $p_top] {
        set used {}
        for {set k 0} {$k < [llength $slots]} {incr k 2} {
            if {[lindex $slots $k $index] ne "-"} {
                lappend used $k
            }
        }
        if {![llength $used]} {
            continue
        }
        set left [expr {$x0 + [lindex $used 0] * $slot - $end}]
        set right [expr {$x0 + [lindex $used end] * $slot + $end}]
        draw::rect [expr {$side eq "n" ? "ndiff" : "pdiff"}] $left $bottom $right $top
    }

    for {set k 0} {$k < [llength $slots]} {incr k} {
        set x [expr {$x0 + $k * $slot}]
        lassign [lindex $slots $k] n_net p_net
        if {$k % 2 == 0} {
            # Contact each named node, with li ends along the slot
            foreach net [list $n_net $p_net] type {ndiffc pdiffc} y [list $n_y $p_y] side {n p} {
                if {$net in {- ~}} {
                    continue
                }
                draw::cut $type $x $y
                strip::contact_li $x $y
                lappend terminals [list $net $x $y $side]
            }
            continue
        }

        # Gate poly, cut in the gap where the two devices take different nets
        set n_left [expr {$x - $n_length / 2.0}]
        set n_right [expr {$x + $n_length / 2.0}]
        set p_left [expr {$x - $p_length / 2.0}]
        set p_right [expr {$x + $p_length / 2.0}]
        set shared [expr {$n_net eq $p_net && $n_net ne "-"}]
        if {$shared} {
            draw::rect poly $n_left [expr {$n_bottom - $endcap}] $n_right $low_y
            draw::rect poly [expr {min($n_left, $p_left)}] $low_y [expr {max($n_right, $p_right)}] $high_y
            draw::rect poly $p_left $high_y $p_right [expr {$p_top + $endcap}]
            draw::rect $nmos $n_left $n_bottom $n_right $n_top
            draw::rect $pmos $p_left $p_bottom $p_right $p_top
            set level [expr {[lindex $slots $k 2] eq "high" ? $high_y : $low_y}]
            strip::gate_contact $x $level
            lappend terminals [list $n_net $x $level [expr {$level == $high_y ? "p" : "n"}]]
            continue
        }
        if {$n_net ne "-"} {
            draw::rect poly $n_left [expr {$n_bottom - $endcap}] $n_right $low_y
            draw::rect $nmos $n_left $n_bottom $n_right $n_top
            strip::gate_contact $x $low_y
            lappend terminals [list $n_net $x $low_y n]
        }
        if {$p_net ne "-"} {
            draw::rect poly $p_left $high_y $p_right [expr {$p_top + $endcap}]
            draw::rect $pmos $p_left $p_bottom $p_right $p_top
            strip::gate_contact $x $high_y
            lappend terminals [list $p_net $x $high_y p]
        }
    }
    return $terminals
}

# Poly pad, cut and li pad of a gate contact centred on (x, y)
proc strip::gate_contact {x y} {
    set half_cut [expr {[rules::get cut] / 2.0}]
    set side [expr {$half_cut + [rules::get poly_cut]}]
    set end [expr {$half_cut + [rules::get poly_cut_end]}]
    draw::rect poly [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]
    draw::cut polycont $x $y
    strip::contact_li $x $y
}

# li pad over a contact at (x, y), with its ends along y
proc strip::contact_li {x y} {
    set half_cut [expr {[rules::get cut] / 2.0}]
    set end [expr {$half_cut + [rules::get li_cut_end]}]
    draw::rect li [expr {$x - $half_cut}] [expr {$y - $end}] [expr {$x + $half_cut}] [expr {$y + $end}]
}

# Find the terminal of NET on SIDE (n or p) nearest to x
proc strip::terminal {terminals net side {x {}}} {
    set best {}
    foreach terminal $terminals {
        lassign $terminal name at y where
        if {$name ne $net || $where ne $side} {
            continue
        }
        if {$best eq "" || ($x ne "" && abs($at - $x) < abs([lindex $best 0] - $x))} {
            set best [list $at $y]
        }
    }
    if {$best eq ""} {
        error "no $side terminal of $net"
    }
    return $best
}

# Run li from a terminal to a track and stack mcon and via1 there
proc strip::riser {x from to} {
    strip::join $x $from $to
    strip::stack $x $to
}

# Stack mcon, met1 and via1 on li at (x, y); the met1 ends lie along y
proc strip::stack {x y} {
    draw::li_to_met1 $x $y
    strip::via_pad $x $y
}

# Via1 with its met1 pad at (x, y); the met1 ends lie along y
proc strip::via_pad {x y} {
    set via [expr {[rules::get via1] / 2.0}]
    set end [expr {$via + [rules::get m1_via1_end]}]
    draw::rect metal1 [expr {$x - $via}] [expr {$y - $end}] [expr {$x + $via}] [expr {$y + $end}]
    draw::rect via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
}

# Draw a met2 track at y from x1 to x2, past the vias at its ends unless OPEN is 0
proc strip::track {y x1 x2 {open 1}} {
    set half [expr {[rules::get via1] / 2.0}]
    set past [expr {$open ? $half + [rules::get m1_via1_end] : 0}]
    draw::rect metal2 [expr {min($x1, $x2) - $past}] [expr {$y - $half}] [expr {max($x1, $x2) + $past}] [expr {$y + $half}]
}

# Tie a supply contact at (x, y) to its rail with li and a via stack
proc strip::to_rail {x y rail_y} {
    variable rail
    strip::join $x $y $rail_y
    draw::li_to_met2 $x $rail_y

    # Run the met1 pad to both edges of the rail, so that it meets the pad of the row beyond
    set half [expr {[rules::get via1] / 2.0 + [rules::get m1_via1_end] + 0.005}]
    draw::rect metal1 [expr {$x - $half}] [expr {$rail_y - $rail / 2.0}] [expr {$x + $half}] [expr {$rail_y + $rail / 2.0}]
}

# Join two contacts of one slot through the gap
proc strip::join {x y1 y2} {
    set half_cut [expr {[rules::get cut] / 2.0}]
    draw::rect li [expr {$x - $half_cut}] [expr {min($y1, $y2) - $half_cut}] \
        [expr {$x + $half_cut}] [expr {max($y1, $y2) + $half_cut}]
}

# Drop via2 from a met3 line onto a met2 track at (x, y); the met2 ends lie along x
proc strip::via2 {x y} {
    set half [expr {0.28 / 2.0}]
    set end [expr {$half + 0.045}]
    draw::rect metal2 [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]
    draw::rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw::rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# x of the met3 line numbered INDEX from a column's left edge
proc strip::met3_x {index} {
    return [expr {0.32 + 0.64 * $index}]
}

# Draw a met3 line centred on x from y1 to y2
proc strip::line3 {x y1 y2} {
    draw::rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2)}] [expr {$x + 0.17}] [expr {max($y1, $y2)}]
}

# Draw a met1 line as wide as a bitline, centred on x from y1 to y2
proc strip::line1 {x y1 y2} {
    set half [expr {[rules::get cut] / 2.0 + [rules::get m1_mcon]}]
    draw::rect metal1 [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Substrate and well ties for a periphery row, WIDTH wide
proc strip::taps {name frame width crossing} {
    dict with frame {}
    set x [expr {$width / 2.0}]
    set half_cut [expr {[rules::get cut] / 2.0}]
    set tap_end 0.125

    draw::open_cell $name
    set ptap_y [expr {$rail + $half_cut + $tap_end + 0.1}]
    draw::tap psubdiff $x $ptap_y
    strip::contact_li $x $ptap_y
    strip::to_rail $x $ptap_y $vss_y

    set ntap_y [expr {$height - $rail - $half_cut - $tap_end - 0.1}]
    draw::tap nsubdiff $x $ntap_y
    strip::contact_li $x $ntap_y
    strip::to_rail $x $ntap_y $vdd_y
    strip::rails $frame 0 $width $crossing
}

# Rails, nwell and crossing tracks of a periphery row, WIDTH wide, to carry the row over a
# dummy column
proc strip::fill {name frame width crossing} {
    draw::open_cell $name
    strip::rails $frame 0 $width $crossing
}
