# Pattern stimulus writer tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root
set committed benches/pattern_sequence.txt
set folder build/test/pattern_stimulus
file delete -force $folder
file mkdir $folder

# Run the writer; drop the line that exec adds to the output of a failing child
proc write_stimulus {args} {
    lassign [test::run tclsh tools/pattern_stimulus.tcl {*}$args] code output
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $code $output]
}

# Write a copy of the committed sequence with edits, each the first line matching a pattern and
# the lines that replace it (none to drop it); return its path
proc variant {name edits} {
    global committed folder
    set text [split [string trimright [test::text_of $committed] \n] \n]
    foreach {pattern lines} $edits {
        set index [lsearch -regexp $text $pattern]
        if {$index < 0} {
            error "no line matching $pattern in $committed"
        }
        set text [lreplace $text $index $index {*}$lines]
    }
    set path [file join $folder $name.txt]
    set stream [open $path w]
    puts $stream [join $text \n]
    close $stream
    return $path
}

# Compare the committed stimulus with the writer, byte for byte
puts "writing the stimulus again and comparing it with benches/pattern_stimulus.inc"
lassign [write_stimulus] code output
test::check "stimulus: benches/pattern_stimulus.inc is the writer's output" \
    [expr {$code == 0 && "$output\n" eq [test::text_of benches/pattern_stimulus.inc]}] \
    "exit $code; run tclsh tools/pattern_stimulus.tcl > benches/pattern_stimulus.inc"
test::check "stimulus: its header names the writer and the sequence" \
    [string match "*\n* Written by tools/pattern_stimulus.tcl from benches/pattern_sequence.txt. *" $output] \
    [lindex [split $output \n] 1]

# Check that a sequence file given by name is read, and named in the header
set path [variant same {{^# Pattern sequence} {"# Copy of the pattern sequence"}}]
lassign [write_stimulus $path] code copy
test::check "stimulus: a copy of the sequence gives the same stimulus under its own name" \
    [expr {$code == 0 && [string map [list $path benches/pattern_sequence.txt] $copy] eq $output}] "exit $code"

# Check that other rows reach the wordlines and the tables
set path [variant other_rows {{^write 3 } {"write 4 3 0"} {^read 3$} {"read 4"}}]
lassign [write_stimulus $path] code moved
test::check "stimulus: column 3 written in row 4 moves its WWL, RWL and WD" \
    [expr {$code == 0 && [regexp -line {^vwwl4 wwl4 0 pwl\(0 0 \{cycle3 \+ wwl_rise\}} $moved]
        && [regexp -line {^\+ \{cycle11\} 0 } $moved] && [regexp -line {^vwd3 wd3 0 0$} $moved]
        && [string match "*in rows 0 to 2 and 4 to 8\n*" $moved] && [string match "*v(rwl2) v(rwl4) v(rwl5)*" $moved]
        && ![string match "*wwl3*" $moved]}] "exit $code"

# Sequences that the stimulus cannot express
foreach {name edits words} {
    "a column written twice" {{^write 1 1 } {"write 1 0 0"}} "column 0 is written twice; its WD is a DC source"
    "a row written twice" {{^write 1 1 } {"write 0 1 0"}} "row 0 is written twice; its WWL source has one pulse"
    "columns out of order" {{^write 0 0 } {"write 0 1 0"}} "cycle 0 writes column 1; the stimulus writes column c in cycle c"
    "a write after a read" {{^read 8$} {"read 8" "write 9 0 0"}} "a write after a read"
    "a column never written" {{^write 8 7 } {}} "7 writes; the stimulus writes each of the 8 columns once"
    "a written row not read back" {{^read 8$} {}} "7 reads; the stimulus reads each written row back once"
    "rows read back out of order" {{^read 0$} {} {^read 1$} {"read 1" "read 0"}} "row 1 is read where row 0 is due"
    "a garbled line" {{^write 0 0 } {"write 0 0"}} "want 'write ROW COLUMN DATA'"} {
    set path [variant [string map {" " _} $name] $edits]
    lassign [write_stimulus $path] code output
    test::check "stimulus: $name is refused" \
        [expr {$code == 1 && [llength [split $output \n]] == 1 && [string match "pattern_stimulus: $path:*$words*" $output]}] \
        "exit $code: [string range $output 0 200]"
}

# Missing file and arguments
lassign [write_stimulus $folder/none.txt] code output
test::check "stimulus: a missing sequence is refused" \
    [expr {$code == 1 && $output eq "pattern_stimulus: $folder/none.txt: file missing"}] "exit $code: $output"
lassign [write_stimulus $committed $committed] code output
test::check "stimulus: two sequences are refused" [expr {$code == 2 && [string match "usage:*" $output]}] "exit $code: $output"

test::finish
