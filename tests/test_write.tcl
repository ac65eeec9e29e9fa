# Write time post script and write bench tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root

set script tools/write_time.tcl
set cases tests/cases/write
set extracted build/extracted/local_array_16x2.spice
set runs build/test/write
set vdd 1.0
set limit_ns 10.0

# Every figure of a good input, and how close each kind must come to its expected value
set figure_names {write0_ns write1_ns write_ns incomplete wbl_fall0_mv wbl_fall1_mv wbl_fall_mv written_gap_mv wbl_rise_ns}
set tolerances {_ns 0.005 _mv 0.1 incomplete 0}

# Agreement of the tool with the deck's own measures, and of the bitline rise with the hand figure
set meas_agreement 0.02
set hand_agreement 0.35

proc tolerance_of {figure} {
    global tolerances
    dict for {ending tolerance} $tolerances {
        if {[string match *$ending $figure]} {
            return $tolerance
        }
    }
    error "no tolerance for $figure"
}

# Run one case folder and compare the output with its expected file
proc run_case {folder} {
    global script figure_names limit_ns
    set name "write_time [file tail $folder]"
    set path [file join $folder expected]
    if {![file isfile $path]} {
        test::check $name 0 "no expected file"
        return
    }
    set expected [test::read_expected $path {exit 0 absent {}}]
    lassign [test::run [info nameofexecutable] $script $folder] code output
    regsub {\n?child process exited abnormally$} $output "" output

    # Check a broken input
    if {[dict get $expected exit] != 0} {
        set problems [test::refusal_problems write_time $expected $code $output {=\s*[-+0-9.]}]
        test::check $name [expr {$problems eq ""}] [join $problems "; "]
        return
    }

    # Check that a good input prints each figure once and in order, all but its absent ones
    set problems {}
    if {$code != 0} {
        lappend problems "exit $code: $output"
    }
    set printed [lmap line [split $output \n] {lindex [regexp -inline {\S+} $line] 0}]
    set wanted [lmap figure $figure_names {
        if {$figure in [dict get $expected absent]} continue
        set figure
    }]
    if {$printed ne $wanted} {
        lappend problems "printed [join $printed {, }], want [join $wanted {, }]"
    }

    # Compare the figures that the expected file gives
    dict for {figure want} $expected {
        if {$figure ni $figure_names} {
            continue
        }
        set got [test::figure $output $figure]
        if {![string is double -strict $got] || abs($got - $want) > [tolerance_of $figure]} {
            lappend problems "$figure = '$got', want $want"
        } elseif {$figure eq "write_ns" && ($got > $limit_ns) != ($want > $limit_ns)} {
            lappend problems "write_ns = $got is on the other side of the $limit_ns ns limit from $want"
        }
    }

    # Check that write_ns is the greater write, and over the limit when a write does not complete
    set times [lmap figure {write0_ns write1_ns write_ns incomplete} {test::figure $output $figure}]
    lassign $times first second greater incomplete
    if {[string is double -strict $first] && [string is double -strict $second] && [string is double -strict $greater]} {
        if {abs($greater - max($first, $second)) > 0.0015} {
            lappend problems "write_ns = $greater is not the greater of $first and $second"
        }
        if {[string is integer -strict $incomplete] && $incomplete > 0 && $greater <= $limit_ns} {
            lappend problems "write_ns = $greater with $incomplete incomplete writes is not over $limit_ns ns"
        }
    }
    test::check $name [expr {$problems eq ""}] [join $problems "; "]
}

foreach folder [lsort [glob -type d [file join $cases *]]] {
    run_case $folder
}

# Arguments other than one run folder
foreach {name words} [list "no run folder" {} "two run folders" [list $cases/good_data01 $cases/good_data10]] {
    lassign [test::run [info nameofexecutable] $script {*}$words] code output
    test::check "write_time: $name is refused" [expr {$code == 1 && [string match "*usage:*" $output]}] "exit $code: $output"
}

# The deck must write the table in the columns that the tool reads
source $script
set deck [test::text_of benches/write.sp]
set listed {}
if {[regexp {\nwrdata write_cycles\.txt ([^\n]*(?:\n\+[^\n]*)*)} $deck -> list]} {
    set listed [regexp -all -inline {v\([^)]+\)} $list]
}
test::check "write: benches/write.sp writes write_cycles.txt in the tool's columns" \
    [expr {$listed eq [lrange $write_time::names 0 end]}] "deck writes [join $listed { }]"

if {![file exists $extracted]} {
    test::check "write: extracted array present" 0 "$extracted is missing; run make first"
    test::finish
}

# Pull-up devices from LINE to SUPPLY in a subcircuit, as lines of a deck in which every gate is
# at VSS, LINE is node line and SUPPLY is node vddwb; return {lines names}
proc pullup_stack {path subckt line supply} {
    set joined {}
    foreach text [split [test::text_of $path] \n] {
        if {[string index $text 0] eq "+" && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $text 1 end]"
        } else {
            lappend joined $text
        }
    }

    # Take the ports and the p-channel devices of the subcircuit
    set ports {}
    set devices {}
    set inside 0
    foreach text $joined {
        set words [regexp -all -inline {\S+} $text]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $subckt} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$inside && $first eq ".ends"} {
            break
        } elseif {$inside && [string index $first 0] eq "x" && [string match *pfet* [lindex $words 5]]} {
            lappend devices $words
        }
    }
    if {$line ni $ports || $supply ni $ports} {
        error "$path: no subcircuit $subckt with ports $line and $supply"
    }

    # Grow the stack from the line, through the channels, to the supply; other ports end it
    set reached [list $line]
    set stack {}
    set grown 1
    while {$grown} {
        set grown 0
        foreach words $devices {
            if {$words in $stack} {
                continue
            }
            lassign $words name drain gate source bulk
            foreach {near far} [list $drain $source $source $drain] {
                if {$near in $reached && $near ne $supply && ($far ni $ports || $far in [list $line $supply])} {
                    lappend stack $words
                    if {$far ni $reached} {
                        lappend reached $far
                    }
                    set grown 1
                    break
                }
            }
        }
    }
    if {$supply ni $reached} {
        error "$path: no p-channel path from $line to $supply in $subckt"
    }

    # Write each device with its gate at VSS
    set map [list $line line $supply vddwb]
    set lines {}
    foreach words $stack {
        lassign $words name drain gate source bulk model
        if {$bulk ne $supply} {
            error "$path: the body of $name is on $bulk, not $supply"
        }
        set nodes [lmap node [list $drain $source] {
            expr {[dict exists $map $node] ? [dict get $map $node] : "stack_[string tolower $node]"}
        }]
        lappend lines [join [list $name [lindex $nodes 0] 0 [lindex $nodes 1] vddwb $model {*}[lrange $words 6 end]]]
    }
    return [list $lines [lmap words $stack {lindex $words 0}]]
}

# Write the DC deck of the driver's pull-up stack, its line held at 0 V and at VDD/2
file mkdir $runs
set half [expr {$vdd / 2.0}]
set found [expr {![catch {pullup_stack cells/write_driver.spice write_driver WBL VDDWB} stack]}]
test::check "write: the pull-up stack of WBL is read from cells/write_driver.spice" $found $stack
if {!$found} {
    test::finish
}
lassign $stack stack_lines stack_names
puts "pull-up stack of WBL: [join $stack_lines {; }]"
set stack_deck [file join $runs pullup_stack.sp]
set stream [open $stack_deck w]
puts $stream "* Pull-up stack of the write driver, its gates at VSS"
puts $stream "vsupply vddwb 0 $vdd"
puts $stream "vline line 0 0"
puts $stream [join $stack_lines \n]
puts $stream ".dc vline 0 $half $half"
puts $stream ".control"
puts $stream "run"
puts $stream "let at_zero_ua = i(vline)\[0\] * 1e6"
puts $stream "let at_half_ua = i(vline)\[1\] * 1e6"
puts $stream "echo \"stack_zero_ua = \$&at_zero_ua\""
puts $stream "echo \"stack_half_ua = \$&at_half_ua\""
puts $stream ".endc"
close $stream

# Run the bench with each data order, and the stack, at tt_27
set decks [list \
    default tt 27 [list $extracted benches/write.sp] \
    swapped tt 27 [list $extracted benches/write.sp $cases/swap.sp] \
    pullup tt 27 [list $stack_deck] \
]
test::write_decks $runs $vdd $decks
puts "running the write bench on the extracted array at tt_27 with both data orders, and the pull-up stack"
flush stdout
test::run_decks $runs $decks ok log

# Check both runs against the deck's own measures
set figures {}
foreach {name data} {default {0 1} swapped {1 0}} {
    set folder [file join $runs $name]
    test::check "write: $name runs" $ok($name) "ngspice failed; see $folder/run.log"
    if {!$ok($name)} {
        continue
    }
    set held {}
    if {![catch {write_time::load [file join $folder write_cycles.txt]} waves]} {
        set held [lmap column {0 1} {expr {int([write_time::first $waves v(stored$column)])}}]
    }
    test::check "write: $name holds data0 and data1 at [join $data { and }]" [expr {$held eq $data}] "holds '$held'"

    lassign [test::run [info nameofexecutable] $script $folder] code output
    regsub {\n?child process exited abnormally$} $output "" output
    foreach line [split $output \n] {
        puts "  $name tool: $line"
    }
    test::check "write: the tool reads the $name run" [expr {$code == 0}] "exit $code: $output"
    dict set figures $name $output

    foreach column {0 1} {
        set tool [test::figure $output write${column}_ns]
        set meas [test::figure $log($name) meas_write${column}_ns]
        puts "  $name: write${column}_ns = $tool, meas_write${column}_ns = $meas"
        set agree [expr {[string is double -strict $tool] && [string is double -strict $meas] && $meas > 0
            && abs($tool / $meas - 1) <= $meas_agreement}]
        test::check "write: $name, write${column}_ns within [expr {$meas_agreement * 100}]% of the deck's meas_write${column}_ns" \
            $agree "tool '$tool', meas '$meas'"
    }

    set first [test::figure $output write0_ns]
    set second [test::figure $output write1_ns]
    set incomplete [test::figure $output incomplete]
    test::check "write: $name, both writes complete within $limit_ns ns" \
        [expr {$incomplete eq "0" && [string is double -strict $first] && [string is double -strict $second]
            && $first <= $limit_ns && $second <= $limit_ns}] \
        "write0_ns '$first', write1_ns '$second', incomplete '$incomplete'"
}

# Hand figure of WBL0 rising to half swing: its capacitance charged by the mean of the stack's
# current at 0 V and at VDD/2
source tools/wbl_energy.tcl
set found [expr {![catch {wbl_energy::lines $extracted wbl0} lines]}]
test::check "write: the capacitance of WBL0 is read from $extracted" $found $lines
if {!$found} {
    test::finish
}
lassign [dict get $lines wbl0] wiring junctions count
set capacitance [expr {$wiring + $junctions}]
test::check "write: the pull-up stack runs" $ok(pullup) "ngspice failed; see $runs/pullup/run.log"
set at_zero [test::figure $log(pullup) stack_zero_ua]
set at_half [test::figure $log(pullup) stack_half_ua]
puts [format "  WBL0: %.2f fF wiring and %.2f fF in %d sources and drains, %.2f fF in all" \
    [expr {$wiring * 1e15}] [expr {$junctions * 1e15}] $count [expr {$capacitance * 1e15}]]
puts "  pull-up stack [join $stack_names { and }]: $at_zero uA at 0 V, $at_half uA at $half V"
set rise [expr {[dict exists $figures default] ? [test::figure [dict get $figures default] wbl_rise_ns] : ""}]
if {[string is double -strict $at_zero] && [string is double -strict $at_half] && $at_zero > 0 && $at_half > 0} {
    set current [expr {($at_zero + $at_half) / 2 * 1e-6}]
    set hand [expr {$capacitance * $half / $current * 1e9}]
    puts [format "  hand: %.2f fF x %.2f V / %.2f uA = %.3f ns; bench wbl_rise_ns = %s" \
        [expr {$capacitance * 1e15}] $half [expr {$current * 1e6}] $hand $rise]
    test::check "write: default, wbl_rise_ns within [expr {$hand_agreement * 100}]% of the hand figure" \
        [expr {[string is double -strict $rise] && abs($rise / $hand - 1) <= $hand_agreement}] \
        [format "bench '%s' ns, hand %.3f ns" $rise $hand]
} else {
    test::check "write: the pull-up stack prints its current at 0 V and at VDD/2" 0 "'$at_zero', '$at_half'"
}

test::finish
