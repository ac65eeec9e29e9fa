# Local array netlist

# Take the port order from the tiler, so that the layout and the netlist share it
source [file join [file dirname [file dirname [file normalize [info script]]]] lib local_array.tcl]

# Dummy cells of one dummy column, from the bottom dummy row to the top one
proc dummy_column {rows side} {
    set lines [list "* Dummy column, $side"]
    set letter [string toupper [string index $side 0]]
    for {set index 0} {$index < $rows + 2} {incr index} {
        lappend lines "XDUMMY$letter$index VDD VSS dummy_column"
    }
    return $lines
}

# Write the netlist of an array of ROWS by COLUMNS, with a dummy column at each edge when
# DUMMY_COLUMNS is set. SCHEME lsbd gives the local array with low-swing write-back, and peer
# the full-swing write-back peer, which precharges its write bitlines in place of the equalizer.
proc array_netlist {rows columns {dummy_columns 0} {scheme lsbd}} {
    if {$scheme ni {lsbd peer}} {
        error "unknown write-back scheme $scheme"
    }
    set peer [expr {$scheme eq "peer"}]
    set name [expr {$peer ? "peer_array" : "local_array"}]_${rows}x$columns
    set ports [lmap {port class use} [local_array::port_list $rows $columns $peer] {set port}]
    set command "tools/array_netlist.tcl $rows $columns[expr {$dummy_columns ? " -dummy-columns" : ""}]"
    if {$peer} {
        append command " -scheme peer"
    }
    set lines [list "* [expr {$peer ? "Full-swing peer" : "Local array"}], $rows rows by $columns columns" \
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
        if {$peer} {
            lappend lines "XLOGIC$column CLE\[$column\] DRN WD\[$column\] rd$column d$column db$column en$column VDD VSS peer_logic"
            lappend lines "XPRE$column wbl$column wbln$column WPREB VDDWB wbl_precharge"
            lappend lines "XWRITE$column wbl$column wbln$column d$column db$column en$column DRN VDDWB VSS write_driver"
            continue
        }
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
    set usage "usage: tclsh tools/array_netlist.tcl ROWS COLUMNS ?-dummy-columns? ?-scheme lsbd|peer?"
    set options [lassign $argv rows columns]
    set dummy_columns 0
    set scheme ""
    set bad [expr {[llength $argv] < 2}]
    while {!$bad && [llength $options]} {
        set options [lassign $options option]
        if {$option eq "-dummy-columns" && !$dummy_columns} {
            set dummy_columns 1
        } elseif {$option eq "-scheme" && $scheme eq "" && [llength $options]} {
            set options [lassign $options scheme]
            set bad [expr {$scheme ni {lsbd peer}}]
        } else {
            set bad 1
        }
    }
    if {$bad || ![string is integer -strict $rows] || ![string is integer -strict $columns]} {
        puts stderr $usage
        exit 2
    }

    # Keep to the arrays that the tiler can draw: rows in mirrored pairs, so that VSS faces the column logic
    if {$rows < 2 || $rows % 2 || $columns < 1} {
        puts stderr "error: the tiler draws an even number of rows, at least 2, and at least one column; not $rows by $columns"
        exit 2
    }
    puts [array_netlist $rows $columns $dummy_columns [expr {$scheme eq "" ? "lsbd" : $scheme}]]
}
