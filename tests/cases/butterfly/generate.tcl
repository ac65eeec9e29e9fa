# Butterfly case tables

set here [file dirname [file normalize [info script]]]

# Spread count points evenly from 0 to top
proc grid {top count} {
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        lappend points [expr {$top * $i / ($count - 1)}]
    }
    return $points
}

# Model a piecewise-linear inverter: top up to low, 0 from high
proc ramp {low high top x} {
    if {$x <= $low} { return $top }
    if {$x >= $high} { return 0.0 }
    return [expr {$top * ($high - $x) / ($high - $low)}]
}

# Model a smooth inverter of finite gain
proc logistic {middle width top x} {
    return [expr {$top / (1.0 + exp(($x - $middle) / $width))}]
}

# Interpolate Q and QB between knots, past the last one along its segment
proc knot_values {knots wwl} {
    for {set i 1} {$i < [llength $knots]} {incr i} {
        lassign [lindex $knots $i-1] w0 q0 qb0
        lassign [lindex $knots $i] w1 q1 qb1
        if {$wwl <= $w1 || $i == [llength $knots] - 1} {
            set fraction [expr {($wwl - $w0) / ($w1 - $w0)}]
            return [list [expr {$q0 + ($q1 - $q0) * $fraction}] [expr {$qb0 + ($qb1 - $qb0) * $fraction}]]
        }
    }
}

# Format a table as ngspice wrdata writes it with wr_vecnames and wr_singlescale
proc table_text {names rows} {
    set text ""
    foreach name $names {
        append text [format " %-15s" $name]
    }
    append text \n
    foreach row $rows {
        foreach value $row {
            append text [format "% .8e " $value]
        }
        append text \n
    }
    return $text
}

# Write one table into a case folder
proc put {case name text} {
    set folder [file join $::here $case]
    file mkdir $folder
    set stream [open [file join $folder $name.txt] w]
    puts -nonewline $stream $text
    close $stream
}

# Write a hold sweep from an inverter command prefix
proc hold_text {scale inverter read} {
    set rows {}
    foreach x $scale {
        lappend rows [list $x [{*}$inverter $x]]
    }
    return [table_text [list v-sweep v($read)] $rows]
}

# Write a write sweep through knots {wwl q qb}
proc write_text {scale knots} {
    set rows {}
    foreach wwl $scale {
        lappend rows [list $wwl {*}[knot_values $knots $wwl]]
    }
    return [table_text {v-sweep v(q) v(qb)} $rows]
}

# Replace one line of a table, counting the header as line 1
proc edit_line {text number line} {
    set lines [split $text \n]
    lset lines $number-1 $line
    return [join $lines \n]
}

# Set the plain sweep and the write_flip knots
set plain [grid 1.0 21]
set knots(write_0) {{0 1 0} {0.70 0.8 0.2} {0.75 0.1 0.9} {1 0 1}}
set knots(write_1) {{0 0 1} {0.60 0.3 0.7} {0.65 0.8 0.2} {1 1 0}}

# Fill a case folder with the symmetric pair and the write_flip writes
proc plain_case {case} {
    put $case hold_q [hold_text $::plain {ramp 0.4 0.6 1.0} qb]
    put $case hold_qb [hold_text $::plain {ramp 0.4 0.6 1.0} q]
    put $case write_0 [write_text $::plain $::knots(write_0)]
    put $case write_1 [write_text $::plain $::knots(write_1)]
}

# Write the hold cases
plain_case symmetric

set scale [grid 1.8 21]
put symmetric_1v8 hold_q [hold_text $scale {ramp 0.72 1.08 1.8} qb]
put symmetric_1v8 hold_qb [hold_text $scale {ramp 0.72 1.08 1.8} q]
set knots_1v8(write_0) {{0 1.8 0} {1.26 1.44 0.36} {1.35 0.18 1.62} {1.8 0 1.8}}
set knots_1v8(write_1) {{0 0 1.8} {1.08 0.54 1.26} {1.17 1.44 0.36} {1.8 1.8 0}}
put symmetric_1v8 write_0 [write_text $scale $knots_1v8(write_0)]
put symmetric_1v8 write_1 [write_text $scale $knots_1v8(write_1)]

plain_case asymmetric
put asymmetric hold_qb [hold_text $plain {ramp 0.3 0.5 1.0} q]

plain_case asymmetric_exchanged
put asymmetric_exchanged hold_q [hold_text $plain {ramp 0.3 0.5 1.0} qb]

plain_case monostable
put monostable hold_qb [hold_text $plain {ramp 0.9 1.1 1.0} q]

plain_case smooth
set fine [grid 1.0 101]
put smooth hold_q [hold_text $fine {logistic 0.46 0.05 1.0} qb]
put smooth hold_qb [hold_text $fine {logistic 0.57 0.08 1.0} q]

# Write the write cases
plain_case write_flip

plain_case write_flip_exchanged
put write_flip_exchanged write_0 [write_text $plain {{0 1 0} {0.60 0.7 0.3} {0.65 0.2 0.8} {1 0 1}}]
put write_flip_exchanged write_1 [write_text $plain {{0 0 1} {0.70 0.2 0.8} {0.75 0.9 0.1} {1 1 0}}]

plain_case write_never_0
put write_never_0 write_0 [write_text $plain {{0 1 0} {1 0.7 0.3}}]

plain_case write_never_1
put write_never_1 write_1 [write_text $plain {{0 0 1} {1 0.3 0.7}}]

plain_case write_touch
put write_touch write_0 [write_text $plain {{0 1 0} {0.65 0.7 0.3} {0.70 0.5 0.5} {0.75 0.65 0.35} {0.85 0.6 0.4} {0.90 0.2 0.8} {1 0 1}}]

# Write the cases at each limit
plain_case end_low_1p0mv
put end_low_1p0mv hold_q [hold_text [lreplace $plain end end 0.999] {ramp 0.4 0.6 1.0} qb]

plain_case end_low_1p5mv
put end_low_1p5mv hold_q [hold_text [lreplace $plain end end 0.9985] {ramp 0.4 0.6 1.0} qb]

plain_case end_high_1p0mv
put end_high_1p0mv write_0 [write_text [lreplace $plain end end 1.001] $knots(write_0)]

plain_case end_high_1p5mv
put end_high_1p5mv write_0 [write_text [lreplace $plain end end 1.0015] $knots(write_0)]

plain_case start_1p0mv
put start_1p0mv write_1 [write_text [lreplace $plain 0 0 0.001] $knots(write_1)]

plain_case start_1p5mv
put start_1p5mv write_1 [write_text [lreplace $plain 0 0 0.0015] $knots(write_1)]

plain_case three_points
put three_points write_0 [write_text {0 0.5 1} {{0 1 0} {0.5 1 0} {1 0 1}}]

plain_case two_points
put two_points write_0 [write_text {0 1} {{0 1 0} {1 0 1}}]

# Let QB - Q fall by 1.5 uV and by 0.5 uV over the first step of hold_q
foreach {case top} {step_1p5uv 0.9999985 step_0p5uv 0.9999995} {
    plain_case $case
    set rows {}
    foreach x $plain {
        lappend rows [list $x [ramp 0.4 0.6 1.0 $x]]
    }
    lset rows 0 1 0.95
    lset rows 1 1 $top
    put $case hold_q [table_text {v-sweep v(qb)} $rows]
}

plain_case start_state_1mv
put start_state_1mv write_0 [write_text $plain {{0 0.5005 0.4995} {0.05 0.4 0.6} {1 0 1}}]

plain_case start_state_0mv
put start_state_0mv write_0 [write_text $plain {{0 0.5 0.5} {0.05 0.4 0.6} {1 0 1}}]

plain_case flip_past_vdd
put flip_past_vdd write_0 [write_text [lreplace $plain end end 1.0008] {{0 1 0} {0.95 0.8 0.2} {1.0008 0.499 0.501}}]

# Write the broken cases
plain_case missing_file
file delete [file join $here missing_file write_1.txt]

plain_case empty_file
put empty_file hold_qb ""

plain_case garbled_line
set text [hold_text $plain {ramp 0.4 0.6 1.0} qb]
put garbled_line hold_q [edit_line $text 6 [format "% .8e %s" 0.2 timestep]]

plain_case nan_value
set text [write_text $plain $knots(write_0)]
put nan_value write_0 [edit_line $text 9 [format "% .8e % .8e nan" 0.35 0.9]]

plain_case header_columns
put header_columns write_0 [table_text {v-sweep v(q)} [lmap row [lrange [split [write_text $plain $knots(write_0)] \n] 1 end-1] {lrange $row 0 1}]]

plain_case short_line
set text [hold_text $plain {ramp 0.4 0.6 1.0} q]
put short_line hold_qb [edit_line $text 8 [format "% .8e " 0.3]]

plain_case header_missing
set text [hold_text $plain {ramp 0.4 0.6 1.0} qb]
put header_missing hold_q [join [lrange [split $text \n] 1 end] \n]

plain_case sweep_short
put sweep_short hold_q [hold_text [grid 0.95 20] {ramp 0.4 0.6 1.0} qb]

plain_case not_increasing
put not_increasing write_0 [write_text [lreplace $plain 7 7 0.30] $knots(write_0)]

plain_case not_monotone
set text [hold_text $plain {ramp 0.4 0.6 1.0} q]
put not_monotone hold_qb [edit_line $text 12 [format "% .8e % .8e " 0.5 0.9]]

plain_case no_common_range
put no_common_range hold_q [hold_text $plain {apply {{x} {expr {5.0 - 0.5 * $x}}}} qb]

plain_case wrong_state_0
put wrong_state_0 write_0 [write_text $plain $knots(write_1)]

plain_case wrong_state_1
put wrong_state_1 write_1 [write_text $plain $knots(write_0)]

# Give the argument cases good tables
foreach case {arguments_one arguments_three vdd_not_number vdd_mismatch} {
    plain_case $case
}
puts "wrote the butterfly case tables under $here"
