# Behavioural Verilog model tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root
source tools/pattern.tcl
set model views/local_array_16x8.v
set cases tests/cases/verilog
set folder build/test/verilog
file delete -force $folder
file mkdir $folder

# Find Icarus Verilog; without it every case below fails
set missing {}
foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        lappend missing $tool
    }
}
test::check "verilog: iverilog and vvp are on PATH" [expr {$missing eq ""}] "missing [join $missing { and }]"
if {[llength $missing]} {
    test::finish
}

# Check the ports against the schematic: bus names in its order, with their widths
set schematic {}
regexp -line {^\.subckt local_array_16x8 (.*)$} [test::text_of cells/local_array_16x8.spice] -> pins
foreach pin $pins {
    regexp {^([A-Z]+)} $pin -> bus
    dict incr schematic $bus
}
set declared {}
set text [test::text_of $model]
regexp {module local_array_16x8 \(([^)]*)\);} $text -> header
foreach port [split [string map {" " ""} $header] ,] {
    set width 1
    if {[regexp -line "^\\s*(?:input|output|inout) \\\[(\\d+):0\\\] $port;" $text -> top]} {
        set width [expr {$top + 1}]
    }
    dict set declared $port $width
}
test::check "verilog: the model's ports are the schematic's, in its order and widths" \
    [expr {[llength $schematic] == 24 && $declared eq $schematic}] "model $declared, schematic $schematic"
set directions [lmap port {GRBL VDDWB VDD VSS WWL WD} {
    lindex [regexp -inline -line "^\\s*(input|output|inout) (?:\\\[\\d+:0\\\] )?$port;" $text] 1
}]
test::check "verilog: GRBL is an output, the supplies inout and the rest inputs" \
    [expr {$directions eq {output inout inout inout input input}}] "GRBL VDDWB VDD VSS WWL WD: $directions"

# Compile each testbench with the model
proc compile {name} {
    global model cases folder
    puts "compiling $model with $cases/$name.v"
    lassign [test::run iverilog -g2005 -Wall -I $cases -o $folder/$name.vvp $model $cases/$name.v] code output
    test::check "verilog: $name.v compiles with the model without a warning" [expr {$code == 0 && $output eq ""}] "exit $code: $output"
}
compile pattern_tb
compile hazard_tb

# Write the start values from the sequence, column 0 first, for the testbenches to set in the model
set start $folder/start.txt
set stream [open $start w]
for {set row 0} {$row < $pattern::rows} {incr row} {
    set bits ""
    for {set column 0} {$column < $pattern::columns} {incr column} {
        append bits [pattern::start_value $row $column]
    }
    puts $stream $bits
}
close $stream

# Run a testbench; return {problems lines}, the lines it printed and what is wrong with the run
proc simulate {name args} {
    global folder start
    lassign [test::run vvp -n $folder/$name.vvp +start=$start {*}$args] code output
    set problems {}
    if {$code != 0} {
        lappend problems "exit $code"
    }
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {\$finish called at} $line]} {
            continue
        }
        if {[regexp {^(read|write|done) } $line] || [regexp {^\w+ (row \d+|grbl) = } $line] || $line eq "done"} {
            lappend lines $line
        } else {
            lappend problems "unexpected output '$line'"
        }
    }
    if {![llength [lsearch -all -regexp $lines {^done}]]} {
        lappend problems "no end of run"
    }
    return [list $problems $lines]
}

# Replay a sequence on the model, one line a cycle for the testbench; return {problems lines}
proc replay {sequence name} {
    global folder
    set path $folder/$name.cycles
    set stream [open $path w]
    foreach cycle [dict get $sequence cycles] {
        if {[dict get $cycle kind] eq "write"} {
            puts $stream "1 [dict get $cycle row] [dict get $cycle column] [dict get $cycle data]"
        } else {
            puts $stream "0 [dict get $cycle row] 0 0"
        }
    }
    close $stream
    lassign [simulate pattern_tb +cycles=$path] problems lines
    set count [llength [dict get $sequence cycles]]
    if {[lsearch -exact $lines "done $count"] < 0} {
        lappend problems "the model did not run all $count cycles"
    }
    return [list $problems $lines]
}

# Compare the model's reads with the values that tools/pattern.tcl expects; return the bits that
# differ as row,column, and a missing or extra read as a problem
proc wrong_bits {lines} {
    set reads [lsearch -all -inline -regexp $lines {^read }]
    set wrong {}
    foreach line $reads expected [pattern::reads] {
        if {$line eq "" || $expected eq ""} {
            return [list "[llength $reads] reads, tools/pattern.tcl expects [llength [pattern::reads]]"]
        }
        lassign $line - cycle row bits
        lassign $expected want_row values
        if {$row != $want_row} {
            lappend wrong "cycle $cycle reads row $row, not $want_row"
            continue
        }
        for {set column 0} {$column < [llength $values]} {incr column} {
            if {[string index $bits $column] ne [lindex $values $column]} {
                lappend wrong "$row,$column"
            }
        }
    }
    return $wrong
}

# Replay the benches' sequence from the checkerboard
puts "replaying benches/pattern_sequence.txt on the model"
set sequence [pattern::sequence]
lassign [replay $sequence pattern] problems lines
test::check "verilog: the model runs the pattern sequence" [expr {$problems eq ""}] [join $problems "; "]

# Check each read against tools/pattern.tcl
set reads [lsearch -all -inline -regexp $lines {^read }]
test::check "verilog: the model reads back as often as tools/pattern.tcl expects" \
    [expr {[llength $reads] == [llength [pattern::reads]]}] "[llength $reads] reads, want [llength [pattern::reads]]"
foreach line $reads expected [pattern::reads] {
    if {$line eq "" || $expected eq ""} {
        break
    }
    lassign $line - cycle row bits
    lassign $expected want_row values
    test::check "verilog: cycle $cycle reads row $want_row as [join $values {}] on GRBL" \
        [expr {$row == $want_row && $bits eq [join $values {}]}] "row $row reads $bits"
}

# Check each write: the written column takes its data, and the seven half-selected keep theirs
set replayed [pattern_sequence::replay $sequence]
set writes [lsearch -all -inline -regexp $lines {^write }]
set count 0
set k -1
foreach cycle [dict get $sequence cycles] values $replayed {
    incr k
    if {[dict get $cycle kind] ne "write"} {
        continue
    }
    set row [dict get $cycle row]
    set column [dict get $cycle column]
    set data [dict get $cycle data]
    set line [lsearch -inline -regexp $writes "^write $k "]
    lassign $line - - - - - before after
    set kept 1
    for {set other 0} {$other < $pattern::columns} {incr other} {
        if {$other != $column && [string index $after $other] ne [string index $before $other]} {
            set kept 0
        }
    }
    test::check "verilog: cycle $k writes $data into row $row, column $column and keeps the other columns" \
        [expr {$line ne "" && $kept && [string index $after $column] eq $data && $after eq [join $values {}]}] \
        "row $row was $before, is $after"
    incr count
}
test::check "verilog: the model reports every write" [expr {[llength $writes] == $count && $count > 0}] \
    "[llength $writes] writes reported, $count in the sequence"

# Flip the data of the first write for the model only; the comparison with tools/pattern.tcl must
# then fail at that bit alone
set text [split [test::text_of $pattern::sequence_path] \n]
set index [lsearch -regexp $text {^write }]
lassign [lindex $text $index] - row column data
set path $folder/flipped_sequence.txt
set stream [open $path w]
puts -nonewline $stream [join [lreplace $text $index $index "write $row $column [expr {1 - $data}]"] \n]
close $stream
puts "replaying $path, with row $row, column $column written with [expr {1 - $data}], on the model"
if {[catch {pattern_sequence::load $path} flipped]} {
    test::check "verilog: the flipped sequence is read" 0 $flipped
} else {
    lassign [replay $flipped flipped] problems lines
    set wrong [wrong_bits $lines]
    test::check "verilog: a flipped data bit fails the comparison with tools/pattern.tcl at row $row, column $column alone" \
        [expr {$problems eq "" && $wrong eq "$row,$column"}] "[join $problems {; }] wrong bits: $wrong"
}

# Start values of a row with some columns replaced, column 0 first
proc start_row {row args} {
    set bits ""
    for {set column 0} {$column < $pattern::columns} {incr column} {
        append bits [pattern::start_value $row $column]
    }
    foreach {column value} $args {
        set bits [string replace $bits $column $column $value]
    }
    return $bits
}

# GRBL of a row read with no pull-up, pulled low for a 0 and undriven for a 1
proc pulled {row} {
    return [string map {1 z} [start_row $row]]
}

# Cycles that leave a cell or GRBL undefined, and a few defined ones beside them
puts "running $cases/hazard_tb.v"
lassign [simulate hazard_tb] problems lines
test::check "verilog: hazard_tb.v runs" [expr {$problems eq ""}] [join $problems "; "]
set printed {}
foreach line $lines {
    if {[regexp {^(.*) = (\S+)$} $line -> name value]} {
        dict set printed $name $value
    }
}
foreach {name want what} [list \
    "write row 2" [start_row 2 0 1] "a write of 1 into row 2, column 0 keeps the rest of the row" \
    "write_back_from_row_5 row 2" [start_row 5 0 0] "with RWL on row 5, the half-selected cells of row 2 take row 5's data" \
    "two_write_wordlines row 2" xxxxxxxx "two WWL high give x in the first row" \
    "two_write_wordlines row 3" xxxxxxxx "two WWL high give x in the second row" \
    "two_write_wordlines row 4" [start_row 4] "two WWL high leave the other rows" \
    "floating_bitlines row 2" xxxxxxxx "WWL high with DRN high gives x in the row" \
    "floating_bitlines row 3" [start_row 3] "WWL high with DRN high leaves the other rows" \
    "no_read_wordline row 2" x1xxxxxx "a write-back with no RWL high gives x in the half-selected cells" \
    "two_read_wordlines row 2" x1xxxxxx "a write-back with two RWL high gives x in the half-selected cells" \
    "equalizer_on_driven_lines row 2" xxxxxxxx "EQ high while DRN is low gives x in the written row" \
    "unknown_drn row 2" xxxxxxxx "DRN x gives x in the written row" \
    "unknown_cle row 2" [start_row 2 3 x] "CLE x gives x in its column alone" \
    "unknown_wwl row 2" xxxxxxxx "WWL x gives x in its row" \
    "unknown_wwl row 3" [start_row 3] "WWL x leaves the other rows" \
    "floating_wd row 2" [start_row 2 0 x] "WD z gives x in the selected cell" \
    "read grbl" [pulled 1] "a read of row 1 pulls GRBL low for a 0 and leaves it z for a 1" \
    "read_disabled grbl" zzzzzzzz "RDE low leaves GRBL z" \
    "no_read_wordline grbl" xxxxxxxx "RDE high with no RWL high gives GRBL x" \
    "two_read_wordlines grbl" xxxxxxxx "RDE high with two RWL high gives GRBL x" \
    "precharge_on grbl" [string map {0 x} [pulled 1]] "a read stack against the RBL precharge gives GRBL x" \
    "unknown_preb grbl" xxxxxxxx "PREB x gives GRBL x" \
    "unknown_rde grbl" xxxxxxxx "RDE x gives GRBL x" \
    "unknown_rwl grbl" xxxxxxxx "RWL x gives GRBL x"] {
    set got nothing
    if {[dict exists $printed $name]} {
        set got [dict get $printed $name]
    }
    test::check "verilog: $what" [expr {$got eq $want}] "$name = $got, want $want"
}

test::finish
