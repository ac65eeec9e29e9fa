# LEF abstract tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $test::root tools check_lef.tcl]
cd $test::root
set technology [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set work [file join build test lef]
file mkdir $work

# Expect the check to refuse a LEF with a message holding WORDS
proc refused {name lef schematic words} {
    global technology
    set code [catch {check_lef::check $technology $lef $schematic} message options]
    set trapped [expr {$code == 1 && [lindex [dict get $options -errorcode] 0] eq "INPUT"}]
    test::check "lef: $name is refused" [expr {$trapped && [string match "*$words*" $message]}] "exit $code: $message"
}

# Write a broken copy of a LEF; return its path
proc variant {name text} {
    global work
    set path [file join $work $name.lef]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# Read both committed abstracts into OpenROAD
foreach cell {local_array_16x8 local_array_16x2} {
    puts "reading views/$cell.lef into OpenROAD"
    set code [catch {check_lef::check $technology views/$cell.lef cells/$cell.spice} result]
    test::check "lef: views/$cell.lef reads with no warning, its pins in the schematic's order" [expr {$code == 0}] $result
    if {!$code} {
        puts [join $result \n]
    }
}

# Take the 16x2 abstract apart
puts "reading broken copies of views/local_array_16x2.lef into OpenROAD"
set good [test::text_of views/local_array_16x2.lef]
set schematic cells/local_array_16x2.spice
regexp {\n  PIN WWL\[0\]\n.*?\n  END WWL\[0\]\n} $good first
regexp {\n  PIN WWL\[1\]\n.*?\n  END WWL\[1\]\n} $good second
regexp {\n  PIN VSS\n.*?\n  END VSS\n} $good ground

refused "a LEF cut off halfway" [variant cut_off [string range $good 0 [expr {[string length $good] / 2}]]] $schematic "error"
refused "a LEF with the obsolete NOWIREEXTENSIONATPIN" \
    [variant obsolete [regsub {\n} $good "\n  NOWIREEXTENSIONATPIN ON ;\n"]] $schematic "NOWIREEXTENSIONATPIN"
refused "a LEF with WWL\[0\] and WWL\[1\] swapped" \
    [variant swapped [string map [list $first $second $second $first] $good]] $schematic "differ from the schematic"
refused "a LEF without VSS" [variant no_ground [string map [list $ground "\n"] $good]] $schematic "differ from the schematic"
refused "a LEF with GRBL\[0\] as an input" \
    [variant grbl_input [regsub {(PIN GRBL\[0\]\n    DIRECTION )OUTPUT} $good {\1INPUT}]] $schematic "is INPUT SIGNAL, not OUTPUT SIGNAL"
refused "a LEF with VSS used as power" \
    [variant vss_power [regsub {(PIN VSS\n    DIRECTION INOUT ;\n    USE )GROUND} $good {\1POWER}]] $schematic "VSS is INOUT POWER"
refused "a LEF of class CORE" [variant core [string map {"CLASS BLOCK" "CLASS CORE"} $good]] $schematic "not BLOCK"
refused "the 16x2 abstract against the 16x8 schematic" views/local_array_16x2.lef cells/local_array_16x8.spice "no macro local_array_16x8"
refused "a missing LEF" [file join $work missing.lef] $schematic "no such file"
refused "a missing schematic" views/local_array_16x2.lef [file join $work missing.spice] "no such schematic"

set code [catch {check_lef::check [file join $work missing.tlef] views/local_array_16x2.lef $schematic} message]
test::check "lef: a missing technology LEF is refused" [expr {$code == 1 && [string match "*no such file*" $message]}] $message

# Take a wrong argument count from the command line
lassign [test::run tclsh tools/check_lef.tcl views/local_array_16x2.lef $schematic] code output
test::check "lef: two arguments are refused" [expr {$code == 1 && [string match "usage:*" $output]}] "exit $code: $output"

test::finish
