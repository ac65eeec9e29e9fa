# Magic ports of the arrays

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root

# Class and use that Magic must give a port of an array
proc kind {port} {
    switch -glob -- $port {
        GRBL* { return {output signal} }
        VDD - VDDWB { return {bidirectional power} }
        VSS { return {bidirectional ground} }
        default { return {input signal} }
    }
}

# Ports of a .mag file as {number name class use ...}, sorted by number
proc mag_ports {path} {
    set ports {}
    set name ""
    foreach line [split [test::text_of $path] \n] {
        if {[regexp {^flabel \S+ (?:\S+ ){10}(\S+)$} $line -> label]} {
            set name $label
        } elseif {[regexp {^port (\d+) \S+ (\S+) (\S+)$} $line -> number use class]} {
            lappend ports [list $number $name $class $use]
        }
    }
    return [concat {*}[lsort -integer -index 0 $ports]]
}

foreach cell {local_array_16x2 local_array_16x8 peer_array_16x2 peer_array_16x8} {
    puts "reading the ports of build/mag/$cell.mag"
    regexp -line {^\.subckt \S+ (.*)$} [test::text_of cells/$cell.spice] -> line
    set ports [lrange $line 0 end]
    set found [mag_ports build/mag/$cell.mag]

    set names [lmap {number name class use} $found {set name}]
    test::check "ports: $cell has the schematic's ports in its order" [expr {$names eq $ports}] \
        "layout [join $names], schematic [join $ports]"

    set numbers [lmap {number name class use} $found {set number}]
    set wanted {}
    for {set index 1} {$index <= [llength $ports]} {incr index} {
        lappend wanted $index
    }
    test::check "ports: $cell numbers its ports from 1 without a gap" [expr {$numbers eq $wanted}] "numbers [join $numbers]"

    set wrong {}
    foreach {number name class use} $found {
        if {[list $class $use] ne [kind $name]} {
            lappend wrong "$name $class $use"
        }
    }
    test::check "ports: $cell gives every port its class and use" [expr {$wrong eq ""}] [join $wrong "; "]
}

test::finish
