# Local array tiler

namespace eval local_array {
    # Space between mirrored rows, and between the array and its periphery, bridged on the
    # rails. The bitcell's rail contacts sit 0.13 um from its edge, so abutting copies would
    # put two mcon cuts 0.09 um apart.
    variable gap 0.14

    # Widest core that its edge taps can serve without a middle strip
    variable widest 28.0

    # Space between the array and the write driver of the peer, wide enough for WBLN to step
    # over in met1 from the array's line to the driver's, 0.14 um clear of both
    variable peer_gap 0.56
}

# Column origins, the array's width and the x of the middle strip, if there is one. With
# DUMMY_COLUMNS set, a dummy column stands at each edge of the core, listed in dummies as
# the pairs of its column number (-1 or COLUMNS) and origin.
proc local_array::columns {columns width {dummy_columns 0}} {
    variable widest
    set tap [tap_strip::width]
    set core [expr {($columns + 2 * $dummy_columns) * $width}]
    set middle [expr {$core > $widest ? $columns / 2 : -1}]
    set origins {}
    set dummies {}
    set x $tap
    if {$dummy_columns} {
        lappend dummies -1 $x
        set x [expr {$x + $width}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        if {$column == $middle} {
            set middle_x $x
            set x [expr {$x + $tap}]
        }
        lappend origins $x
        set x [expr {$x + $width}]
    }
    if {$dummy_columns} {
        lappend dummies $columns $x
        set x [expr {$x + $width}]
    }
    return [dict create origins $origins dummies $dummies width [expr {$x + $tap}] \
        middle_x [expr {$middle < 0 ? "" : $middle_x}]]
}

# x of a point at LOCAL in the column at ORIGIN numbered COLUMN; odd columns are mirrored
proc local_array::slot_x {origin width column local} {
    return [expr {$column % 2 ? $origin + $width - $local : $origin + $local}]
}

# x of a point at LOCAL in column COLUMN
proc local_array::column_x {origins width column local} {
    return [local_array::slot_x [lindex $origins $column] $width $column $local]
}

# Place CELL at (x, y), mirrored when MIRROR is set and turned over when FLIP is set
proc local_array::place_cell {cell x y width height mirror flip} {
    if {$flip && $mirror} {
        draw::place_turned $cell $x $y 180 $width $height
    } elseif {$flip} {
        draw::place_turned $cell $x $y v $width $height
    } elseif {$mirror} {
        draw::place_turned $cell $x $y h $width $height
    } else {
        draw::place $cell $x $y
    }
}

# Place CELL in every column of a row at y, turned over when FLIP is set
proc local_array::place_row {cell origins width y height flip} {
    set column 0
    foreach origin $origins {
        local_array::place_cell $cell $origin $y $width $height [expr {$column % 2}] $flip
        incr column
    }
}

# Place CELL in both dummy columns of PLAN, if it has them
proc local_array::place_dummies {cell plan width y height flip} {
    foreach {column origin} [dict get $plan dummies] {
        local_array::place_cell $cell $origin $y $width $height [expr {$column % 2}] $flip
    }
}

# Place the edge taps TAPS at both ends and in the middle strip
proc local_array::place_taps {taps plan y height flip} {
    set tap [tap_strip::width]
    set right [expr {[dict get $plan width] - $tap}]
    if {$flip} {
        draw::place_turned $taps 0 $y v $tap $height
        draw::place_turned $taps $right $y 180 $tap $height
    } else {
        draw::place $taps 0 $y
        draw::place_turned $taps $right $y h $tap $height
    }
    set middle_x [dict get $plan middle_x]
    if {$middle_x ne ""} {
        if {$flip} {
            draw::place_turned $taps $middle_x $y v $tap $height
        } else {
            draw::place $taps $middle_x $y
        }
    }
}

# Write bitlines of one column of the peer from the array to its write driver. WBLN steps in
# met1 from the array's line to the driver's, as it does in the LSBD of the low-swing array.
proc local_array::peer_bitlines {origins width column layout array_top write_y} {
    set low [expr {$array_top + 0.19}]
    set high [expr {$array_top + 0.42}]
    set x [local_array::column_x $origins $width $column [dict get $layout wbl_x]]
    strip::line1 $x $array_top $write_y
    set from [local_array::column_x $origins $width $column [dict get $layout wbln_x]]
    set to [local_array::column_x $origins $width $column 3.46]
    strip::line1 $from $array_top $high
    strip::line1 $to $low $write_y
    set half [expr {[rules::get cut] / 2.0 + [rules::get m1_mcon]}]
    draw::rect metal1 [expr {min($from, $to) - $half}] $low [expr {max($from, $to) + $half}] $high
}

# Bits NAME[0] to NAME[COUNT - 1]
proc local_array::bus {name count} {
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bits "$name\[$index\]"
    }
    return $bits
}

# Ports of an array in the order of its schematic, each with its class and use
proc local_array::port_list {rows columns peer} {
    set inputs [concat [local_array::bus WWL $rows] [local_array::bus RWL $rows] \
        [local_array::bus CLE $columns] DRN [expr {$peer ? "WPREB" : "EQ"}] PREB RDE [local_array::bus WD $columns]]
    set ports {}
    foreach name $inputs {
        lappend ports $name input signal
    }
    foreach name [local_array::bus GRBL $columns] {
        lappend ports $name output signal
    }
    lappend ports VDDWB inout power VDD inout power VSS inout ground
    return $ports
}

# Label port NAME of PORTS on a layer over a rectangle in um, numbered from 1 in the schematic's order
proc local_array::pin {ports name layer x1 y1 x2 y2} {
    variable pinned
    lappend pinned $name
    set index 0
    foreach {port class use} $ports {
        incr index
        if {$port eq $name} {
            draw::pin $name $layer $x1 $y1 $x2 $y2 $index $class $use
            return
        }
    }
    error "$name is no port of the schematic"
}

# Draw NAME with ROWS rows and COLUMNS columns from the primitive cells in CELLS, with a
# dummy column at each edge of the core when DUMMY_COLUMNS is set. SCHEME lsbd draws the
# low-swing write-back periphery, and peer the full-swing one: the write driver on the array,
# the write bitline precharge above it and the peer logic at the top.
proc local_array::draw {name rows columns sizes layout cells {dummy_columns 0} {scheme lsbd}} {
    variable gap
    variable peer_gap
    if {$scheme ni {lsbd peer}} {
        error "unknown write-back scheme $scheme"
    }
    set peer [expr {$scheme eq "peer"}]
    dict with cells {}
    set width [dict get $layout width]
    set plan [local_array::columns $columns $width $dummy_columns]
    set origins [dict get $plan origins]
    set total_width [dict get $plan width]
    set frame [bitcell::frame $sizes]
    set row_height [dict get $frame height]
    set read_frame [local_read::frame $sizes]
    set read_height [dict get $read_frame height]
    set logic [column_logic::frames $sizes]
    set h1 [dict get $logic r1 height]
    set h2 [dict get $logic r2 height]
    set h3 [dict get $logic r3 height]
    set lsbd_frames [lsbd::frames $sizes]
    set down_height [dict get $lsbd_frames down height]
    set up_height [dict get $lsbd_frames up height]
    set driver_height [dict get [write_driver::frame $sizes] height]
    set eq_height [dict get [equalizer::frame $sizes] height]
    set pre_frame [wbl_precharge::frame $sizes]
    set pre_height [dict get $pre_frame height]
    set peer_frames [peer_logic::frames $sizes]
    set p1 [dict get $peer_frames r1 height]
    set p2 [dict get $peer_frames r2 height]

    set array_y [expr {$read_height + $gap}]
    set pitch [expr {$row_height + $gap}]
    set array_top [expr {$array_y + ($rows + 2) * $pitch - $gap}]
    if {$peer} {
        set write_y [expr {$array_top + $peer_gap}]
        set driver_y $write_y
        set pre_y [expr {$driver_y + $driver_height}]
        set logic_y [expr {$pre_y + $pre_height}]
        set top [expr {$logic_y + $p1 + $p2}]
    } else {
        set write_y [expr {$array_top + $gap}]
        set driver_y [expr {$write_y + $down_height + $up_height}]
        set eq_y [expr {$driver_y + $driver_height}]
        set logic_y [expr {$eq_y + $eq_height}]
        set top [expr {$logic_y + $h1 + $h2 + $h3}]
    }

    # Guard ring, joined to the VSS strap over the left edge taps
    set left [expr {[tap_strip::width] / 2.0}]
    set ring ${name}_guard_ring
    guard_ring::draw $ring $total_width $top [list $left]

    draw::open_cell $name
    draw::place $ring 0 0

    # Local read circuits, turned over so that VSS faces the array
    local_array::place_row $local_read $origins $width 0 $read_height 1
    local_array::place_taps $read_taps $plan 0 $read_height 1

    # Dummy rows at both ends, bitcell rows between, every other row turned over
    for {set index 0} {$index < $rows + 2} {incr index} {
        set y [expr {$array_y + $index * $pitch}]
        set flip [expr {$index % 2}]
        set cell [expr {$index == 0 || $index == $rows + 1 ? $dummy : $bitcell}]
        local_array::place_row $cell $origins $width $y $row_height $flip
        local_array::place_taps $taps $plan $y $row_height $flip
    }
    if {$rows % 2} {
        error "an odd row count leaves VDD at the top of the array, where the column logic needs VSS"
    }

    # Write periphery and column logic with the taps of each row. The peer's precharge row and
    # the low-swing array's equalizer are turned over so that VSS faces the logic above.
    if {$peer} {
        set rows_above [list \
            $driver_taps $driver_fill $driver_y $driver_height 0 \
            $pre_taps $pre_fill $pre_y $pre_height 1 \
            $peer_taps_r1 $peer_fill_r1 $logic_y $p1 0 \
            $peer_taps_r2 $peer_fill_r2 [expr {$logic_y + $p1}] $p2 1]
        local_array::place_row $write_driver $origins $width $driver_y $driver_height 0
        local_array::place_row $precharge $origins $width $pre_y $pre_height 1
        local_array::place_row $peer_logic $origins $width $logic_y [expr {$p1 + $p2}] 0
    } else {
        set rows_above [list \
            $lsbd_taps_down $lsbd_fill_down $write_y $down_height 0 \
            $lsbd_taps_up $lsbd_fill_up [expr {$write_y + $down_height}] $up_height 1 \
            $driver_taps $driver_fill $driver_y $driver_height 0 \
            $eq_taps $eq_fill $eq_y $eq_height 1 \
            $logic_taps_r1 $logic_fill_r1 $logic_y $h1 0 \
            $logic_taps_r2 $logic_fill_r2 [expr {$logic_y + $h1}] $h2 1 \
            $logic_taps_r3 $logic_fill_r3 [expr {$logic_y + $h1 + $h2}] $h3 0]
        local_array::place_row $lsbd $origins $width $write_y [expr {$down_height + $up_height}] 0
        local_array::place_row $write_driver $origins $width $driver_y $driver_height 0
        local_array::place_row $equalizer $origins $width $eq_y $eq_height 1
        local_array::place_row $column_logic $origins $width $logic_y [expr {$h1 + $h2 + $h3}] 0
    }
    foreach {taps fill y height flip} $rows_above {
        local_array::place_taps $taps $plan $y $height $flip
    }

    # Merge the rails of the middle strip in both dummy rows. The plates of the dummy rows on
    # either side would otherwise close the gaps between its rails into met2 holes.
    set middle_x [dict get $plan middle_x]
    if {$middle_x ne ""} {
        set plate [expr {[dict get $frame rwl_y] + [dict get $frame rail] / 2.0}]
        set x2 [expr {$middle_x + [tap_strip::width]}]
        draw::rect metal2 $middle_x $array_y $x2 [expr {$array_y + $plate}]
        draw::rect metal2 $middle_x [expr {$array_top - $plate}] $x2 $array_top
    }

    # Dummy columns: dummy cells beside every bitcell and dummy row, and the rails and
    # crossing tracks of each periphery row
    if {$dummy_columns} {
        for {set index 0} {$index < $rows + 2} {incr index} {
            set y [expr {$array_y + $index * $pitch}]
            local_array::place_dummies $dummy_column $plan $width $y $row_height [expr {$index % 2}]
        }
        local_array::place_dummies $read_fill $plan $width 0 $read_height 1
        foreach {taps fill y height flip} $rows_above {
            local_array::place_dummies $fill $plan $width $y $height $flip
        }
    }

    # Bridge the VSS rails across both gaps, RBL into the local read circuit and the write
    # bitlines into the LSBD
    draw::rect metal2 0 $read_height $total_width $array_y
    draw::rect metal2 0 $array_top $total_width $write_y
    for {set column 0} {$column < $columns} {incr column} {
        set x [local_array::column_x $origins $width $column [dict get $layout rbl_x]]
        strip::line1 $x $read_height $array_y
        if {$peer} {
            local_array::peer_bitlines $origins $width $column $layout $array_top $write_y
        } else {
            foreach key {wbl_x wbln_x} {
                set x [local_array::column_x $origins $width $column [dict get $layout $key]]
                strip::line1 $x $array_top $write_y
            }
        }
        set x [local_array::column_x $origins $width $column [column_logic::line RD]]
        strip::line3 $x $read_height $logic_y
    }

    # Supply straps in met3 over the edge taps: VSS on the left, VDD on the right
    set right [expr {$total_width - $left}]
    strip::line3 $left 0 $top
    strip::line3 $right 0 $top
    if {$peer} {
        set vss [list [expr {$read_height + $gap / 2.0}] [expr {$write_y - $peer_gap / 2.0}] \
            $logic_y [expr {$top - $strip::rail / 2.0}]]
        set vdd [list [expr {[dict get $read_frame rail] / 2.0}] [expr {$logic_y + $p1}]]
    } else {
        set vss [list [expr {$read_height + $gap / 2.0}] [expr {$array_top + $gap / 2.0}] \
            $driver_y $logic_y [expr {$logic_y + $h1 + $h2}]]
        set vdd [list [expr {[dict get $read_frame rail] / 2.0}] [expr {$logic_y + $h1}] [expr {$top - $strip::rail / 2.0}]]
    }
    for {set index 1} {$index < $rows + 2} {incr index} {
        set y [expr {$array_y + $index * $pitch - $gap}]
        draw::rect metal2 0 $y $total_width [expr {$y + $gap}]
        if {$index % 2} {
            draw::rect nwell 0 $y $total_width [expr {$y + $gap}]
        }
        lappend [expr {$index % 2 ? "vdd" : "vss"}] [expr {$y + $gap / 2.0}]
        for {set column 0} {$column < $columns} {incr column} {
            foreach key {wbl_x wbln_x rbl_x} {
                set x [local_array::column_x $origins $width $column [dict get $layout $key]]
                strip::line1 $x $y [expr {$y + $gap}]
            }
        }
        foreach {column origin} [dict get $plan dummies] {
            foreach key {wbl_x wbln_x rbl_x} {
                set x [local_array::slot_x $origin $width $column [dict get $layout $key]]
                strip::line1 $x $y [expr {$y + $gap}]
            }
        }
    }
    foreach y $vss {
        strip::via2 $left $y
    }
    foreach y $vdd {
        strip::via2 $right $y
    }

    # Ports
    variable pinned {}
    set ports [local_array::port_list $rows $columns $peer]
    set mark 0.05
    local_array::pin $ports VSS metal3 [expr {$left - $mark}] [expr {$top - 1.0}] [expr {$left + $mark}] [expr {$top - 0.9}]
    local_array::pin $ports VDD metal3 [expr {$right - $mark}] [expr {$top - 1.0}] [expr {$right + $mark}] [expr {$top - 0.9}]
    set vddwb_y [expr {$peer ? $pre_y : $write_y + $down_height}]
    local_array::pin $ports VDDWB metal2 0.05 [expr {$vddwb_y - $mark}] 0.15 [expr {$vddwb_y + $mark}]
    for {set row 0} {$row < $rows} {incr row} {
        set index [expr {$row + 1}]
        set y [expr {$array_y + $index * $pitch}]
        foreach port {WWL RWL} key {wwl_y rwl_y} {
            set local [dict get $frame $key]
            set at [expr {$index % 2 ? $y + $row_height - $local : $y + $local}]
            local_array::pin $ports "$port\[$row\]" metal2 0.05 [expr {$at - $mark}] 0.15 [expr {$at + $mark}]
        }
    }
    set crossing [list \
        RDE [expr {$read_height - [lindex [dict get $read_frame low_tracks] 0]}] \
        PREB [expr {$read_height - [lindex [dict get $read_frame high_tracks] 0]}]]
    if {$peer} {
        lappend crossing \
            WPREB [expr {$pre_y + $pre_height - [lindex [dict get $pre_frame low_tracks] 1]}] \
            DRN [expr {$top - [lindex [dict get $peer_frames r2 low_tracks] 0]}]
    } else {
        lappend crossing \
            EQ [expr {$logic_y + [lindex [dict get $logic r1 low_tracks] 0]}] \
            DRN [expr {$logic_y + $h1 + $h2 + [lindex [dict get $logic r3 low_tracks] 0]}]
    }
    foreach {port y} $crossing {
        local_array::pin $ports $port metal2 0.05 [expr {$y - $mark}] 0.15 [expr {$y + $mark}]
    }
    for {set column 0} {$column < $columns} {incr column} {
        foreach port {CLE WD} {
            set x [local_array::column_x $origins $width $column [column_logic::line $port]]
            local_array::pin $ports "$port\[$column\]" metal3 [expr {$x - $mark}] [expr {$top - 0.15}] [expr {$x + $mark}] [expr {$top - 0.05}]
        }
        set x [local_array::column_x $origins $width $column [local_read::grbl_line $layout]]
        local_array::pin $ports "GRBL\[$column\]" metal3 [expr {$x - $mark}] 0.05 [expr {$x + $mark}] 0.15
    }

    # Check that every port of the schematic is drawn
    foreach {port class use} $ports {
        if {$port ni $pinned} {
            error "port $port of the schematic is not drawn in $name"
        }
    }

    # Label the storage nodes of every core cell on their li strips. The benches set them
    # with .ic, and a label keeps the name in an extraction that does not match the schematic.
    set label_y [expr {([dict get $frame n_contact_y] + [dict get $frame track_q]) / 2.0}]
    for {set row 0} {$row < $rows} {incr row} {
        set index [expr {$row + 1}]
        set y [expr {$array_y + $index * $pitch}]
        set at [expr {$index % 2 ? $y + $row_height - $label_y : $y + $label_y}]
        for {set column 0} {$column < $columns} {incr column} {
            foreach {node key} {q q_x qb qb_x} {
                set x [local_array::column_x $origins $width $column [dict get $layout $key]]
                draw::label_net "$node${row}_$column" li [expr {$x - $mark}] [expr {$at - $mark}] [expr {$x + $mark}] [expr {$at + $mark}]
            }
        }
    }
    return [dict create width $total_width height $top]
}
