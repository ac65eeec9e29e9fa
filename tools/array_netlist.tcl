# Local array netlist

proc bus {name count} {
    set bits {}
    for {set index 0} {$index < $count} {incr index} {
        lappend bits "$name\[$index\]"
    }
    return $bits
}

# Dummy cells of one dummy column, from the bottom dummy row to the top one
proc dummy_column {rows side} {
    set lines [list "* Dummy column, $side"]
    set letter [string toupper [string index $side 0]]
    for {set index 0} {$index < $rows + 2} {incr index} {
        lappend lines "XDUMMY$letter$index VDD VSS dummy_column"
    }
    return $lines
}

# Write the netlist of a local array of ROWS by COLUMNS, with a dummy column at each edge
# when DUMMY_COLUMNS is set
proc array_netlist {rows columns {dummy_columns 0}} {
    set name local_array_${rows}x$columns
    set ports [concat [bus WWL $rows] [bus RWL $rows] [bus CLE $columns] DRN EQ PREB RDE \
        [bus WD $columns] [bus GRBL $columns] VDDWB VDD VSS]
    set command "tools/array_netlist.tcl $rows $columns[expr {$dummy_columns ? " -dummy-columns" : ""}]"
    set lines [list "* Local array, $rows rows by $columns columns" \
        "* Written by $command" \
        ".subckt $name [join $ports]"]
    if {$dummy_columns} {
        set lines [concat $lines [dummy_column $rows left]]
    }
    for {set column 0} {$column < $columns} {incr column} {
        set lines [concat $lines [list \
            "* Column $column" \
            "XDUMMYB$column wbl$column wbln$column rbl$column VDD VSS dummy_row" \
            "XDUMMYT$column wbl$column wbln$column rbl$column VDD VSS dummy_row"]]
        for {set row 0} {$row < $rows} {incr row} {
            lappend lines "XR${row}C$column wbl$column wbln$column rbl$column WWL\[$row\] RWL\[$row\] q${row}_$column qb${row}_$column VDD VSS bitcell"
        }
        lappend lines "XREAD$column rbl$column PREB RDE rd$column GRBL\[$column\] VDD VSS local_read"
        lappend lines "XLOGIC$column CLE\[$column\] DRN EQ WD\[$column\] rd$column le$column we$column web$column rdb$column wdb$column eqb$column VDD VSS column_logic"
        lappend lines "XLSBD$column wbl$column wbln$column le$column rd$column rdb$column VDDWB VSS lsbd"
        lappend lines "XEQ$column wbl$column wbln$column EQ eqb$column VDDWB VSS equalizer"
        lappend lines "XWRITE$column wbl$column wbln$column WD\[$column\] wdb$column we$column web$column VDDWB VSS write_driver"
    }
    if {$dummy_columns} {
        set lines [concat $lines [dummy_column $rows right]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    lassign $argv rows columns option
    set dummy_columns [expr {$option eq "-dummy-columns"}]
    if {[llength $argv] ni {2 3} || ([llength $argv] == 3 && !$dummy_columns)
        || ![string is integer -strict $rows] || ![string is integer -strict $columns]} {
        puts stderr "usage: tclsh tools/array_netlist.tcl ROWS COLUMNS ?-dummy-columns?"
        exit 2
    }

    # Keep to the arrays that the tiler can draw: rows in mirrored pairs, so that VSS faces the column logic
    if {$rows < 2 || $rows % 2 || $columns < 1} {
        puts stderr "error: the tiler draws an even number of rows, at least 2, and at least one column; not $rows by $columns"
        exit 2
    }
    puts [array_netlist $rows $columns $dummy_columns]
}
