# Dummy row: one column of a bitcell row with both wordlines on VSS

namespace eval dummy_row {}

# Draw NAME from the cell BITCELL; a met2 plate merges the VSS, WWL and RWL rails
proc dummy_row::draw {name bitcell sizes layout} {
    set frame [bitcell::frame $sizes]
    set top [expr {[dict get $frame rwl_y] + [dict get $frame rail] / 2.0}]
    draw::open_cell $name
    draw::place $bitcell 0 0
    draw::rect metal2 0 0 [dict get $layout width] $top
}
