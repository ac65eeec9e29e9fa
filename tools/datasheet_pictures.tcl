# Pictures of the datasheet

source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval pictures {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder doc/datasheet
    variable layout build/gds/local_array_16x8.gds

    # The write-back is drawn where the disturb margin without mismatch is least, in column 0,
    # whose cell stores 0 and whose QB is pulled toward the weak-high WBLN0
    variable write_back_corner sf_m40
    variable write_back_column 0
}

proc pictures::fail {message} {
    return -code error -errorcode {INPUT PICTURES} $message
}

# Run a command, passing its output through, and stop on a failure
proc pictures::run {args} {
    if {[catch {exec {*}$args 2>@1} output]} {
        fail "[lindex $args 0] failed: [lindex [split [string trim $output] \n] end]"
    }
    if {[string trim $output] ne ""} {
        puts $output
    }
}

proc pictures::main {arguments} {
    variable root
    variable folder
    variable layout
    variable write_back_corner
    variable write_back_column
    global env
    if {[llength $arguments] != 1} {
        fail "usage: tclsh tools/datasheet_pictures.tcl RUN_FOLDER"
    }
    set run [lindex $arguments 0]
    cd $root
    set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]

    # Read the run as the datasheet does, so that a broken run makes no pictures
    set values_path [file join $run spec values.csv]
    set table_path [file join $run spec table.md]
    set rows [datasheet::join_rows $table_path [datasheet::read_table $table_path] $values_path [datasheet::read_values $values_path]]
    lassign [datasheet::read_version [file join $run report.json]] version report
    lassign [datasheet::run_revision $run $report] revision relative
    set made "the signoff run at revision $revision with signoff $version (``$relative``)"
    set hold [lsearch -inline -index 1 -exact [lmap row $rows {list $row [dict get $row name]}] hold_snm]
    if {$hold eq ""} {
        fail "$table_path: no hold_snm row"
    }
    set hold [lindex $hold 0]
    set hold_corner [dict get $hold Where]
    file mkdir $folder
    set entries {}

    # Draw the floorplan from the built layout
    set layout_revision [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain -- lib]] ne ""} {
        append layout_revision " with uncommitted changes to lib/"
    }
    puts "drawing the floorplan from $layout"
    run $python tools/plot_floorplan.py $layout $folder/floorplan.png 800
    lappend entries [list floorplan.png \
        "Floorplan of local_array_16x8 with the guard ring, showing n-well, diffusion, tap, poly, li1, met1, met2 and met3 (hollow). The core of 16 rows and 8 columns with its dummy rows and columns is in the middle, the local read row below it, and the LSBD, write driver, equalizer and column logic rows above it." \
        "``tools/plot_floorplan.py``" "``$layout`` of ``make layout`` at revision $layout_revision"]

    # Plot the butterfly where the hold SNM is worst
    set bitcell [file join $run spec bitcell $hold_corner]
    foreach name {hold_q.txt hold_qb.txt} {
        if {![file isfile [file join $bitcell $name]]} {
            fail "[file join $bitcell $name]: file missing"
        }
    }
    puts "plotting the butterfly at $hold_corner"
    set label "Hold butterfly at $hold_corner, hold SNM [dict get $hold Worst] mV"
    run gnuplot -e "q_sweep='[file join $bitcell hold_q.txt]'; qb_sweep='[file join $bitcell hold_qb.txt]'; output='$folder/butterfly.png'; label='$label'" $folder/butterfly.gp
    lappend entries [list butterfly.png \
        "Hold butterfly of the bitcell at $hold_corner, the corner of the least hold SNM ([dict get $hold Worst] mV), with both wordlines low. The SNM is the side of the largest square that fits in the smaller lobe." \
        "``$folder/butterfly.gp``" "``spec/bitcell/$hold_corner/hold_q.txt`` and ``hold_qb.txt`` of $made"]

    # Run the half_select deck of the run again with its nodes written out, and plot one cycle
    set waves build/datasheet/write_back
    run tclsh tools/write_back_waves.tcl $run $write_back_corner $waves
    puts "plotting the write-back cycle at $write_back_corner"
    set label "Write-back cycle at $write_back_corner, row 0 of column $write_back_column half-selected, storing 0"
    run gnuplot -e "waves='$waves/write_back.txt'; array_column=$write_back_column; output='$folder/write_back.png'; label='$label'" $folder/write_back.gp
    lappend entries [list write_back.png \
        "One write-back cycle of the half_select bench on local_array_16x2 at $write_back_corner, where the disturb margin without mismatch is least. Column $write_back_column is half-selected and its cell in row 0 stores 0. DRN falls at 21 ns, the LSBD raises WBLN$write_back_column to its weak-high level, and while WWL0 is high from 23 ns to 33 ns the access device pulls QB toward that level." \
        "``tools/write_back_waves.tcl`` and ``$folder/write_back.gp``" \
        "the deck and extracted netlist of ``spec/half_select/$write_back_corner`` of $made, run again with the nodes written out and giving the run's flips and readback_ns"]

    # List the pictures for the datasheet
    set lines [list "# Pictures of the datasheet, written by tools/datasheet_pictures.tcl [datasheet::shown $run]; do not edit" \
        "# picture | FILE | CAPTION | SCRIPT | SOURCE"]
    foreach entry $entries {
        lappend lines "picture | [join $entry { | }]"
    }
    rst::write_report $folder/pictures.txt $lines
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    try {
        pictures::main $::argv
    } trap INPUT {message} {
        puts stderr "datasheet_pictures: $message"
        exit 1
    }
}
