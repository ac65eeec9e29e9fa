# Write bitline energy by hand

namespace eval wbl_energy {
    variable agreement 0.35

    # Lines that the measured cycle of the energy bench charges from VDDWB. Column 0 holds 0 and
    # column 1 holds 1, so the low-swing array lifts WBLN0 and WBL1 and the peer discharges and
    # precharges WBL0 and WBLN1.
    variable charged {array {wbln0 wbl1} peer {wbl0 wbln1}}

    # Zero-bias capacitance of a source or drain in the kit's typical models: bottom (F/m2),
    # sidewall (F/m), gate-edge sidewall (F/m) and gate overlap (F/m)
    variable devices {
        sky130_fd_pr__nfet_01v8     {1.35e-3 3.67354e-11 2.38233e-10 2.44907e-10}
        sky130_fd_pr__nfet_01v8_lvt {1.21e-3 3.23031e-11 1.79529e-10 2.39289e-10}
        sky130_fd_pr__pfet_01v8     {7.408e-4 9.92627e-11 2.40058e-10 5.24893e-11}
        sky130_fd_pr__pfet_01v8_lvt {7.711e-4 9.19482e-11 2.40058e-10 2.0e-11}
    }
}

proc wbl_energy::fail {message} {
    return -code error -errorcode {INPUT WBL_ENERGY} $message
}

proc wbl_energy::text_of {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Read the named figures of a bench log; each must be printed, and printed alike if twice
proc wbl_energy::figures {path names} {
    set found {}
    foreach line [split [text_of $path] \n] {
        if {![regexp {^\s*([a-z_0-9]+)\s*=\s*(\S+)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            fail "$path: $name = $value is not a number"
        }
        if {[dict exists $found $name] && [dict get $found $name] != $value} {
            fail "$path: $name printed as [dict get $found $name] and as $value"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$path: no $name"
        }
    }
    return $found
}

# Split a netlist into capacitors, resistors and devices
proc wbl_energy::elements {path} {
    set capacitors {}
    set resistors {}
    set transistors {}
    set number 0
    foreach line [split [text_of $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* .}} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        switch -- [string toupper [string index $line 0]] {
            C {
                lassign $fields name first second value
                if {[llength $fields] != 4 || ![string is double -strict $value]} {
                    fail "$path:$number: unparsed capacitor: $line"
                }
                lappend capacitors $first $second $value
            }
            R {
                if {[llength $fields] != 4} {
                    fail "$path:$number: unparsed resistor: $line"
                }
                lappend resistors [lindex $fields 1] [lindex $fields 2]
            }
            X {
                set parameters {}
                foreach field [lrange $fields 6 end] {
                    if {![regexp {^([a-z]+)=(\S+)$} $field -> key value] || ![string is double -strict $value]} {
                        fail "$path:$number: unparsed device parameter $field"
                    }
                    dict set parameters $key $value
                }
                if {[llength $fields] < 6} {
                    fail "$path:$number: unparsed device: $line"
                }
                lappend transistors [lrange $fields 1 5] $parameters $number
            }
            default {
                fail "$path:$number: unparsed line: $line"
            }
        }
    }
    return [list $capacitors $resistors $transistors]
}

# Pieces of a net: every node named NET or NET__*, and every node that resistors join to them
proc wbl_energy::pieces {net nodes resistors} {
    set members [dict create]
    foreach node $nodes {
        if {$node eq $net || [string first ${net}__ $node] == 0} {
            dict set members $node 1
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach {first second} $resistors {
            if {[dict exists $members $first] != [dict exists $members $second]} {
                dict set members $first 1
                dict set members $second 1
                set grown 1
            }
        }
    }
    return $members
}

# Zero-bias capacitance of one source or drain
proc wbl_energy::terminal {model parameters side where} {
    variable devices
    if {![dict exists $devices $model]} {
        fail "$where: no junction figures for $model"
    }
    lassign [dict get $devices $model] bottom sidewall gate_edge overlap
    foreach key [list w a$side p$side] {
        if {![dict exists $parameters $key]} {
            fail "$where: no $key"
        }
    }
    set width [expr {[dict get $parameters w] * 1e-6}]
    set area [expr {[dict get $parameters a$side] * 1e-12}]
    set perimeter [expr {[dict get $parameters p$side] * 1e-6}]
    return [expr {$area * $bottom + ($perimeter - $width) * $sidewall + $width * ($gate_edge + $overlap)}]
}

# Wiring and device capacitance of each line; return a dict of line to {wiring devices count}
proc wbl_energy::lines {path names} {
    lassign [elements $path] capacitors resistors transistors
    set nodes [dict create]
    foreach {first second value} $capacitors {
        dict set nodes $first 1
        dict set nodes $second 1
    }
    foreach {first second} $resistors {
        dict set nodes $first 1
        dict set nodes $second 1
    }
    foreach {terminals parameters number} $transistors {
        foreach node [lrange $terminals 0 3] {
            dict set nodes $node 1
        }
    }
    set nodes [dict keys $nodes]

    set result {}
    foreach name $names {
        set members [pieces $name $nodes $resistors]
        if {![dict size $members]} {
            fail "$path: no net $name"
        }

        # Sum the capacitors from the line to anything else
        set wiring 0.0
        foreach {first second value} $capacitors {
            if {[dict exists $members $first] != [dict exists $members $second]} {
                set wiring [expr {$wiring + $value}]
            }
        }
        if {$wiring <= 0} {
            fail "$path: no capacitor on $name"
        }

        # Add the sources and drains on the line
        set junctions 0.0
        set count 0
        foreach {terminals parameters number} $transistors {
            lassign $terminals drain gate source bulk model
            if {[dict exists $members $gate] || [dict exists $members $bulk]} {
                fail "$path:$number: a gate or body on $name"
            }
            foreach node [list $drain $source] side {d s} {
                if {[dict exists $members $node]} {
                    set junctions [expr {$junctions + [terminal $model $parameters $side $path:$number]}]
                    incr count
                }
            }
        }
        dict set result $name [list $wiring $junctions $count]
    }
    return $result
}

# Work out the hand figures and how far the bench is from them
proc wbl_energy::measure {log array_netlist peer_netlist vdd} {
    variable charged
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "VDD $vdd is not a positive number"
    }
    set bench [figures $log {wbl_fj peer_wbl_fj rise_mv}]
    set rise [expr {[dict get $bench rise_mv] / 1000.0}]
    if {$rise <= 0} {
        fail "$log: rise_mv = [dict get $bench rise_mv] is not positive"
    }

    set report {}
    set figures {}
    foreach scheme {array peer} path [list $array_netlist $peer_netlist] {
        set capacitance [lines $path [dict get $charged $scheme]]
        set total 0.0
        set wired 0.0
        dict for {name value} $capacitance {
            lassign $value wiring junctions count
            lappend report [format "%s %s: %.2f fF wiring and %.2f fF in %d sources and drains" \
                $scheme $name [expr {$wiring * 1e15}] [expr {$junctions * 1e15}] $count]
            set total [expr {$total + $wiring + $junctions}]
            set wired [expr {$wired + $wiring}]
        }
        set lines [dict size $capacitance]
        dict set figures ${scheme}_ff [expr {$total / $lines * 1e15}]
        dict set figures ${scheme}_wiring_ff [expr {$wired / $lines * 1e15}]
    }

    # Energy per column: the peer swings one line fully, the array lifts one by the rise
    dict set figures hand_wbl_fj [expr {[dict get $figures array_ff] * $vdd * $rise}]
    dict set figures hand_peer_wbl_fj [expr {[dict get $figures peer_ff] * $vdd * $vdd}]
    dict set figures hand_wbl_ratio [expr {[dict get $figures hand_wbl_fj] / [dict get $figures hand_peer_wbl_fj]}]
    dict set figures wiring_peer_wbl_fj [expr {[dict get $figures peer_wiring_ff] * $vdd * $vdd}]
    foreach {name hand} {wbl_fj hand_wbl_fj peer_wbl_fj hand_peer_wbl_fj} {
        dict set figures ${name}_off_pct [expr {([dict get $bench $name] / [dict get $figures $hand] - 1) * 100}]
    }
    return [list $report $figures]
}

proc wbl_energy::main {arguments} {
    variable agreement
    if {[llength $arguments] != 4} {
        fail "usage: tclsh tools/wbl_energy.tcl LOG ARRAY_NETLIST PEER_NETLIST VDD"
    }

    # Print only after every input has passed
    lassign [measure {*}$arguments] report figures
    foreach line $report {
        puts $line
    }
    foreach name {array_ff peer_ff peer_wiring_ff hand_wbl_fj hand_peer_wbl_fj hand_wbl_ratio
                  wiring_peer_wbl_fj wbl_fj_off_pct peer_wbl_fj_off_pct} {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }

    # Judge both figures
    set off {}
    foreach name {wbl_fj peer_wbl_fj} {
        set percent [dict get $figures ${name}_off_pct]
        if {abs($percent) > $agreement * 100} {
            lappend off [format "%s is %+.1f%% from the hand figure" $name $percent]
        }
    }
    if {[llength $off]} {
        return -code error -errorcode {DISAGREE WBL_ENERGY} [join $off ", "]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    try {
        wbl_energy::main $::argv
    } trap INPUT {message} {
        puts stderr "wbl_energy: $message"
        exit 1
    } trap DISAGREE {message} {
        puts "wbl_energy: $message, more than [expr {$wbl_energy::agreement * 100}]%"
        exit 3
    }
}
