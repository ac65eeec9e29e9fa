# Own test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
file mkdir build/test
set passed 0
set failed 0
set missed 0

foreach script [lsort [glob -nocomplain tests/test_*.tcl]] {
    puts "-- $script"
    flush stdout

    # Take the counts from the file the script leaves at its end, never from an earlier run
    set summary [file join build test [file rootname [file tail $script]].count]
    file delete $summary
    catch {exec tclsh $script >@stdout 2>@stderr} problem
    if {![file exists $summary]} {
        puts "FAIL  $script: it ended without a count ($problem)"
        incr failed
        continue
    }
    set stream [open $summary]
    lassign [read $stream] ok bad miss
    close $stream
    incr passed $ok
    incr failed $bad
    incr missed $miss
}

set line "$passed passed, $failed failed"
if {$missed} {
    append line " ($missed listed misses)"
}
set stream [open build/test/summary.txt w]
puts $stream $line
close $stream
puts $line
exit [expr {$failed > 0}]
