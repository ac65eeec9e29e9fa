# Substrate and well ties for one row

namespace eval tap_strip {}

proc tap_strip::width {} {
    return 0.66
}

# Draw the tap strip NAME in the row frame of the bitcell
proc tap_strip::draw {name sizes} {
    set frame [bitcell::frame $sizes]
    dict with frame {}
    set width [tap_strip::width]
    set x [expr {$width / 2.0}]
    set half_cut [expr {[rules::get cut] / 2.0}]
    set li_end [rules::get li_cut_end]
    set tap_end 0.125

    draw::open_cell $name

    # Tie the substrate to VSS just above the VSS rail
    set ptap_y [expr {$rail + $half_cut + $tap_end + 0.1}]
    draw::tap psubdiff $x $ptap_y
    draw::rect li [expr {$x - $half_cut}] [expr {$vss_y - $half_cut}] \
        [expr {$x + $half_cut}] [expr {$ptap_y + $half_cut + $li_end}]
    draw::li_to_met2 $x $vss_y

    # Tie the nwell to VDD inside its enclosure
    set ntap_top [expr {$height - [rules::get nwell_pdiff]}]
    set ntap_y [expr {$ntap_top - $tap_end - $half_cut}]
    if {$ntap_y - $half_cut - $tap_end < $nwell_bottom + [rules::get nwell_pdiff]} {
        error "the nwell is too low for its tap"
    }
    draw::tap nsubdiff $x $ntap_y
    draw::rect li [expr {$x - $half_cut}] [expr {$ntap_y - $half_cut - $li_end}] \
        [expr {$x + $half_cut}] [expr {$vdd_y + $half_cut}]
    draw::li_to_met2 $x $vdd_y

    # Run the met2 rails and the nwell through
    foreach y [list $vss_y $wwl_y $rwl_y $vdd_y] {
        draw::rect metal2 0 [expr {$y - $rail / 2.0}] $width [expr {$y + $rail / 2.0}]
    }
    draw::rect nwell 0 $nwell_bottom $width $height
}
