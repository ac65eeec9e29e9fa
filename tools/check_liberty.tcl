# Liberty view check

namespace eval check_liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Groups that each group can hold, as the characteriser writes them
    variable inside {
        {} {library}
        library {operating_conditions lu_table_template type cell}
        cell {leakage_power bus pin pg_pin}
        bus {timing}
        pin {timing}
        timing {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint}
    }
}

proc check_liberty::fail {message} {
    return -code error -errorcode {CHECK_LIBERTY} $message
}

# Read the statements of a file; return {line text} pairs
proc check_liberty::statements {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    # Blank out comments, keeping their newlines so that line numbers hold
    while {[set start [string first /* $text]] >= 0} {
        set end [string first */ $text [expr {$start + 2}]]
        if {$end < 0} {
            set line [expr {[regexp -all \n [string range $text 0 $start]] + 1}]
            fail "$path:$line: comment is never closed"
        }
        set comment [string range $text $start [expr {$end + 1}]]
        set text [string replace $text $start [expr {$end + 1}] [regsub -all {[^\n]} $comment ""]]
    }

    # Join lines continued by a backslash
    set result {}
    set pending ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$pending eq ""} {
            set first $number
        }
        if {[string index $line end] eq "\\"} {
            append pending [string range $line 0 end-1] " "
            continue
        }
        append pending $line
        if {[string trim $pending] ne ""} {
            lappend result [list $first [string trim $pending]]
        }
        set pending ""
    }
    if {$pending ne ""} {
        fail "$path:$first: line continued past the end of the file"
    }
    return $result
}

# Build the group tree of a file; every group is a dict of type, name, line, attributes and groups
proc check_liberty::tree {path} {
    variable inside
    set stack [list [dict create type {} name {} line 0 attributes {} groups {}]]
    foreach statement [statements $path] {
        lassign $statement line text
        set parent [lindex $stack end]
        set parent_type [dict get $parent type]
        if {[regexp {^([A-Za-z_]\w*)\s*\(([^()]*)\)\s*\{$} $text -> type name]} {
            set name [string trim $name " \""]
            if {$type ni [dict get $inside $parent_type]} {
                if {$parent_type eq ""} {
                    fail "$path:$line: $type ($name) is outside the library group"
                }
                if {$type in [dict keys $inside] || [lsearch -exact [concat {*}[dict values $inside]] $type] >= 0} {
                    fail "$path:$line: $type ($name) cannot be inside $parent_type ([dict get $parent name])\
                        opened at line [dict get $parent line]"
                }
                fail "$path:$line: unknown group $type ($name)"
            }
            lappend stack [dict create type $type name $name line $line attributes {} groups {}]
        } elseif {$text eq "\}"} {
            if {[llength $stack] == 1} {
                fail "$path:$line: closing brace without an open group"
            }
            set group [lindex $stack end]
            set stack [lrange $stack 0 end-1]
            set parent [lindex $stack end]
            dict lappend parent groups $group
            lset stack end $parent
        } elseif {[regexp {^([A-Za-z_]\w*)\s*:\s*([^;]*[^;\s])\s*;$} $text -> name value]
                || [regexp {^([A-Za-z_]\w*)\s*(\(.*\))\s*;$} $text -> name value]} {
            if {$parent_type eq ""} {
                fail "$path:$line: attribute $name is outside the library group"
            }
            if {[string index $value 0] ne "("} {
                set value [string trim $value \"]
            }
            dict lappend parent attributes [list $name $value $line]
            lset stack end $parent
        } else {
            fail "$path:$line: cannot read '$text'"
        }
    }
    if {[llength $stack] > 1} {
        set group [lindex $stack end]
        fail "$path:[dict get $group line]: [dict get $group type] ([dict get $group name]) is never closed"
    }
    set libraries [dict get [lindex $stack 0] groups]
    if {[llength $libraries] != 1} {
        fail "$path: want one library group, found [llength $libraries]"
    }
    return [lindex $libraries 0]
}

# Attribute of a group as {value line}, or the default when it is absent and a default is given
proc check_liberty::attribute {path group name args} {
    foreach entry [dict get $group attributes] {
        if {[lindex $entry 0] eq $name} {
            return [lrange $entry 1 2]
        }
    }
    if {[llength $args]} {
        return [list [lindex $args 0] [dict get $group line]]
    }
    fail "$path:[dict get $group line]: [dict get $group type] ([dict get $group name]) has no $name"
}

proc check_liberty::number {path group name} {
    lassign [attribute $path $group $name] value line
    if {![string is double -strict $value]} {
        fail "$path:$line: $name '$value' is not a number"
    }
    return $value
}

proc check_liberty::subgroups {group type} {
    lmap child [dict get $group groups] {
        if {[dict get $child type] ne $type} { continue }
        set child
    }
}

# Rows of numbers of a complex attribute such as ("0.1, 0.4", "1, 2")
proc check_liberty::rows {path line name value} {
    set rest [string trim [string range $value 1 end-1]]
    set rows {}
    while {$rest ne ""} {
        if {![regexp {^"([^"]*)"\s*(,\s*|$)(.*)$} $rest -> row comma rest]
                || ($comma ne "" && $rest eq "")} {
            fail "$path:$line: $name is not a list of quoted rows: $value"
        }
        set numbers {}
        foreach entry [split $row ,] {
            set entry [string trim $entry]
            if {![string is double -strict $entry]} {
                fail "$path:$line: $name holds '$entry', which is not a number"
            }
            lappend numbers $entry
        }
        lappend rows $numbers
    }
    if {![llength $rows]} {
        fail "$path:$line: $name is empty"
    }
    return $rows
}

proc check_liberty::index {path template name} {
    lassign [attribute $path $template $name] value line
    set rows [rows $path $line $name $value]
    if {[llength $rows] != 1} {
        fail "$path:$line: $name of template [dict get $template name] has [llength $rows] rows, want one"
    }
    set numbers [lindex $rows 0]
    for {set i 1} {$i < [llength $numbers]} {incr i} {
        if {[lindex $numbers $i] <= [lindex $numbers $i-1]} {
            fail "$path:$line: $name of template [dict get $template name] does not rise"
        }
    }
    return $numbers
}

proc check_liberty::parse {path} {
    set library [tree $path]
    set result [dict create library [dict get $library name]]

    # Read the operating point
    dict set result voltage [number $path $library nom_voltage]
    dict set result temperature [number $path $library nom_temperature]
    lassign [attribute $path $library default_operating_conditions ""] conditions line
    if {$conditions ne ""} {
        set found 0
        foreach group [subgroups $library operating_conditions] {
            if {[dict get $group name] ne $conditions} { continue }
            set found 1
            foreach {name nominal} {voltage nom_voltage temperature nom_temperature} {
                if {[number $path $group $name] != [dict get $result $name]} {
                    fail "$path:[dict get $group line]: $name of $conditions differs from $nominal"
                }
            }
        }
        if {!$found} {
            fail "$path:$line: no operating_conditions ($conditions)"
        }
    }

    # Read the templates and bus types
    set templates {}
    foreach group [subgroups $library lu_table_template] {
        set template {}
        foreach name {variable_1 variable_2} {
            dict set template $name [lindex [attribute $path $group $name] 0]
        }
        foreach name {index_1 index_2} {
            dict set template $name [index $path $group $name]
        }
        dict set templates [dict get $group name] $template
    }
    dict set result templates $templates
    set types {}
    foreach group [subgroups $library type] {
        set width [number $path $group bit_width]
        set from [number $path $group bit_from]
        set to [number $path $group bit_to]
        if {![string is integer -strict $width] || $width < 1 || $from != $width - 1 || $to != 0} {
            fail "$path:[dict get $group line]: type [dict get $group name] must run from bit [expr {$width - 1}]\
                down to 0, not from $from to $to"
        }
        dict set types [dict get $group name] $width
    }

    # Find the cell
    set cells [subgroups $library cell]
    if {[llength $cells] != 1} {
        fail "$path:[dict get $library line]: want one cell, found [llength $cells]"
    }
    set cell [lindex $cells 0]
    dict set result cell [dict get $cell name]
    dict set result area [number $path $cell area]

    # Read the pins and their tables
    set pins {}
    set names {}
    set tables {}
    set pg_types {}
    foreach group [dict get $cell groups] {
        set kind [dict get $group type]
        set name [dict get $group name]
        if {$kind eq "leakage_power"} {
            continue
        }
        if {$name in $names} {
            fail "$path:[dict get $group line]: pin $name appears twice"
        }
        lappend names $name
        if {$kind eq "pg_pin"} {
            lappend pins [list $name 1 pg]
            dict set pg_types $name [lindex [attribute $path $group pg_type] 0]
            continue
        }
        set width 1
        if {$kind eq "bus"} {
            lassign [attribute $path $group bus_type] type line
            if {![dict exists $types $type]} {
                fail "$path:$line: bus $name has an unknown bus_type $type"
            }
            set width [dict get $types $type]
        }
        lassign [attribute $path $group direction] direction line
        if {$direction ni {input output inout}} {
            fail "$path:$line: pin $name has direction '$direction'"
        }
        lappend pins [list $name $width $direction]

        foreach timing [subgroups $group timing] {
            lassign [attribute $path $timing related_bus_pins ""] related
            if {$related eq ""} {
                lassign [attribute $path $timing related_pin] related
            }
            lassign [attribute $path $timing timing_type combinational] timing_type
            foreach table [dict get $timing groups] {
                set template [dict get $table name]
                set table_line [dict get $table line]
                if {![dict exists $templates $template]} {
                    fail "$path:$table_line: [dict get $table type] of $name names an unknown template '$template'"
                }
                foreach entry [dict get $table attributes] {
                    if {[lindex $entry 0] ne "values"} {
                        fail "$path:[lindex $entry 2]: [dict get $table type] of $name holds [lindex $entry 0],\
                            but its indices must come from the template"
                    }
                }
                lassign [attribute $path $table values] value line
                set values [rows $path $line values $value]
                set want_rows [llength [dict get $templates $template index_1]]
                set want_columns [llength [dict get $templates $template index_2]]
                if {[llength $values] != $want_rows} {
                    fail "$path:$line: [dict get $table type] of $name has [llength $values] rows,\
                        want $want_rows for index_1 of $template"
                }
                set row_number 0
                foreach row $values {
                    incr row_number
                    if {[llength $row] != $want_columns} {
                        fail "$path:$line: [dict get $table type] of $name has [llength $row] values in row\
                            $row_number, want $want_columns for index_2 of $template"
                    }
                }
                lappend tables [dict create pin $name related $related timing_type $timing_type \
                    kind [dict get $table type] template $template values $values]
            }
        }
    }
    dict set result pins $pins
    dict set result pg_types $pg_types
    dict set result tables $tables
    return $result
}

# Take a parsed library, or parse the file it names
proc check_liberty::library_of {library} {
    if {[file isfile $library]} {
        return [parse $library]
    }
    if {[catch {dict exists $library tables} found] || !$found} {
        fail "not a parsed library and no such file: [string range $library 0 60]"
    }
    return $library
}

proc check_liberty::table_at {library pin related timing_type kind i j} {
    set library [library_of $library]
    foreach table [dict get $library tables] {
        if {[dict get $table pin] ne $pin || [dict get $table related] ne $related
                || [dict get $table timing_type] ne $timing_type || [dict get $table kind] ne $kind} {
            continue
        }
        set template [dict get $library templates [dict get $table template]]
        set values [dict get $table values]
        if {![string is integer -strict $i] || ![string is integer -strict $j]
                || $i < 0 || $j < 0 || $i >= [llength $values] || $j >= [llength [lindex $values 0]]} {
            fail "$kind of $pin from $related ($timing_type) has no entry $i, $j"
        }
        return [list [lindex $values $i $j] [lindex [dict get $template index_1] $i] \
            [lindex [dict get $template index_2] $j]]
    }
    fail "[dict get $library library]: no $kind table of $pin from $related ($timing_type)"
}

# Find a table of the parsed library
proc check_liberty::table_of {library pin related timing_type kinds} {
    foreach table [dict get $library tables] {
        if {[dict get $table pin] eq $pin && [dict get $table related] eq $related
                && [dict get $table timing_type] eq $timing_type && [dict get $table kind] in $kinds} {
            return $table
        }
    }
    fail "[dict get $library library]: no [join $kinds { or }] table of $pin from $related ($timing_type)"
}

# First index value of a template for a variable of the table
proc check_liberty::first_index {library table variable} {
    set template [dict get $library templates [dict get $table template]]
    foreach number {1 2} {
        if {[dict get $template variable_$number] eq $variable} {
            return [lindex [dict get $template index_$number] 0]
        }
    }
    fail "template [dict get $table template] has no variable $variable"
}

# Write a Verilog netlist that holds one instance of the cell
proc check_liberty::wrapper {library} {
    set cell [dict get $library cell]
    set names {}
    set declarations {}
    set connections {}
    foreach pin [dict get $library pins] {
        lassign $pin name width direction
        if {$direction eq "pg"} {
            continue
        }
        lappend names $name
        set range [expr {$width > 1 ? "\[[expr {$width - 1}]:0\] " : ""}]
        lappend declarations "  $direction $range$name;"
        lappend connections ".$name\($name\)"
    }
    return [join [list "module ${cell}_wrapper ([join $names {, }]);" {*}$declarations \
        "  $cell array ([join $connections {, }]);" endmodule ""] \n]
}

# Fail on any warning or error in a tool's output, with the file name taken out first so that a
# folder named for an error does not count as one
proc check_liberty::clean_output {tool path code output} {
    set problems {}
    foreach line [split $output \n] {
        if {[regexp -nocase {warning|error} [string map [list $path LIBERTY] $line]]} {
            lappend problems [string trim $line]
        }
    }
    if {$code && ![llength $problems]} {
        lappend problems "$tool exited with an error"
    }
    if {[llength $problems]} {
        fail "$path: $tool: [join $problems {; }]"
    }
}

# Read the first figure on the line of a report that ends with LABEL
proc check_liberty::figure {path section text label} {
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string range $line end-[expr {[string length $label] - 1}] end] eq $label
                && [string is double -strict [lindex $line 0]]} {
            return [lindex $line 0]
        }
    }
    fail "$path: sta reported no '$label' in the $section path"
}

proc check_liberty::opensta {path} {
    if {[auto_execok sta] eq ""} {
        fail "$path: sta is not on the PATH"
    }
    set library [parse $path]
    set cell [dict get $library cell]

    # Take the slews and the load at the first index of each table
    set read [table_of $library GRBL RWL combinational {cell_fall cell_rise}]
    set write [table_of $library WD WWL setup_falling {rise_constraint fall_constraint}]
    set read_slew [first_index $library $read input_net_transition]
    set read_load [first_index $library $read total_output_net_capacitance]
    set clock_slew [first_index $library $write related_pin_transition]
    set data_slew [first_index $library $write constrained_pin_transition]

    set stream [file tempfile netlist check_liberty.v]
    puts -nonewline $stream [wrapper $library]
    close $stream
    set script [string map [list @LIBERTY@ [list [file normalize $path]] @NETLIST@ [list $netlist] \
        @TOP@ ${cell}_wrapper @READ_SLEW@ $read_slew @READ_LOAD@ $read_load \
        @CLOCK_SLEW@ $clock_slew @DATA_SLEW@ $data_slew] {
        read_liberty @LIBERTY@
        read_verilog @NETLIST@
        link_design @TOP@
        set_input_transition @READ_SLEW@ [get_ports {RWL[15]}]
        set_load @READ_LOAD@ [get_ports {GRBL[7]}]
        puts "== read"
        report_checks -unconstrained -from [get_ports {RWL[15]}] -to [get_ports {GRBL[7]}] -format full -digits 6
        create_clock -name wwl -period 100 [get_ports {WWL[15]}]
        set_clock_transition @CLOCK_SLEW@ [get_clocks wwl]
        set_input_transition @DATA_SLEW@ [get_ports {WD[7]}]
        set_input_delay 0 -clock wwl [get_ports {WD[7]}]
        puts "== setup"
        report_checks -path_delay max -from [get_ports {WD[7]}] -to [get_pins {array/WD[7]}] -format full -digits 6
        puts "== hold"
        report_checks -path_delay min -from [get_ports {WD[7]}] -to [get_pins {array/WD[7]}] -format full -digits 6
    }]
    set stream [file tempfile script_path check_liberty.tcl]
    puts $stream $script
    close $stream
    set code [catch {exec sta -no_init -exit $script_path 2>@1} output]
    file delete $netlist $script_path
    set output [string map [list $netlist netlist $script_path script [file tail $netlist] netlist \
        [file tail $script_path] script] $output]
    clean_output sta [file normalize $path] $code $output

    # Read the three reports
    if {![regexp {== read\n(.*)== setup\n(.*)== hold\n(.*)$} $output -> read_report setup_report hold_report]} {
        fail "$path: sta printed no reports: $output"
    }
    foreach {section report start end} [list read $read_report "RWL\[15\] (input port)" "GRBL\[7\] (output port)" \
            setup $setup_report "WD\[7\] (input port clocked by wwl)" "array (falling edge-triggered flip-flop clocked by wwl)" \
            hold $hold_report "WD\[7\] (input port clocked by wwl)" "array (falling edge-triggered flip-flop clocked by wwl)"] {
        if {[regexp -line {^No paths found} $report]} {
            fail "$path: sta found no $section path"
        }
        if {[string first "Startpoint: $start" $report] < 0 || [string first "Endpoint: $end" $report] < 0} {
            fail "$path: the $section path does not run from $start to $end"
        }
    }
    set delay [expr {double([figure $path read $read_report "v array/GRBL\[7\] ($cell)"])}]
    foreach section {setup hold} {
        set report [set ${section}_report]
        figure $path $section $report "v array/WWL\[15\] ($cell)"
    }

    # The setup time is subtracted from the clock edge and the hold time added to it
    set setup [expr {-[figure $path setup $setup_report "library setup time"]}]
    set hold [expr {double([figure $path hold $hold_report "library hold time"])}]
    return [dict create delay $delay setup $setup hold $hold]
}

proc check_liberty::yosys {path} {
    if {[auto_execok yosys] eq ""} {
        fail "$path: yosys is not on the PATH"
    }
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set stream [file tempfile netlist check_liberty.v]
    close $stream
    set liberty [file normalize $path]
    set code [catch {exec yosys -p "read_liberty -lib \"$liberty\"; write_verilog -blackboxes \"$netlist\"" 2>@1} output]
    set stream [open $netlist]
    set text [read $stream]
    close $stream
    file delete $netlist
    clean_output yosys $liberty $code [string map [list $netlist netlist] $output]

    # Read the ports of the one module
    set modules [regexp -all -inline -line {^\s*module\s+(\S+)\s*\(} $text]
    if {[llength $modules] != 2} {
        fail "$path: yosys read [expr {[llength $modules] / 2}] modules, want one"
    }
    set ports {}
    foreach {line direction range high low name} [regexp -all -inline -line \
            {^\s*(input|output|inout)\s+(\[(\d+):(\d+)\]\s+)?(\S+);} $text] {
        set width [expr {$range eq "" ? 1 : abs($high - $low) + 1}]
        lappend ports [list $name $width $direction]
    }
    return $ports
}

# Read the macro of a LEF; return its size and its pins, each with direction, use and line
proc check_liberty::read_lef {path macro} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set found 0
    set seen 0
    set size {}
    set pins {}
    set pin ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*MACRO\s+(\S+)\s*$} $line -> name]} {
            set found [expr {$name eq $macro}]
            set seen [expr {$seen || $found}]
        } elseif {!$found} {
            continue
        } elseif {[regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $macro} {
            break
        } elseif {[regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            set size [list $width $height]
        } elseif {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} {
            dict set pins $pin [dict create direction {} use SIGNAL line $number]
        } elseif {$pin ne "" && [regexp {^\s*(DIRECTION|USE)\s+(\S+)\s*;} $line -> key value]} {
            dict set pins $pin [string tolower $key] $value
        } elseif {$pin ne "" && [regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $pin} {
            set pin ""
        }
    }
    if {!$seen} {
        fail "$path: no macro $macro"
    }
    if {[llength $size] != 2 || ![string is double -strict [lindex $size 0]]
            || ![string is double -strict [lindex $size 1]]} {
        fail "$path: macro $macro has no SIZE"
    }
    return [dict create size $size pins $pins]
}

proc check_liberty::against_lef {library lef} {
    set library [library_of $library]
    set cell [dict get $library cell]
    set macro [read_lef $lef $cell]
    set name [dict get $library library]

    # Compare the area
    lassign [dict get $macro size] width height
    set area [expr {$width * $height}]
    if {abs([dict get $library area] - $area) > 0.001} {
        fail "$name: area [dict get $library area] differs from the LEF's $width by $height um ([format %.4f $area] um2)"
    }

    # List the Liberty's bits and supplies
    set bits {}
    foreach pin [dict get $library pins] {
        lassign $pin pin_name pin_width direction
        if {$direction eq "pg"} {
            dict set bits $pin_name [list pg [dict get $library pg_types $pin_name]]
        } elseif {$pin_width == 1} {
            dict set bits $pin_name $direction
        } else {
            for {set bit 0} {$bit < $pin_width} {incr bit} {
                dict set bits "$pin_name\[$bit\]" $direction
            }
        }
    }

    # Compare each LEF pin with its bit
    dict for {pin_name lef_pin} [dict get $macro pins] {
        set use [dict get $lef_pin use]
        set direction [dict get $lef_pin direction]
        set where "$lef:[dict get $lef_pin line]"
        if {![dict exists $bits $pin_name]} {
            fail "$name: LEF pin $pin_name ($where) is not in the Liberty"
        }
        set got [dict get $bits $pin_name]
        if {$use ni {POWER GROUND} && $direction eq ""} {
            fail "$name: LEF pin $pin_name ($where) has no DIRECTION"
        }
        dict unset bits $pin_name
        switch -- $use {
            POWER - GROUND {
                set want [list pg primary_[string tolower $use]]
                if {$got ne $want} {
                    fail "$name: LEF pin $pin_name ($where) is $use, the Liberty has it as [join $got]"
                }
                continue
            }
        }
        if {[string tolower $direction] ne $got} {
            fail "$name: LEF pin $pin_name ($where) is $direction, the Liberty has it as [join $got]"
        }
    }
    if {[dict size $bits]} {
        fail "$name: the LEF has no pin [lindex [dict keys $bits] 0]"
    }
    return [list [dict size [dict get $macro pins]] $area]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    set lef [file join $check_liberty::root views local_array_16x8.lef]
    set files {}
    for {set i 0} {$i < [llength $::argv]} {incr i} {
        if {[lindex $::argv $i] eq "-lef"} {
            set lef [lindex $::argv [incr i]]
        } else {
            lappend files [lindex $::argv $i]
        }
    }
    if {![llength $files] || $lef eq ""} {
        puts stderr "usage: tclsh tools/check_liberty.tcl ?-lef LEF? LIBERTY..."
        exit 1
    }

    set failed 0
    foreach path $files {
        # Run the steps that need the parsed file only when it parsed, and fail them otherwise
        set library ""
        foreach step {parse opensta yosys against_lef} {
            try {
                switch -- $step {
                    parse {
                        set library [check_liberty::parse $path]
                        set line "[llength [dict get $library pins]] pins and [llength [dict get $library tables]] tables"
                    }
                    opensta {
                        if {$library eq ""} { check_liberty::fail "not run, the file did not parse" }
                        set figures [check_liberty::opensta $path]
                        set line "RWL\[15\] to GRBL\[7\] [dict get $figures delay] ns, WD\[7\] setup\
                            [dict get $figures setup] ns and hold [dict get $figures hold] ns"
                    }
                    yosys {
                        set ports [check_liberty::yosys $path]
                        if {$library ne ""} {
                            set parsed [lmap pin [dict get $library pins] {
                                if {[lindex $pin 2] eq "pg"} { continue }
                                set pin
                            }]
                            if {$ports ne $parsed} {
                                check_liberty::fail "yosys ports [join $ports {, }] differ from the parsed pins"
                            }
                        }
                        set line "[llength $ports] ports"
                    }
                    against_lef {
                        if {$library eq ""} { check_liberty::fail "not run, the file did not parse" }
                        lassign [check_liberty::against_lef $library $lef] count area
                        set line "$count pins and $area um2 as in $lef"
                    }
                }
                puts "ok $step $path: $line"
            } trap CHECK_LIBERTY {message} {
                puts "FAIL $step $path: $message"
                set failed 1
            } on error {message} {
                puts "FAIL $step $path: the check stopped: $message"
                set failed 1
            }
            flush stdout
        }
    }
    exit $failed
}
