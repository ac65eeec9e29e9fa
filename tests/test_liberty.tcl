# Liberty characteriser tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root
source tools/liberty.tcl
set folder build/test/liberty
file delete -force $folder
file mkdir $folder

proc write_case {name text} {
    global folder
    set path [file join $folder $name]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# Read corners from the locked limits file
puts "reading the corners of the specification"
set corner [liberty::corner ss_m40]
test::check "corner: ss_m40 is ss at 1.0 V and -40 C" \
    [expr {[dict get $corner process] eq "ss" && [dict get $corner vdd] == 1.0 && [dict get $corner temp] == -40}] $corner
set corner [liberty::corner ff_125]
test::check "corner: ff_125 is ff at 125 C" \
    [expr {[dict get $corner process] eq "ff" && [dict get $corner temp] == 125}] $corner
test::refused corner LIBERTY "a corner the specification lacks" {liberty::corner nokit_27} "no corner nokit_27"
test::refused corner LIBERTY "a missing limits file" {liberty::corner tt_27 $folder/none.toml} "no limits file"
set path [write_case garbled.toml "\[\[corner\]\]\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = one\ntemp = 27\n"]
test::refused corner LIBERTY "a supply that is no number" {liberty::corner tt_27 $path} "vdd one, not a number"
set path [write_case short.toml "\[\[corner\]\]\nname = \"tt_27\"\nprocess = \"tt\"\nvdd = 1.0\n\[\[spec\]\]\ntemp = 27\n"]
test::refused corner LIBERTY "a corner without its temperature" {liberty::corner tt_27 $path} "has no temp"

# Read the measures of a log
puts "reading ngspice logs"
set good "m_delay_w0_c0       =  6.157618e-09 targ=  6.740951e-09 trig=  5.833333e-10\nm_q_r0_c0 = 1.0e+00\nLIBERTY RUN DONE\n"
set measures [liberty::measures_of [write_case good.log $good]]
test::check "log: two measures read" [expr {[dict size $measures] == 2 && [dict get $measures m_delay_w0_c0] == 6.157618e-09}] $measures
test::refused log LIBERTY "a missing log" {liberty::measures_of $folder/none.log} "no log"
set path [write_case error.log "Error: measure  m_delay_w0_c0  trig(TARG) : out of interval\n$good"]
test::refused log LIBERTY "a failed measure" {liberty::measures_of $path} "out of interval"
set path [write_case cut.log "m_q_r0_c0 = 1.0e+00\n"]
test::refused log LIBERTY "a run that stopped early" {liberty::measures_of $path} "did not reach its end"
set path [write_case nan.log "m_q_r0_c0 = nan\nLIBERTY RUN DONE\n"]
test::refused log LIBERTY "a measure that is no number" {liberty::measures_of $path} "not a number"
set path [write_case missing_node.log "Warning : IC on non-existent node - xdut.q0_9, ignored\n$good"]
test::refused log LIBERTY "a start state on a node the netlist lacks" {liberty::measures_of $path} "non-existent node"
test::refused log LIBERTY "a measure that the run lacks" {liberty::value $measures m_low_w0_c0} "m_low_w0_c0 is missing"

# Precharge levels just either side of 2% under the supply
puts "checking the precharge level"
test::check "precharge: 0.981 V of 1.0 V passes" [expr {![catch {liberty::precharged GRBL 0.981 1.0}]}]
test::refused precharge LIBERTY "0.979 V of 1.0 V" {liberty::precharged GRBL 0.979 1.0} "not precharged"
test::refused precharge LIBERTY "a level that is no number" {liberty::precharged GRBL nan 1.0} "not precharged"

# Outcomes of a write try just either side of half the supply between Q and QB, and of the rail
# band of the low node
puts "checking write outcomes"
test::check "outcome: Q 0.76 V over QB 0.09 V writes a rising edge" [expr {[liberty::outcome 0.76 0.09 1.0 rise] eq "1"}]
test::check "outcome: Q 0.58 V over QB 0.09 V is neither" [expr {[liberty::outcome 0.58 0.09 1.0 rise] eq "u"}]
test::check "outcome: Q 0.76 V over QB 0.11 V is neither" [expr {[liberty::outcome 0.76 0.11 1.0 rise] eq "u"}]
test::check "outcome: Q 0.09 V under QB 0.76 V keeps a cell against a rising edge" [expr {[liberty::outcome 0.09 0.76 1.0 rise] eq "0"}]
test::check "outcome: Q 0.11 V under QB 0.76 V is neither" [expr {[liberty::outcome 0.11 0.76 1.0 rise] eq "u"}]
test::check "outcome: Q 0.09 V under QB 0.76 V writes a falling edge" [expr {[liberty::outcome 0.09 0.76 1.0 fall] eq "1"}]
test::check "outcome: Q 0.76 V over QB 0.09 V keeps a cell against a falling edge" [expr {[liberty::outcome 0.76 0.09 1.0 fall] eq "0"}]
test::refused outcome LIBERTY "a level that is no number" {liberty::outcome x 0.2 1.0 rise} "not numbers"

# Spare latches of a netlist: the test input has one, beside a storage cell, a chain, a wide latch
# and a low-Vt latch
puts "finding spare latches"
set pairs [liberty::spare_latches tests/cases/liberty/latches.spice]
test::check "spares: one latch, net_a and net_b" [expr {$pairs eq {{net_a net_b}}}] $pairs
test::refused spares LIBERTY "a missing netlist" {liberty::spare_latches $folder/none.spice} "no extracted netlist"
set saved $liberty::netlist
set liberty::netlist [write_case nolatch.spice "X1 a b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25\n"]
test::refused spares LIBERTY "a netlist without spare latches" {liberty::spares} "no spare latches"
set liberty::netlist tests/cases/liberty/latches.spice
set state [liberty::state 1.0 {} 0]
test::check "state: the spare latch starts at the rails" [regexp {\.ic v\(xdut\.net_a\)=1 v\(xdut\.net_b\)=0} $state]
set liberty::netlist $saved
unset liberty::spare_pairs

# Write tries that cannot be run
puts "refusing write tries"
set corner [liberty::corner tt_27]
test::refused tries LIBERTY "a check that is neither" {liberty::write_tries $folder/none $corner recovery rise {{0.1 0.1 1.0}}} "neither setup nor hold"
test::refused tries LIBERTY "a direction that is neither" {liberty::write_tries $folder/none $corner setup up {{0.1 0.1 1.0}}} "neither rise nor fall"
set saved $liberty::cells
dict set liberty::cells hold {15 6 diagonal}
test::refused tries LIBERTY "a row pattern that is neither" {liberty::write_tries $folder/none $corner hold rise {{0.1 0.1 1.0}}} "none of new, zero and checkerboard"
dict set liberty::cells hold {16 6 zero}
test::refused tries LIBERTY "a row just past the last" {liberty::write_tries $folder/none $corner hold rise {{0.1 0.1 1.0}}} "(16, 6) is not in the array"
dict set liberty::cells setup {15 8 zero}
test::refused tries LIBERTY "a column just past the last" {liberty::write_tries $folder/none $corner setup rise {{0.1 0.1 1.0}}} "(15, 8) is not in the array"
set liberty::cells $saved
test::refused tries LIBERTY "no tries" {liberty::write_tries $folder/none $corner setup rise {}} "no write tries"
test::refused tries LIBERTY "a hold edge 8.668 ns ahead with 0.8 ns slews, just before WWL is fully open" \
    {liberty::write_tries $folder/none $corner hold rise {{0.8 0.8 8.668}}} "starts before WWL is fully open"
test::refused tries LIBERTY "a try that is not three numbers" {liberty::write_tries $folder/none $corner setup rise {{0.1 x 1.0}}} "not three numbers"

# WWL fall times just either side of 1 ps from the intended one
puts "checking WWL fall times"
test::check "fall: 0.9 ps late passes" [expr {![catch {liberty::check_fall 0 20.0 20.0009e-9}]}]
test::refused fall LIBERTY "1.1 ps late" {liberty::check_fall 0 20.0 20.0011e-9} "not at 20.0 ns"
test::refused fall LIBERTY "1.1 ps early" {liberty::check_fall 0 20.0 19.9989e-9} "not at 20.0 ns"
test::refused fall LIBERTY "a fall time that is no number" {liberty::check_fall 0 20.0 nan} "not at 20.0 ns"

# Narrow the brackets with the tries in both orders
puts "narrowing search brackets"
set offsets {1 2 3 4 5 6 7 7.5}
set outcomes {0 0 u 1 1 1 1 1}
foreach check {setup hold} want {{3 4} {2 3}} {
    set forward [liberty::narrow $check {0 8} $offsets $outcomes]
    set backward [liberty::narrow $check {0 8} [lreverse $offsets] [lreverse $outcomes]]
    test::check "narrow: $check bracket $want of a keep at 2 ns, u at 3 ns and writes from 4 ns" [expr {$forward eq $want}] $forward
    test::check "narrow: the same $check bracket with the tries in reverse order" [expr {$backward eq $forward}] $backward
}
set stray [liberty::narrow hold {0 8} $offsets {0 1 0 0 1 1 1 1}]
test::check "narrow: a write at 2 ns below a keep at 4 ns leaves the hold bracket at 1 ns to 2 ns" \
    [expr {$stray eq {1 2}}] $stray
set stray [liberty::narrow setup {0 8} $offsets {0 1 0 0 1 1 1 1}]
test::check "narrow: the same tries leave the setup bracket at 4 ns to 5 ns" [expr {$stray eq {4 5}}] $stray
set kept [liberty::narrow setup {0 8} {2 6} {0 0}]
test::check "narrow: keeps only raise the low end of a setup bracket" [expr {$kept eq {6 8}}] $kept
test::refused narrow LIBERTY "a check that is neither" {liberty::narrow recovery {0 8} {1} {0}} "neither setup nor hold"

# Halve the brackets on the grid of the tries
puts "halving search brackets"
set tries [liberty::bisect {2 3}]
test::check "bisect: one try in the middle" [expr {$tries eq {2.5}}] $tries
set tries [liberty::bisect {1.0 1.021}]
test::check "bisect: a bracket 21 ps wide takes a try on the 1 ps grid" [expr {$tries eq {1.01}}] $tries
set tries [liberty::bisect {1.0 1.02}]
test::check "bisect: a bracket 20 ps wide is closed" [expr {$tries eq {}}] $tries

# The search on a model of the cell in place of ngspice: each search writes from its own edge
# time on, keeps below it less a band of undecided outcomes, and counts its runs. A hold try
# overwrites the value just written from an earlier edge than a setup try writes.
namespace eval model {
    variable edges
    variable bands
    variable runs 0
}
proc model::run {folder corner check direction tries} {
    variable edges
    variable bands
    variable runs
    incr runs
    set outcomes {}
    foreach try $tries {
        lassign $try wwl_slew wd_slew offset
        set edge [dict get $edges $check,$direction,$wwl_slew,$wd_slew]
        set band [dict get $bands $direction]
        lappend outcomes [expr {$offset >= $edge ? 1 : ($offset > $edge - $band ? "u" : 0)}]
    }
    return $outcomes
}
puts "searching a model of the cell"
set model::edges [dict create]
foreach {key edge} {rise,0.1,0.1 0.917 rise,0.1,0.8 1.2 rise,0.8,0.1 0.7 rise,0.8,0.8 1.05 \
        fall,0.1,0.1 4.761 fall,0.1,0.8 5.3 fall,0.8,0.1 4.0 fall,0.8,0.8 4.9} {
    dict set model::edges setup,$key $edge
    dict set model::edges hold,$key [expr {$edge - 0.3}]
}
set model::bands {rise 0 fall 0.3}
set result [liberty::constraints $folder/model $corner model::run]
set setups [dict get $result rise.setup]
set holds [dict get $result fall.hold]
test::check "model: setups of a rising WD lie 20 ps to 40 ps above each edge, in both slew orders" \
    [expr {[llength $setups] == 2 && [lindex $setups 0 0] >= 0.937 && [lindex $setups 0 0] <= 0.957
        && [lindex $setups 0 1] >= 1.22 && [lindex $setups 0 1] <= 1.24
        && [lindex $setups 1 0] >= 0.72 && [lindex $setups 1 0] <= 0.74}] $setups
test::check "model: hold of a falling WD is the latest keep of the hold tries less the margin, below the undecided band" \
    [expr {-[lindex $holds 0 0] <= 4.141 && -[lindex $holds 0 0] >= 4.121}] $holds
test::check "model: hold of a rising WD 20 ps to 40 ps above the negative of its hold edge, 0.617 ns" \
    [expr {[lindex [dict get $result rise.hold] 0 0] >= -0.597 && [lindex [dict get $result rise.hold] 0 0] <= -0.577}] \
    [dict get $result rise.hold]
test::check "model: setup of a falling WD 20 ps to 40 ps above 4.761 ns" \
    [expr {[lindex [dict get $result fall.setup] 0 0] >= 4.781 && [lindex [dict get $result fall.setup] 0 0] <= 4.801}] \
    [dict get $result fall.setup]
test::check "model: every setup and hold is on the 1 ps grid" \
    [expr {[lsearch -not -regexp [concat {*}$setups {*}$holds] {^-?\d+(\.\d{1,3})?$}] < 0}] [concat $setups $holds]
test::check "model: four runs a round, one for each check and direction" \
    [expr {$model::runs == 4 * [dict get $result rounds]}] "$model::runs runs in [dict get $result rounds] rounds"
dict set model::edges setup,rise,0.8,0.8 8.5
test::refused model LIBERTY "a setup edge beyond the widest window" {liberty::constraints $folder/model $corner model::run} "setup edge for rise at WWL slew 0.8 ns and WD slew 0.8 ns is outside 0.0 ns to 8.0 ns"
dict set model::edges setup,rise,0.8,0.8 0.005
test::refused model LIBERTY "a setup edge below the widest window" {liberty::constraints $folder/model $corner model::run} "outside 0.0 ns to 8.0 ns"
dict set model::edges setup,rise,0.8,0.8 1.05
dict set model::edges hold,fall,0.1,0.8 8.5
test::refused model LIBERTY "a hold edge beyond the widest window" {liberty::constraints $folder/model $corner model::run} "hold edge for fall at WWL slew 0.1 ns and WD slew 0.8 ns is outside 0.0 ns to 8.0 ns"
dict set model::edges hold,fall,0.1,0.8 0.005
test::refused model LIBERTY "a hold edge below the widest window" {liberty::constraints $folder/model $corner model::run} "kept the value up to 0.0 ns"
dict set model::edges hold,fall,0.1,0.8 5.0
set liberty::most_rounds 5
test::refused model LIBERTY "a search that does not close within its rounds" {liberty::constraints $folder/model $corner model::run} "still open after 5 rounds"
set liberty::most_rounds 12

# Sources and edges
puts "writing sources"
set edge [liberty::edge 2.0 0.6 0 1.0]
test::check "edge: a 0.6 ns slew ramps over 1 ns about its middle" [expr {$edge eq {1.5 0 2.5 1.0}}] $edge
test::refused pwl LIBERTY "a source that goes back in time" {liberty::pwl wd0 wd0 {0 0 2 1 1 0}} "goes back in time at 1 ns"

# Read the LEF abstract
puts "reading LEF abstracts"
set view [liberty::lef_view views/local_array_16x8.lef]
test::near "lef: area of local_array_16x8" [dict get $view area] [expr {42.1 * 110.43}] 0.001 " um2"
set buses [liberty::buses [dict get $view pins]]
test::check "lef: buses in port order with their widths" \
    [expr {[lrange $buses 0 2] eq {{WWL 16} {RWL 16} {CLE 8}} && [lindex $buses 8] eq {GRBL 8}}] $buses
test::refused lef LIBERTY "a missing LEF" {liberty::lef_view $folder/none.lef} "no LEF"
set path [write_case nodirection.lef "MACRO x\n  SIZE 1.0 BY 2.0 ;\n  PIN A\n    USE SIGNAL ;\n  END A\nEND x\n"]
test::refused lef LIBERTY "a pin without a direction" {liberty::lef_view $path} "pin A has no DIRECTION or USE"
set path [write_case nosize.lef "MACRO x\n  PIN A\n    DIRECTION INPUT ;\n    USE SIGNAL ;\n  END A\nEND x\n"]
test::refused lef LIBERTY "a LEF without a size" {liberty::lef_view $path} "has no SIZE"
test::refused buses LIBERTY "bus bits out of order" {liberty::buses {{A[0] input signal} {A[2] input signal}}} "bit 2 out of order"

# Write a Liberty text from made-up figures and read it back in OpenSTA
puts "writing a Liberty file from made-up figures"
set figures [dict create \
    read [dict create delay {{1 2 3} {2 3 4} {3 4 5}} transition {{0.5 1 2} {0.6 1.1 2.1} {0.7 1.2 2.2}}] \
    pins [dict create WWL {0.03 0.029} RWL {0.013 0.013} CLE {0.01 0.011} WD {0.01 0.0095} DRN {0.085 0.085} \
        EQ {0.043 0.043} PREB {0.021 0.022} RDE {0.017 0.017} leakage.VDD 0.7 leakage.VDDWB 0.06] \
    write [dict create rise.setup {{2.1 2.2} {2.3 2.4}} rise.hold {{-2.0 -2.1} {-2.2 -2.3}} \
        fall.setup {{4.1 4.2} {4.3 4.4}} fall.hold {{-4.0 -4.1} {-4.2 -4.3}} rounds 3]]
set path [write_case made_up.lib [liberty::text [liberty::corner ss_m40] $figures views/local_array_16x8.lef "of a test"]]
set text [test::text_of $path]
test::check "text: area from the LEF" [regexp {area : 4649\.1030;} $text]
test::check "text: leakage is the sum of both supplies" [regexp {cell_leakage_power : 0\.76;} $text]
test::check "text: input capacitance is the mean of rise and fall" [regexp {bus \(WWL\) \{[^\}]*capacitance : 0\.0295;} $text]
test::check "text: the slowest read is at the largest slew and load" [regexp {cell_fall \(read_delay\) \{\s*values \("1, 2, 3", \\\s*"2, 3, 4", \\\s*"3, 4, 5"\);} $text]
set script [write_case sta.tcl "read_liberty $path\n"]
lassign [test::run sta -no_init -exit $script] code output
test::check "text: OpenSTA reads it without a warning" [expr {$code == 0 && ![regexp -nocase {warning|error} $output]}] $output

test::finish
