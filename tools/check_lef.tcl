# LEF read check in OpenROAD

namespace eval check_lef {}

# Stop with a message about the input
proc check_lef::fail {message} {
    return -code error -errorcode {INPUT LEF} $message
}

# Ports of the first subcircuit of a SPICE file, with its name first
proc check_lef::schematic_ports {path} {
    if {![file isfile $path]} {
        fail "$path: no such schematic"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {![regexp -line -nocase {^\.subckt\s+(.*)$} $text -> words]} {
        fail "$path: no .subckt line"
    }
    return $words
}

# Direction and use that a port of the local array must have in the LEF
proc check_lef::kind {port} {
    switch -glob -- $port {
        GRBL* { return {OUTPUT SIGNAL} }
        VDD - VDDWB { return {INOUT POWER} }
        VSS { return {INOUT GROUND} }
        default { return {INPUT SIGNAL} }
    }
}

# Read the technology LEF and LEF into OpenROAD; return what it printed and its exit code
proc check_lef::read_in_openroad {technology lef macro} {
    if {[auto_execok openroad] eq ""} {
        fail "openroad is not on the PATH"
    }
    set script [string map [list @TECHNOLOGY@ [list $technology] @LEF@ [list $lef] @MACRO@ [list $macro]] {
        read_lef @TECHNOLOGY@
        read_lef @LEF@
        set master [[ord::get_db] findMaster @MACRO@]
        if {$master eq "NULL" || $master eq ""} {
            puts "NO MACRO"
        } else {
            set units [[[ord::get_db] getTech] getDbUnitsPerMicron]
            puts "MACRO [$master getName] [$master getType] [expr {double([$master getWidth]) / $units}] [expr {double([$master getHeight]) / $units}]"
            foreach term [$master getMTerms] {
                puts "PIN [$term getName] [$term getIoType] [$term getSigType]"
            }
        }
    }]
    set stream [file tempfile script_path check_lef.tcl]
    puts $stream $script
    close $stream
    set code [catch {exec openroad -no_init -no_splash -exit $script_path 2>@1} output]
    file delete $script_path
    return [list $code $output]
}

# Check one LEF against its schematic; return the lines to print
proc check_lef::check {technology lef schematic} {
    foreach path [list $technology $lef] {
        if {![file isfile $path]} {
            fail "$path: no such file"
        }
    }
    set ports [lassign [schematic_ports $schematic] macro]
    lassign [read_in_openroad $technology $lef $macro] code output

    # Fail on any warning or error, and on an exit other than 0. The file names are taken out
    # first, so that a folder named for an error does not count as one.
    set problems {}
    foreach line [split [string map [list $technology TECHNOLOGY $lef LEF] $output] \n] {
        if {[regexp -nocase {warning|error} $line]} {
            lappend problems $line
        }
    }
    if {$code} {
        lappend problems "openroad did not exit cleanly"
    }
    if {[llength $problems]} {
        fail "$lef: [join $problems {; }]"
    }

    # Compare the macro with the schematic's ports, in order
    if {![regexp -line {^MACRO (\S+) (\S+) (\S+) (\S+)$} $output -> name type width height]} {
        fail "$lef: OpenROAD found no macro $macro"
    }
    if {$type ne "BLOCK"} {
        fail "$lef: $macro is of class $type, not BLOCK"
    }
    set pins [regexp -all -inline -line {^PIN (\S+) (\S+) (\S+)$} $output]
    set names [lmap {line pin direction use} $pins {set pin}]
    if {$names ne $ports} {
        fail "$lef: pins [join $names] differ from the schematic's ports [join $ports]"
    }
    foreach {line pin direction use} $pins {
        if {[list $direction $use] ne [kind $pin]} {
            fail "$lef: pin $pin is $direction $use, not [kind $pin]"
        }
    }
    return [list "lef: $macro read by OpenROAD with no warning, $width by $height um" \
        "lef: [llength $names] pins in the schematic's order, with their directions and uses"]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh tools/check_lef.tcl TECHNOLOGY_LEF LEF SCHEMATIC"
        exit 1
    }
    try {
        puts [join [check_lef::check {*}$::argv] \n]
    } trap INPUT {message} {
        puts stderr "check_lef: $message"
        exit 1
    }
}
