# Guard ring check tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set cases tests/cases/guard_ring
set runs build/test/guard_ring

# Ring as lib/guard_ring.tcl draws it, in um
set width 0.41
set clearance 0.2
set drawn_pitch 0.49

proc guard {args} {
    return [test::run $::python tools/check_guard.py {*}$args]
}

# Length of the centre line and licon count of a ring around a frame, by hand
proc by_hand {frame_width frame_height} {
    global width clearance drawn_pitch
    set out [expr {2 * ($clearance + $width / 2.0)}]
    set across [expr {$frame_width + $out}]
    set up [expr {$frame_height + $out}]
    set gaps_across [expr {int(ceil($across / $drawn_pitch - 1e-9))}]
    set gaps_up [expr {int(ceil($up / $drawn_pitch - 1e-9))}]
    set length [format %.3f [expr {2 * ($across + $up)}]]
    return [list $length [expr {2 * ($gaps_across + 1) + 2 * ($gaps_up + 1) - 4}]]
}

# Length and cut count as the check prints them for CELL
proc printed {output cell} {
    if {[regexp -line "^$cell: ring width .*; length (\\S+) um on the centre line; (\\d+) licon cuts" $output -> length count]} {
        return [list $length $count]
    }
    return {}
}

# Write the synthetic rings
file delete -force $runs
file mkdir $runs
lassign [test::run $python $cases/make_rings.py $runs] code output
test::check "guard ring: synthetic rings written" [expr {$code == 0}] $output

# The closed ring against the hand calculation of a 4.19 um by 6.19 um core
lassign [guard $runs/closed.gds] code output
set want [by_hand 4.19 6.19]
set got [printed $output ring_case]
puts "closed ring: length and licon cuts $got, by hand $want"
test::check "guard ring: a closed ring passes" [expr {$code == 0 && [regexp -line {^PASS guard ring of ring_case$} $output]}] "exit $code: $output"
test::check "guard ring: the closed ring's length and cut count match the hand calculation" [expr {$got eq $want}] "got $got, want $want"

# Cases that must pass or fail with their line
foreach {name gds pass words} {
    "cuts exactly 0.5 um apart" pitch_at_limit 1 ""
    "cuts 0.505 um apart on the first side" pitch_past_first 0 "licon cuts 0.505 um apart on the tap ring, past 0.500 um"
    "cuts 0.505 um apart across the last corner" pitch_past_last 0 "licon cuts 0.505 um apart on the tap ring, past 0.500 um"
    "a left side 0.405 um wide" narrow_left 0 "the tap ring is 0.405 um wide, under 0.410 um"
    "a right side 0.405 um wide" narrow_right 0 "the tap ring is 0.405 um wide, under 0.410 um"
    "a gap in the tap" gap_tap 0 "no closed ring on tap"
    "a gap in li1" gap_li 0 "no closed ring on li1 around the array"
    "a gap in met1" gap_met1 0 "no closed ring on met1 around the array"
    "a diffusion outside the ring" diffusion_outside 0 "1 shape of diffusion or n-well outside the tap ring"
    "an n-well outside the ring" nwell_outside 0 "1 shape of diffusion or n-well outside the tap ring"
    "a ring not joined to VSS" not_joined 0 "the ring is not joined to the VSS pin"
    "a ring joined to VDD" joined_to_vdd 0 "the ring is not joined to the VSS pin"
    "a ring joined to VSS and VDD" joined_to_both 0 "the ring is joined to VDD"
    "a ring of n+ tap" nplus 0 "the tap ring is not p+ tap outside the n-well"
    "a ring with a step in one side" notched 0 "tap: the ring is not rectangular"
    "a garbled GDS" garbled 0 "can't be read as GDS"
} {
    lassign [guard $runs/$gds.gds] code output
    if {$pass} {
        test::check "guard ring: $name passes" [expr {$code == 0 && [regexp -line {^PASS guard ring of ring_case$} $output]}] "exit $code: $output"
    } else {
        set line [regexp -inline -line "^FAIL guard ring of \[^:\]+: [string map {( \\( ) \\) . \\. + \\+} $words].*$" $output]
        test::check "guard ring: $name fails" [expr {$code == 1 && [llength $line] \
            && ![regexp -line {^PASS} $output]}] "exit $code: $output"
    }
}
# The worst of two layouts, in both orders
foreach order {{closed gap_tap} {gap_tap closed}} {
    lassign [guard {*}[lmap name $order {string cat $runs/ $name .gds}]] code output
    test::check "guard ring: [join $order " then "] fails one of two" [expr {$code == 1 \
        && [regexp -line {^PASS guard ring of ring_case$} $output] \
        && [regexp -line {^FAIL guard ring of ring_case: no closed ring on tap$} $output] \
        && [regexp -line {^guard ring check: 1 of 2 layouts passed$} $output]}] "exit $code: $output"
}

# A missing layout and no layout
lassign [guard $runs/nothere.gds] code output
test::check "guard ring: a missing GDS fails" [expr {$code == 1 \
    && [regexp -line "^FAIL guard ring of $runs/nothere.gds: no such layout$" $output]}] "exit $code: $output"
lassign [guard] code output
test::check "guard ring: no layout named fails" [expr {$code == 2}] "exit $code: $output"

# The built 16x2 array against the tiler's frame
set log build/layout.log
set gds build/gds/local_array_16x2.gds
if {![file exists $log] || ![file exists $gds]} {
    test::check "guard ring: built array present" 0 "$log or $gds is missing; run make first"
} elseif {![regexp -line {^drawing local_array_16x2 in a frame (\S+) by (\S+) um$} [test::text_of $log] -> frame_width frame_height]} {
    test::check "guard ring: the layout log gives the frame of local_array_16x2" 0 "no frame line in $log"
} else {
    lassign [guard $gds] code output
    set want [by_hand $frame_width $frame_height]
    set got [printed $output local_array_16x2]
    puts "local_array_16x2 in a $frame_width by $frame_height um frame: length and licon cuts $got, by hand $want"
    test::check "guard ring: local_array_16x2 passes" [expr {$code == 0 \
        && [regexp -line {^PASS guard ring of local_array_16x2$} $output]}] "exit $code: $output"
    test::check "guard ring: local_array_16x2's length and cut count match the hand calculation" \
        [expr {$got eq $want}] "got $got, want $want"
}

test::finish
