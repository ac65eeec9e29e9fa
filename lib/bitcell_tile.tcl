# Bitcell with its own tap strip

namespace eval bitcell_tile {}

# Draw NAME from the cells BITCELL and TAPS, and label every port in it
proc bitcell_tile::draw {name bitcell taps sizes layout} {
    set frame [bitcell::frame $sizes]
    dict with frame {}
    set offset [tap_strip::width]
    set width [expr {$offset + [dict get $layout width]}]
    set half_cut [expr {[rules::get cut] / 2.0}]

    draw::open_cell $name
    draw::place $taps 0 0
    draw::place $bitcell $offset 0

    # Label the bitlines on met1 halfway up
    set middle [expr {$height / 2.0}]
    foreach {port key} {WBL wbl_x WBLN wbln_x RBL rbl_x} {
        set x [expr {$offset + [dict get $layout $key]}]
        draw::label_net $port metal1 [expr {$x - 0.05}] [expr {$middle - 0.05}] [expr {$x + 0.05}] [expr {$middle + 0.05}]
    }

    # Label the rails on met2 at the tile's left end
    foreach {port key} {WWL wwl_y RWL rwl_y VDD vdd_y VSS vss_y} {
        set y [dict get $frame $key]
        draw::label_net $port metal2 0.05 [expr {$y - 0.05}] 0.15 [expr {$y + 0.05}]
    }

    # Label the storage nodes on their li strips between the rows
    set y [expr {($n_contact_y + $track_q) / 2.0}]
    foreach {port key} {Q q_x QB qb_x} {
        set x [expr {$offset + [dict get $layout $key]}]
        draw::label_net $port li [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    }
}
