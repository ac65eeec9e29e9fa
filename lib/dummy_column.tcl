# Dummy column: one row of an edge column with its wordlines and bitlines on VSS

namespace eval dummy_column {}

# Draw NAME from BITCELL, a bitcell drawn with its wordline gates tied to VSS. The row's WWL
# and RWL rails pass over it untouched.
proc dummy_column::draw {name bitcell sizes layout} {
    set vss_y [dict get [bitcell::frame $sizes] vss_y]
    set via [expr {[rules::get via1] / 2.0}]
    set wide [expr {$via + [rules::get m1_via1_end] + 0.005}]

    draw::open_cell $name
    draw::place $bitcell 0 0

    # Tie WBL, WBLN and RBL to the VSS rail. With the wordlines on VSS every access device
    # is off, so any fixed level would do. VSS holds RBL at the read stack's source, so the
    # stack does not leak, and one via onto the rail that crosses each line needs no route.
    foreach key {wbl_x wbln_x rbl_x} {
        set x [dict get $layout $key]
        draw::rect metal1 [expr {$x - $wide}] [expr {$vss_y - $via}] [expr {$x + $wide}] [expr {$vss_y + $via}]
        draw::rect via1 [expr {$x - $via}] [expr {$vss_y - $via}] [expr {$x + $via}] [expr {$vss_y + $via}]
    }
}
