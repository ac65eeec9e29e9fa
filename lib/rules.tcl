# SKY130 logic rules and drawing helpers

namespace eval rules {
    # Rules in um, from the SKY130 periphery rules
    variable value [dict create \
        grid            0.005 \
        diff_width      0.15 \
        diff_space      0.27 \
        poly_width      0.15 \
        poly_space      0.21 \
        poly_endcap     0.13 \
        poly_diff_space 0.075 \
        diff_overhang   0.25 \
        cut             0.17 \
        cut_space       0.17 \
        diff_cut        0.04 \
        diff_cut_end    0.06 \
        cut_gate        0.055 \
        poly_cut        0.05 \
        poly_cut_end    0.08 \
        polycut_diff    0.19 \
        polycut_pdiff   0.235 \
        li_width        0.17 \
        li_space        0.17 \
        li_cut_end      0.08 \
        mcon            0.17 \
        m1_width        0.14 \
        m1_space        0.14 \
        m1_mcon         0.03 \
        m1_mcon_end     0.06 \
        via1            0.26 \
        m1_via1_end     0.03 \
        m2_width        0.14 \
        m2_space        0.14 \
        nwell_pdiff     0.18 \
        nwell_ndiff     0.34 \
        nwell_width     0.84 \
        ptap_nwell      0.13 \
        lvt_space       0.36 \
    ]
}

proc rules::get {name} {
    variable value
    return [dict get $value $name]
}

# Round a length in um onto the manufacturing grid
proc rules::snap {length} {
    set grid [rules::get grid]
    return [expr {round($length / $grid) * $grid}]
}

namespace eval draw {}

# Paint a rectangle given in um
proc draw::rect {layer x1 y1 x2 y2} {
    set scale [expr {1.0 / [rules::get grid]}]
    set coords {}
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend coords [expr {round($value * $scale)}]
    }
    lassign $coords left bottom right top
    if {$right <= $left || $top <= $bottom} {
        error "empty $layer rectangle ($x1 $y1) ($x2 $y2)"
    }
    box values $left $bottom $right $top
    paint $layer
}

# Label a net on a layer over a rectangle in um
proc draw::label_net {name layer x1 y1 x2 y2} {
    set scale [expr {1.0 / [rules::get grid]}]
    box values [expr {round($x1 * $scale)}] [expr {round($y1 * $scale)}] \
        [expr {round($x2 * $scale)}] [expr {round($y2 * $scale)}]
    label $name FreeSans 0.1 0 0 0 c $layer
}

# Label a port and make it a Magic port with its number, class (input, output or inout) and use
# (signal, power or ground), which the LEF writer and the extraction take over
proc draw::pin {name layer x1 y1 x2 y2 index class use} {
    draw::label_net $name $layer $x1 $y1 $x2 $y2
    port make $index
    port class $class
    port use $use
}

# Place a square cut of a contact type centred on (x, y)
proc draw::cut {type x y} {
    set half [expr {[rules::get cut] / 2.0}]
    draw::rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a substrate or well tap (psubdiff or nsubdiff) with its cut centred on (x, y)
proc draw::tap {diff x y} {
    set half_cut [expr {[rules::get cut] / 2.0}]
    set half_width [expr {$half_cut + [rules::get diff_cut_end]}]
    set half_height [expr {$half_cut + 0.125}]
    draw::rect $diff [expr {$x - $half_width}] [expr {$y - $half_height}] [expr {$x + $half_width}] [expr {$y + $half_height}]
    draw::cut [expr {$diff eq "psubdiff" ? "psubdiffcont" : "nsubdiffcont"}] $x $y
}

# Stack mcon, met1 and via1 centred on (x, y), for a li wire to reach a met2 rail
proc draw::li_to_met2 {x y} {
    set half [expr {[rules::get mcon] / 2.0}]
    draw::rect li [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw::rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    set via [expr {[rules::get via1] / 2.0}]
    set wide [expr {$via + [rules::get m1_via1_end]}]
    draw::rect metal1 [expr {$x - $wide - 0.005}] [expr {$y - $via}] [expr {$x + $wide + 0.005}] [expr {$y + $via}]
    draw::rect via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
    draw::rect metal2 [expr {$x - $wide}] [expr {$y - $via}] [expr {$x + $wide}] [expr {$y + $via}]
}

# Stack mcon on li for a vertical met1 line centred on x
proc draw::li_to_met1 {x y} {
    set half [expr {[rules::get mcon] / 2.0}]
    draw::rect li [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    draw::rect mcon [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Start a new, empty cell
proc draw::open_cell {name} {
    if {[cellname list exists $name]} {
        error "cell $name is drawn twice"
    }
    cellname create $name
    load $name
    units internal
    snap internal
}

# Place a subcell with its origin at (x, y) in um
proc draw::place {name x y} {
    set scale [expr {1.0 / [rules::get grid]}]
    set left [expr {round($x * $scale)}]
    set bottom [expr {round($y * $scale)}]
    box values $left $bottom $left $bottom
    getcell $name child 0 0
}

# Place a subcell turned over (v), mirrored (h) or both (180) in the box from (x, y), WIDTH by HEIGHT
proc draw::place_turned {name x y orient width height} {
    set scale [expr {1.0 / [rules::get grid]}]
    switch -- $orient {
        v {set x_to $x; set y_to [expr {$y + $height}]}
        h {set x_to [expr {$x + $width}]; set y_to $y}
        180 {set x_to [expr {$x + $width}]; set y_to [expr {$y + $height}]}
        default {error "unknown orientation $orient"}
    }
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [expr {round($x_to * $scale)}] [expr {round($y_to * $scale)}]
}
