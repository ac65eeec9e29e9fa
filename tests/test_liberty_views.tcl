# Liberty view tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root
source tools/liberty_columns.tcl
set folder build/test/liberty_views
file delete -force $folder
file mkdir $folder
set corners {tt_27 ss_m40 ff_125}
set netlist build/extracted/local_array_16x8.spice

# Judge errors just either side of the shares, in both senses
puts "judging agreement"
test::check "error: 4.9% over a table value" [expr {[fresh::error_of 2.0 2.098] <= $fresh::share}]
test::check "error: 5.1% over a table value" [expr {[fresh::error_of 2.0 2.102] > $fresh::share}]
test::check "error: 5.1% under a table value" [expr {[fresh::error_of 2.0 1.898] > $fresh::share}]
test::check "error: 5.1% under a negative table value" [expr {[fresh::error_of -2.0 -1.898] > $fresh::share}]
test::refused error FRESH "a table value of zero" {fresh::error_of 0 1.0} "cannot compare"
test::refused error FRESH "a simulated value that is no number" {fresh::error_of 1.0 nan} "cannot compare"

# Judge a setup from the write at the view's value and the write with the edge closer to the fall
puts "judging setups"
test::check "setup: written at the value and kept closer passes" [fresh::verdict setup 1 0]
test::check "setup: written at the value and neither closer passes" [fresh::verdict setup 1 u]
test::check "setup: neither at the value fails" [expr {![fresh::verdict setup u 0]}]
test::check "setup: kept at the value fails" [expr {![fresh::verdict setup 0 0]}]
test::check "setup: written at the value and closer too fails" [expr {![fresh::verdict setup 1 1]}]
test::refused setup FRESH "an outcome that is none of 0, 1 and u" {fresh::verdict setup 1 x} "none of 0, 1 and u"

# Judge a hold from the write at the view's value and the write with the edge further ahead
puts "judging holds"
test::check "hold: kept at the value and overwritten further ahead passes" [fresh::verdict hold 0 1]
test::check "hold: kept at the value and neither further ahead passes" [fresh::verdict hold 0 u]
test::check "hold: overwritten at the value fails" [expr {![fresh::verdict hold 1 1]}]
test::check "hold: neither at the value fails" [expr {![fresh::verdict hold u 1]}]
test::check "hold: kept at the value and further ahead too fails" [expr {![fresh::verdict hold 0 0]}]
test::refused hold FRESH "an outcome that is none of 0, 1 and u" {fresh::verdict hold x 1} "none of 0, 1 and u"
test::refused hold FRESH "a check that is neither setup nor hold" {fresh::verdict recovery 0 1} "neither setup nor hold"

# Pick the writes of a column study that did not do what the view needs
puts "reading column studies"
set rows {{setup new rise 15 0 1.2 1} {setup new rise 15 1 1.2 u} {hold zero fall 0 5 -1.9 1} {hold zero fall 0 6 -1.9 0}
    {setup zero fall 15 2 1.9 0} {hold new rise 15 3 -1.1 u}}
set misses [columns::misses $rows]
test::check "columns: an undecided or kept setup and an undecided or overwritten hold are misses, in study order" \
    [expr {[lmap row $misses {lindex $row 4}] eq {1 5 2 3}}] $misses
set misses [columns::misses [lreverse $rows]]
test::check "columns: the same misses with the rows reversed" [expr {[lmap row $misses {lindex $row 4}] eq {3 2 5 1}}] $misses
test::refused columns COLUMNS "a row without its outcome" {columns::misses {{setup new rise 15 0 1.2}}} "is not"
test::refused columns COLUMNS "an outcome that is none of 0, 1 and u" {columns::misses {{setup new rise 15 0 1.2 x}}} "is not"
test::refused columns COLUMNS "a check that is neither setup nor hold" {columns::misses {{recovery new rise 15 0 1.2 1}}} "is not"
test::refused columns COLUMNS "no Liberty file at all" {columns::main {}} "no Liberty file given"

# Read leakage from a Liberty file
set path [file join $folder no_leakage.lib]
set stream [open $path w]
puts $stream "library (x) \{\n\}"
close $stream
test::refused leakage FRESH "a file without the leakage of VDD" {fresh::leakage_of $path VDD} "no leakage of VDD"
test::refused leakage FRESH "no Liberty file at all" {fresh::main {}} "no Liberty file given"

# Hold the committed views' WWL capacitance to a hand calculation: the wiring capacitance of
# WWL[0] in the extraction plus the gate oxide of its 16 access devices (0.84/0.15 um), with the
# 4.148 nm toxe of nfet_01v8 in the kit's models_fet.spice
puts "adding up the capacitance of WWL\[0\] in $netlist"
set wiring 0.0
set gates 0
foreach line [split [test::text_of $netlist] \n] {
    set fields [regexp -all -inline {\S+} $line]
    if {[string match C* [lindex $fields 0]] && "WWL\[0\]" in [lrange $fields 1 2]} {
        set wiring [expr {$wiring + [lindex $fields 3]}]
    }
    if {[string match X* [lindex $fields 0]] && [lindex $fields 2] eq "WWL\[0\]"} {
        incr gates
    }
}
set oxide [expr {3.9 * 8.854e-12 / 4.148e-9}]
set hand [expr {($wiring + $gates * 0.84e-6 * 0.15e-6 * $oxide) * 1e12}]
test::check "hand calculation: 16 access gates on WWL\[0\]" [expr {$gates == 16}] "$gates gates"
foreach corner $corners {
    set path views/local_array_16x8_$corner.lib
    if {![file exists $path]} {
        test::check "view $corner: $path exists" 0 "missing"
        continue
    }
    set text [test::text_of $path]
    if {![regexp {bus \(WWL\) \{[^\}]*?\n\s*capacitance : (\S+);} $text -> table]} {
        test::check "view $corner: WWL capacitance" 0 "none in $path"
        continue
    }
    set error [expr {abs($table - $hand) / $hand}]
    test::check "view $corner: WWL capacitance [format %.4g $table] pF within 25% of the hand calculation [format %.4g $hand] pF" \
        [expr {$error <= 0.25}] [format "%.1f%% apart" [expr {100 * $error}]]
}

test::finish
