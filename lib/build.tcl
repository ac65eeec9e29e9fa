# Layout build

set here [file dirname [file normalize [info script]]]
foreach part {rules bitcell read_port tap_strip bitcell_tile strip local_read column_logic lsbd write_driver equalizer peer_logic wbl_precharge dummy_row dummy_column guard_ring local_array} {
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
set periphery {
    pre_w 0.84 inv_nw 0.84 inv_pw 0.84 grbl_w 0.84 p_l 0.35
    logic_nw 0.42 logic_pw 0.84 nor_w 3.36 nor_l 0.35
    lsbd_up_w 1.68 lsbd_up_l 0.15 lsbd_down_w 0.84
    driver_nw 0.84 driver_pw 1.68 driver_pl 0.5 eq_nw 0.84 eq_pw 0.84
    wpre_w 0.84 wpre_l 0.35
}

# Take the output folder and any size changes for a study from the environment
set folder [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
set changes [expr {[info exists env(SIZES)] ? $env(SIZES) : ""}]
if {[catch {bitcell::sizes {*}[dict merge $chosen [dict remove $changes {*}[dict keys $periphery]]]} sizes]} {
    puts "Error: $sizes"
    quit -noprompt
}
set periphery [dict merge $periphery [dict filter $changes script {key value} {dict exists $periphery $key}]]
puts "drawing the bitcell tile with [join [lmap {key value} $sizes {string cat $key=$value}]]"
puts "drawing the periphery with [join [lmap {key value} $periphery {string cat $key=$value}]]"

# Draw the cells from the bottom up
if {[catch {
    read_port::draw read_port $sizes
    set layout [bitcell::draw bitcell read_port $sizes]
    tap_strip::draw tap_strip $sizes
    bitcell_tile::draw bitcell_tile bitcell tap_strip $sizes $layout

    set all [dict merge $sizes $periphery]
    set width [dict get $layout width]
    local_read::draw local_read $all $layout
    strip::taps local_read_taps [local_read::frame $all] [tap_strip::width] [local_read::crossing $all]
    strip::fill local_read_fill [local_read::frame $all] $width [local_read::crossing $all]
    set frames [column_logic::draw column_logic $all [dict get $layout width]]
    foreach row {r1 r2 r3} crossing {{0} {} {0}} {
        set frame [dict get $frames $row]
        set tracks [lmap index $crossing {lindex [dict get $frame low_tracks] $index}]
        strip::taps column_logic_taps_$row $frame [tap_strip::width] $tracks
        strip::fill column_logic_fill_$row $frame $width $tracks
    }
    set frames [lsbd::draw lsbd $all $width]
    foreach row {down up} {
        strip::taps lsbd_taps_$row [dict get $frames $row] [tap_strip::width] {}
        strip::fill lsbd_fill_$row [dict get $frames $row] $width {}
    }
    set frame [write_driver::draw write_driver $all $width]
    strip::taps write_driver_taps $frame [tap_strip::width] {}
    strip::fill write_driver_fill $frame $width {}
    set frame [equalizer::draw equalizer $all $width]
    strip::taps equalizer_taps $frame [tap_strip::width] {}
    strip::fill equalizer_fill $frame $width {}

    # Periphery of the full-swing peer
    set frame [wbl_precharge::draw wbl_precharge $all $width]
    set tracks [lrange [dict get $frame low_tracks] 1 1]
    strip::taps wbl_precharge_taps $frame [tap_strip::width] $tracks
    strip::fill wbl_precharge_fill $frame $width $tracks
    set frames [peer_logic::draw peer_logic $all $width]
    foreach row {r1 r2} crossing {{} {0}} {
        set frame [dict get $frames $row]
        set tracks [lmap index $crossing {lindex [dict get $frame low_tracks] $index}]
        strip::taps peer_logic_taps_$row $frame [tap_strip::width] $tracks
        strip::fill peer_logic_fill_$row $frame $width $tracks
    }

    # Dummy cells: the dummy column's bitcell has its wordline gates on VSS
    read_port::draw dummy_read_port $sizes vss
    bitcell::draw dummy_bitcell dummy_read_port $sizes vss
    dummy_column::draw dummy_column dummy_bitcell $sizes $layout
    dummy_row::draw dummy_row bitcell $sizes $layout
    set cells {
        bitcell bitcell taps tap_strip dummy dummy_row
        local_read local_read read_taps local_read_taps
        lsbd lsbd lsbd_taps_down lsbd_taps_down lsbd_taps_up lsbd_taps_up
        write_driver write_driver driver_taps write_driver_taps
        equalizer equalizer eq_taps equalizer_taps
        column_logic column_logic logic_taps_r1 column_logic_taps_r1
        logic_taps_r2 column_logic_taps_r2 logic_taps_r3 column_logic_taps_r3
        dummy_column dummy_column read_fill local_read_fill
        lsbd_fill_down lsbd_fill_down lsbd_fill_up lsbd_fill_up
        driver_fill write_driver_fill eq_fill equalizer_fill
        logic_fill_r1 column_logic_fill_r1 logic_fill_r2 column_logic_fill_r2
        logic_fill_r3 column_logic_fill_r3
        precharge wbl_precharge pre_taps wbl_precharge_taps pre_fill wbl_precharge_fill
        peer_logic peer_logic peer_taps_r1 peer_logic_taps_r1 peer_taps_r2 peer_logic_taps_r2
        peer_fill_r1 peer_logic_fill_r1 peer_fill_r2 peer_logic_fill_r2
    }

    # The trimmed arrays have no dummy columns, the whole ones have one at each edge
    foreach {name rows columns dummy_columns scheme} {
        local_array_16x2 16 2 0 lsbd local_array_16x8 16 8 1 lsbd peer_array_16x2 16 2 0 peer
        peer_array_16x8 16 8 1 peer
    } {
        set outline [local_array::draw $name $rows $columns $all $layout $cells $dummy_columns $scheme]
        puts "drawing $name in a frame [format %.3f [dict get $outline width]] by [format %.3f [dict get $outline height]] um"
    }
} problem]} {
    puts "Error: $problem"
    puts $errorInfo
    quit -noprompt
}

# Write every cell as .mag, and the signed-off cells as GDS
set signed {bitcell_tile local_array_16x2 local_array_16x8 peer_array_16x2 peer_array_16x8}
file mkdir [file join $folder mag] [file join $folder gds]
set start [pwd]
cd [file join $folder mag]
foreach cell [cellname list allcells] {
    if {$cell in {(UNNAMED)}} {
        continue
    }
    load $cell
    save $cell
    puts "wrote $folder/mag/$cell.mag"
}
cd $start
foreach cell $signed {
    load $cell
    gds write [file join $folder gds $cell.gds]
    puts "wrote $folder/gds/$cell.gds"
}

# Write the LEF abstracts of the local arrays: pins, and obstructions over the rest of each
# layer. Magic heads the file with NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and which
# OpenROAD warns about, so the line is dropped.
file mkdir [file join $folder lef]
foreach cell {local_array_16x2 local_array_16x8} {
    load $cell
    set path [file join $folder lef $cell.lef]
    lef write $path -hide
    set stream [open $path]
    set text [read $stream]
    close $stream
    set stream [open $path w]
    puts -nonewline $stream [regsub -line {^\s*NOWIREEXTENSIONATPIN ON ;\n} $text ""]
    close $stream
    puts "wrote $path"
}
puts "LAYOUT DONE"
quit -noprompt
