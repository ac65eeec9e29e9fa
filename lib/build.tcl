# Layout build

set here [file dirname [file normalize [info script]]]
foreach part {rules bitcell read_port tap_strip bitcell_tile} {
    source [file join $here $part.tcl]
}

# Sizes of the drawn cells in um, equal to those in cells/*.spice
set chosen {
    pd_w 0.42 pd_l 0.15
    pu_w 0.42 pu_l 0.25
    ax_w 0.84 ax_l 0.15
    rd_w 0.42 rd_l 0.15
    ra_w 0.42 ra_l 0.15
}

# Take the output folder and any size changes for a study from the environment
set folder [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
set changes [expr {[info exists env(SIZES)] ? $env(SIZES) : ""}]
if {[catch {bitcell::sizes {*}[dict merge $chosen $changes]} sizes]} {
    puts "Error: $sizes"
    quit -noprompt
}
puts "drawing the bitcell tile with [join [lmap {key value} $sizes {string cat $key=$value}]]"

# Draw the cells from the bottom up
if {[catch {
    read_port::draw read_port $sizes
    set layout [bitcell::draw bitcell read_port $sizes]
    tap_strip::draw tap_strip $sizes
    bitcell_tile::draw bitcell_tile bitcell tap_strip $sizes $layout
} problem]} {
    puts "Error: $problem"
    quit -noprompt
}

# Write every cell as .mag, and the signed-off cells as GDS
file mkdir [file join $folder mag] [file join $folder gds]
set start [pwd]
cd [file join $folder mag]
foreach cell {read_port bitcell tap_strip bitcell_tile} {
    load $cell
    save $cell
    puts "wrote $folder/mag/$cell.mag"
}
cd $start
foreach cell {bitcell_tile} {
    load $cell
    gds write [file join $folder gds $cell.gds]
    puts "wrote $folder/gds/$cell.gds"
}
puts "LAYOUT DONE"
quit -noprompt
