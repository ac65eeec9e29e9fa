# Pattern sequence reader tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root
source tools/pattern_sequence.tcl
set committed benches/pattern_sequence.txt
set folder build/test/pattern_sequence
file delete -force $folder
file mkdir $folder

# Write a copy of the committed sequence with its first write line replaced by LINES (none to drop
# it); return {path line-number}
proc variant {name lines} {
    global committed folder
    set text [split [test::text_of $committed] \n]
    set index [lsearch -regexp $text {^write }]
    set path [file join $folder $name.txt]
    set stream [open $path w]
    puts -nonewline $stream [join [lreplace $text $index $index {*}$lines] \n]
    close $stream
    return [list $path [expr {$index + 1}]]
}

# Read the committed sequence
puts "reading $committed"
set sequence [pattern_sequence::load $committed]
set cycles [dict get $sequence cycles]
set kinds [lmap cycle $cycles {dict get $cycle kind}]
test::check "sequence: $committed holds 16 cycles, 8 writes then 8 reads" \
    [expr {$kinds eq [concat [lrepeat 8 write] [lrepeat 8 read]]}] "kinds $kinds"
test::check "sequence: $committed starts from a checkerboard" [expr {[dict get $sequence start] eq "checkerboard"}] [dict get $sequence start]

# Check the pattern of the benches: every column written once with the inverse of its start value,
# in eight different rows, which are then read back in the order written
set wrong {}
set written {}
set read_rows {}
foreach cycle $cycles {
    set row [dict get $cycle row]
    if {[dict get $cycle kind] eq "read"} {
        lappend read_rows $row
        continue
    }
    set column [dict get $cycle column]
    if {$column != [llength $written] || [dict get $cycle data] == [pattern_sequence::start_value $row $column]} {
        lappend wrong "line [dict get $cycle line]"
    }
    lappend written $row
}
test::check "sequence: column c is written in cycle c with the inverse of its start value" [expr {$wrong eq ""}] [join $wrong ", "]
test::check "sequence: the eight written rows differ and are read back in the order written" \
    [expr {[llength [lsort -unique $written]] == 8 && $read_rows eq $written}] "writes rows $written, reads rows $read_rows"

# Replay the writes
set replayed [pattern_sequence::replay $sequence]
test::check "sequence: the read of row 0 gives its start values with column 0 inverted" \
    [expr {[lindex $replayed 8] eq {1 1 0 1 0 1 0 1}}] [lindex $replayed 8]
test::check "sequence: the read of row 5 gives its start values with column 4 inverted" \
    [expr {[lindex $replayed 12] eq {1 0 1 0 0 0 1 0}}] [lindex $replayed 12]

# Values just inside the limits, and a comment after a cycle
lassign [variant inside {"write 15 7 0 # last row and column"}] path number
test::check "sequence: row 15, column 7 and a comment after the line are taken" \
    [expr {![catch {pattern_sequence::load $path} loaded]
        && [lindex [dict get $loaded cycles] 0] eq "line $number kind write row 15 column 7 data 0"}] $loaded

# Missing file
test::refused sequence INPUT "a missing file" {pattern_sequence::load $folder/none.txt} "$folder/none.txt: file missing"

# Garbled and unknown lines
foreach {name line words} {
    "a word for a column" "write 1 x 1" "column 'x' is not a whole number"
    "a write without data" "write 1 2" "want 'write ROW COLUMN DATA', got 'write 1 2'"
    "a write with a word too many" "write 1 1 1 1" "want 'write ROW COLUMN DATA'"
    "a read without a row" "read" "want 'read ROW', got 'read'"
    "a read of two rows" "read 1 2" "want 'read ROW'"
    "a misspelt keyword" "wrte 0 0 1" "unknown line 'wrte 0 0 1'"
    "a second start line" "start checkerboard" "unknown line 'start checkerboard'"
    "a row in decimal point form" "write 1.0 0 1" "row '1.0' is not a whole number"} {
    lassign [variant [string map {" " _} $name] [list $line]] path number
    test::refused sequence INPUT $name {pattern_sequence::load $path} "$path:$number: $words"
}

# Values just past each limit
foreach {name line words} {
    "row 16" "write 16 0 1" "row 16 is outside 0 to 15"
    "a negative row" "write -1 0 1" "row -1 is outside 0 to 15"
    "column 8" "write 0 8 1" "column 8 is outside 0 to 7"
    "a negative column" "write 0 -1 1" "column -1 is outside 0 to 7"
    "data 2" "write 0 0 2" "data '2' is not 0 or 1"
    "data -1" "write 0 0 -1" "data '-1' is not 0 or 1"
    "a read of row 16" "read 16" "row 16 is outside 0 to 15"} {
    lassign [variant [string map {" " _} $name] [list $line]] path number
    test::refused sequence INPUT $name {pattern_sequence::load $path} "$path:$number: $words"
}

# Start line and cycles
set path $folder/no_start.txt
set stream [open $path w]
puts $stream "# no start\nwrite 0 0 1\nread 0"
close $stream
test::refused sequence INPUT "a sequence without a start line" {pattern_sequence::load $path} \
    "$path:2: want 'start checkerboard' as the first line, got 'write 0 0 1'"
set path $folder/stripes.txt
set stream [open $path w]
puts $stream "start stripes\nwrite 0 0 1\nread 0"
close $stream
test::refused sequence INPUT "an unknown start" {pattern_sequence::load $path} "$path:1: want 'start checkerboard'"
set path $folder/no_cycles.txt
set stream [open $path w]
puts $stream "# start only\nstart checkerboard"
close $stream
test::refused sequence INPUT "a sequence without cycles" {pattern_sequence::load $path} "$path: no cycles"
set path $folder/empty.txt
close [open $path w]
test::refused sequence INPUT "an empty file" {pattern_sequence::load $path} "$path: no start line"

# Check that tools/pattern.tcl stops on a broken sequence, naming it
source tools/pattern.tcl
lassign [variant pattern_tool {"write 16 0 1"}] path number
set pattern::sequence_path $path
test::refused "pattern.tcl" INPUT "a sequence with row 16" {pattern::reads} "$path:$number: row 16 is outside 0 to 15"

test::finish
