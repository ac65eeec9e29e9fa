# Test helpers

namespace eval test {
    variable passed 0
    variable failed 0
    variable missed 0
    variable listed {}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Read the cases that are known to fail
proc test::load_misses {} {
    variable listed
    variable root
    set path [file join $root tests misses]
    if {![file exists $path]} { return }
    set stream [open $path]
    foreach line [split [read $stream] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        lappend listed [lindex $line 0]
    }
    close $stream
}
test::load_misses

# Record one case; a listed miss is printed but does not fail the run
proc test::check {name ok {why ""}} {
    variable passed
    variable failed
    variable missed
    variable listed
    if {$ok} {
        incr passed
        puts "ok    $name"
    } elseif {$name in $listed} {
        incr missed
        puts "MISS  $name: $why (listed in tests/misses)"
    } else {
        incr failed
        puts "FAIL  $name: $why"
    }
    flush stdout
}

proc test::near {name got want tolerance {unit ""}} {
    set ok [expr {[string is double -strict $got] && abs($got - $want) <= $tolerance}]
    test::check $name $ok "got $got$unit, want $want$unit within $tolerance$unit"
}

# Run a command line; return {exit-code output}
proc test::run {args} {
    set code [catch {exec {*}$args 2>@1} output options]
    if {$code} {
        set status [lindex [dict get $options -errorcode] 0]
        if {$status eq "CHILDSTATUS"} {
            return [list [lindex [dict get $options -errorcode] 2] $output]
        }
        return [list 1 $output]
    }
    return [list 0 $output]
}

# Find "name = number" in text
proc test::figure {text name} {
    if {[regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
        return $value
    }
    return ""
}

# Print the count, leave it for tests/run.tcl, and exit non-zero on a failure
proc test::finish {} {
    variable passed
    variable failed
    variable missed
    variable root
    puts "$passed passed, $failed failed, $missed listed misses"
    set folder [file join $root build test]
    file mkdir $folder
    set name [file rootname [file tail $::argv0]]
    set stream [open [file join $folder $name.count] w]
    puts $stream "$passed $failed $missed"
    close $stream
    exit [expr {$failed > 0}]
}

# Problems with a tool's refusal of a broken input: the exit code that expected gives, one line
# starting "TOOL: " with the expected message, and no figure matching figure_pattern
proc test::refusal_problems {tool expected code output figure_pattern} {
    set problems {}
    if {$code != [dict get $expected exit]} {
        lappend problems "exit $code, want [dict get $expected exit]"
    }
    if {[llength [split $output \n]] != 1 || ![string match "$tool: *" $output]} {
        lappend problems "want a one-line message, got: $output"
    }
    if {[string first [dict get $expected message] $output] < 0} {
        lappend problems "message lacks '[dict get $expected message]': $output"
    }
    if {[regexp $figure_pattern $output]} {
        lappend problems "printed a figure: $output"
    }
    return $problems
}

# Read the settings and figures of an expected file over DEFAULTS
proc test::read_expected {path defaults} {
    set expected $defaults
    set stream [open $path]
    foreach line [split [read $stream] \n] {
        if {[regexp {^\s*([a-z_0-9]+)\s*=\s*(.*?)\s*$} $line -> name value]} {
            dict set expected $name $value
        }
    }
    close $stream
    return $expected
}

proc test::text_of {path} {
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

# Expect SCRIPT, run in the caller, to fail with ERRORCODE and a message holding WORDS
proc test::refused {label errorcode name script words} {
    set code [catch {uplevel 1 $script} message options]
    set trapped [expr {$code == 1 && [lindex [dict get $options -errorcode] 0] eq $errorcode}]
    test::check "$label: $name is refused" [expr {$trapped && [string first $words $message] >= 0}] "code $code: $message"
}

# Copy the corner's section of the kit's library with absolute include paths. ngspice takes
# about 4 s longer to read the same models through .lib, in every run.
proc test::corner_section {models process} {
    set folder [file dirname $models]
    set lines {}
    set inside 0
    foreach line [split [test::text_of $models] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line -> name]} {
            set inside [expr {$name eq $process}]
        } elseif {$inside && [regexp -nocase {^\.endl} $line]} {
            break
        } elseif {$inside && [regexp -nocase {^\.include\s+["']?([^"'\s]+)} $line -> path]} {
            lappend lines ".include [file join $folder $path]"
        } elseif {$inside} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "no section $process in $models"
    }
    return $lines
}

# Write an ngspice deck into FOLDER that loads the kit's models at a corner and includes FILES
proc test::deck {folder process temp vdd files} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $models]} {
        error "no model library at $models"
    }
    file delete -force $folder
    file mkdir $folder
    set stream [open [file join $folder .spiceinit] w]
    puts $stream "set num_threads=1\nset ng_nomodcheck"
    close $stream
    set stream [open [file join $folder deck.sp] w]
    puts $stream "* [file tail $folder] at $process, $temp C, $vdd V"
    puts $stream [join [test::corner_section $models $process] \n]
    puts $stream ".temp $temp"
    foreach path $files {
        puts $stream ".include [file normalize $path]"
    }
    puts $stream ".param vdd=$vdd"
    puts $stream ".end"
    close $stream
}

# Start ngspice on the deck in FOLDER; return a channel that test::finish_run reads to the end
proc test::start_run {folder} {
    global env
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    set start [pwd]
    cd $folder
    set channel [open "|ngspice -b deck.sp 2>@1" r]
    cd $start
    return $channel
}

# Wait for a run; return {ok log} where ok is 0 on an error or a non-zero exit
proc test::finish_run {channel folder} {
    set log [read $channel]
    set ok [expr {![catch {close $channel}]}]
    set stream [open [file join $folder run.log] w]
    puts -nonewline $stream $log
    close $stream
    # A failed measure is no run error; the test reads the missing figure itself
    foreach line [split $log \n] {
        if {[regexp {^\s*(Error|ERROR|Fatal)\y} $line] && ![regexp {^\s*Error: measure\s} $line]} {
            set ok 0
        }
    }
    return [list $ok $log]
}

# Copy a bench and every file it includes by a relative path into FOLDER, under the same paths,
# so that a patch can change any of them; return the copied paths
proc test::copy_bench {deck folder} {
    set copied {}
    set waiting [list $deck]
    while {[llength $waiting]} {
        set waiting [lassign $waiting path]
        if {$path in $copied} {
            continue
        }
        lappend copied $path
        file mkdir [file join $folder [file dirname $path]]
        file copy -force $path [file join $folder $path]
        foreach line [split [test::text_of $path] \n] {
            if {[regexp -nocase {^\s*\.include\s+["']?([^"'\s]+)} $line -> name]
                && [file pathtype $name] eq "relative"} {
                lappend waiting [file join [file dirname $path] $name]
            }
        }
    }
    return $copied
}

# Count the columns that read back wrong from the printed GRBL levels, given what each must read
# (1 for a GRBL that ends above half of VDD); return "" when a level is missing
proc test::recount {log expected vdd} {
    set count 0
    foreach column {0 1} want $expected {
        set level [test::figure $log grbl${column}_mv]
        if {![string is double -strict $level]} {
            return ""
        }
        set reads [expr {$level > 500.0 * $vdd}]
        incr count [expr {$reads != $want}]
    }
    return $count
}

# Write the decks of DECKS (name, process, temperature, files) at VDD, each in its folder in RUNS
proc test::write_decks {runs vdd decks} {
    foreach {name process temp files} $decks {
        test::deck [file join $runs $name] $process $temp $vdd $files
    }
}

# Run the decks of DECKS in RUNS side by side, one thread each, and fill the caller's arrays
# OK_NAME and LOG_NAME by deck name
proc test::run_decks {runs decks ok_name log_name} {
    upvar 1 $ok_name ok $log_name log
    set channels {}
    foreach {name process temp files} $decks {
        dict set channels $name [test::start_run [file join $runs $name]]
    }
    foreach {name process temp files} $decks {
        lassign [test::finish_run [dict get $channels $name] [file join $runs $name]] ok($name) log($name)
        puts "  $name finished at $process, $temp C"
        flush stdout
    }
}
