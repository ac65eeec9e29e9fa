# Area bench tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root

set cases tests/cases/area
set runs build/test/area
set layout build/gds/local_array_16x2.gds
set netlist build/extracted/local_array_16x2.spice
set tile build/gds/bitcell_tile.gds
set tile_netlist build/extracted/bitcell_tile.spice

# Run the area tool; return {exit-code output}
proc area {args} {
    return [test::run python3 tools/area.py {*}$args]
}

# Read the row pitch, column pitch and area as printed; empty where a line is missing
proc measured {output} {
    set rows ""
    set columns ""
    regexp -line {row pitch (\S+) um, column pitch (\S+) um} $output -> rows columns
    return [list $rows $columns [test::figure $output bitcell_um2]]
}

# Read name = value lines of the hand calculation
set expected {}
set stream [open $cases/expected]
foreach line [split [read $stream] \n] {
    if {[regexp {^([a-z_0-9]+)\s*=\s*(\S+)$} $line -> name value]} {
        dict set expected $name $value
    }
}
close $stream

# Compare the built array with the hand calculation
dict with expected {
    set want [list [format %.3f [expr {$frame_height_um + $row_gap_um}]] [format %.3f $frame_width_um] \
        [format %.4f $bitcell_um2]]
    set product [format %.4f [expr {$frame_width_um * ($frame_height_um + $row_gap_um)}]]
}
test::check "area: the hand calculation's product is its bitcell_um2" \
    [expr {$product eq [lindex $want 2]}] "product $product, bitcell_um2 [lindex $want 2]"
if {![file exists $layout] || ![file exists $netlist]} {
    test::check "area: built array present" 0 "$layout or $netlist is missing; run make first"
} else {
    lassign [area $layout bitcell $netlist] code output
    set got [measured $output]
    puts "row pitch, column pitch, bitcell_um2: $got, hand calculation $want"
    test::check "area: the 16x2 array matches the hand calculation" \
        [expr {$code == 0 && $got eq $want}] "exit $code: $output"
}

# Refuse the built tile, which holds one bitcell
if {![file exists $tile] || ![file exists $tile_netlist]} {
    test::check "area: built tile present" 0 "$tile or $tile_netlist is missing; run make first"
} else {
    lassign [area $tile bitcell $tile_netlist] code output
    test::check "area: the tile's single bitcell fails" [expr {$code != 0 \
        && [string first "no row pitch" $output] >= 0 && ![regexp -line {^bitcell_um2} $output]}] "exit $code: $output"
}

# Draw the synthetic layouts
file delete -force $runs
file mkdir $runs
lassign [test::run python3 $cases/make_layouts.py $runs] code output
test::check "area: synthetic layouts written" [expr {$code == 0}] $output

# Measure the synthetic grids of a 2.0 um by 3.0 um bitcell
foreach {name gds want} {
    "a mirrored 2x2 grid with a 0.5 um row gap" grid {3.500 2.000 7.0000}
    "a grid with columns 2.5 um apart" wide_columns {3.500 4.500 15.7500}
    "a grid with abutting rows" abutting_rows {3.000 2.000 6.0000}
    "row steps of 3.5 um then 4.0 um" rows_small_first {3.500 2.000 7.0000}
    "row steps of 4.0 um then 3.5 um" rows_small_last {3.500 2.000 7.0000}
    "column steps of 2.0 um then 2.5 um" columns_small_first {3.500 2.000 7.0000}
    "column steps of 2.5 um then 2.0 um" columns_small_last {3.500 2.000 7.0000}
} {
    lassign [area $runs/$gds.gds bitcell $cases/tile.spice] code output
    set got [measured $output]
    test::check "area: $name measures [join $want {, }]" [expr {$code == 0 && $got eq $want}] "exit $code: $output"
}

# Refuse every broken input with a message
set stream [open $runs/garbled.gds w]
puts $stream "not a layout"
close $stream
set source [open $layout rb]
set stream [open $runs/truncated.gds wb]
puts -nonewline $stream [read $source 200]
close $stream
close $source
foreach {name gds cell spice message} [list \
    "a single row" $runs/one_row.gds bitcell $cases/tile.spice "so there is no row pitch" \
    "a single column" $runs/one_column.gds bitcell $cases/tile.spice "so there is no column pitch" \
    "rows 1 nm closer than the cell" $runs/overlapping_rows.gds bitcell $cases/tile.spice "a row step of 2.999 um" \
    "columns 1 nm closer than the cell" $runs/overlapping_columns.gds bitcell $cases/tile.spice "a column step of 1.999 um" \
    "a bitcell placed twice" $runs/twice_placed.gds bitcell $cases/tile.spice "a row step of 0.000 um" \
    "a missing layout" $runs/none.gds bitcell $cases/tile.spice "Unable to open" \
    "a garbled layout" $runs/garbled.gds bitcell $cases/tile.spice "unknown format" \
    "a truncated layout" $runs/truncated.gds bitcell $cases/tile.spice "area: $runs/truncated.gds" \
    "a layout without the cell" $runs/no_bitcell.gds bitcell $cases/tile.spice "no cell named bitcell" \
    "a cell with no shapes" $runs/empty.gds bitcell $cases/tile.spice "is empty" \
    "a netlist of another circuit" $runs/grid.gds bitcell $cases/other.spice "no subcircuit tile" \
    "a missing netlist" $runs/grid.gds bitcell $runs/none.spice "none.spice" \
    "an empty cell name" $runs/grid.gds "" $cases/tile.spice "usage:" \
] {
    lassign [area $gds $cell $spice] code output
    test::check "area: $name fails" [expr {$code != 0 && [string first $message $output] >= 0 \
        && ![regexp -line {^bitcell_um2} $output]}] "exit $code: $output"
}
foreach {name arguments} [list "two arguments" [list $runs/grid.gds bitcell] \
                              "four arguments" [list $runs/grid.gds bitcell $cases/tile.spice extra]] {
    lassign [area {*}$arguments] code output
    test::check "area: $name fail" [expr {$code != 0 && [string first "usage:" $output] >= 0}] "exit $code: $output"
}

test::finish
