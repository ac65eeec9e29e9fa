# Waveforms of the half_select bench's write-back cycle

namespace eval waves {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Nodes written out: the wordline, then the bitlines and storage nodes of row 0 in both columns
    variable nodes {
        v(wwl0) v(drn) v(xdut.wbl0) v(xdut.wbln0) v(xdut.q0_0) v(xdut.qb0_0)
        v(xdut.wbl1) v(xdut.wbln1) v(xdut.q0_1) v(xdut.qb0_1)
    }
}

proc waves::fail {message} {
    return -code error -errorcode {INPUT WAVES} $message
}

proc waves::read_text {path} {
    if {![file isfile $path]} {
        fail "$path: file missing"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc waves::write_text {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Printed figures of a log, as "name = number"
proc waves::figures {text} {
    set found {}
    foreach {-> name value} [regexp -all -inline -line {^(flips|readback_ns|grbl0_mv|grbl1_mv) = (\S+)$} $text] {
        dict set found $name $value
    }
    return $found
}

proc waves::main {arguments} {
    variable nodes
    if {[llength $arguments] != 3} {
        fail "usage: tclsh tools/write_back_waves.tcl RUN_FOLDER CORNER OUT_FOLDER"
    }
    lassign $arguments run corner out
    set folder [file normalize [file join $run spec half_select $corner]]
    set deck [read_text [file join $folder run.sp]]
    set logged [figures [read_text [file join $folder run.log]]]
    set init [read_text [file normalize [file join $run spice .spiceinit]]]
    if {![file isfile [file join $folder cells.spice]]} {
        fail "[file join $folder cells.spice]: file missing"
    }
    if {![dict exists $logged flips]} {
        fail "[file join $folder run.log]: no flips figure"
    }

    # Take the run's own deck, with its netlist by a whole path and the nodes written out before
    # its control block ends, so that the run is the signed-off one with nothing else changed
    set lines [split $deck \n]
    set includes [lsearch -all -regexp $lines {^\.include\s+cells\.spice\s*$}]
    set ends [lsearch -all -regexp $lines {^\.endc\s*$}]
    if {[llength $includes] != 1 || [llength $ends] != 1} {
        fail "[file join $folder run.sp]: want one '.include cells.spice' and one '.endc'"
    }
    set lines [lreplace $lines $includes $includes ".include [file join $folder cells.spice]"]
    set lines [linsert $lines $ends "set wr_singlescale" "set wr_vecnames" "wrdata write_back.txt [join $nodes { }]"]

    # Run ngspice on one thread with the run's start-up file
    file delete -force $out
    file mkdir $out
    write_text [file join $out run.sp] [join $lines \n]
    write_text [file join $out .spiceinit] $init
    if {![regexp -line {^set num_threads=1$} $init]} {
        fail "[file join $run spice .spiceinit]: no 'set num_threads=1'"
    }
    puts "running the half_select deck of $folder in $out"
    flush stdout
    set ::env(SPICE_USERINIT_DIR) [file normalize $out]
    set start [pwd]
    cd $out
    set code [catch {exec ngspice -b run.sp 2>@1} log]
    cd $start
    write_text [file join $out run.log] $log
    if {$code || [regexp -line {^\s*(Error|ERROR|Fatal)\y|no such command|too few args} $log]} {
        fail "ngspice failed on [file join $out run.sp]; see [file join $out run.log]"
    }

    # Hold the figures of this run to those of the signed-off one
    set again [figures $log]
    dict for {name value} $logged {
        if {![dict exists $again $name] || [dict get $again $name] ne $value} {
            fail "$name is [expr {[dict exists $again $name] ? [dict get $again $name] : "missing"}] here against $value in [file join $folder run.log]"
        }
    }
    if {![file isfile [file join $out write_back.txt]]} {
        fail "[file join $out write_back.txt]: ngspice wrote no waveforms"
    }
    puts "wrote [file join $out write_back.txt]; [join [lmap {name value} $again {list $name = $value}] {, }] as in the run"
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    try {
        waves::main $::argv
    } trap INPUT {message} {
        puts stderr "write_back_waves: $message"
        exit 1
    }
}
