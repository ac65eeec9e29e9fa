# Agreement of the bitcell measurements

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root
source tools/butterfly.tcl

set cases tests/cases/agreement
set extracted build/extracted/bitcell_tile.spice
set runs build/test/agreement
set corners {tt_27 {tt 27} ss_m40 {ss -40} ff_125 {ff 125}}

# Hold the N-curve to its second methods at two corners only, to keep the own tests within 3 core-minutes
set ncurve_corners {tt_27 ss_m40}
set snm_tolerance_mv 3.0
set crossing_tolerance_mv 3.0
set current_tolerance 0.02

# Find the crossings of two butterfly curves along Q; return {low middle high} in volts
proc butterfly_crossings {forced_q forced_qb} {
    set qbs [lmap row [dict get $forced_qb rows] {lindex $row 0}]
    set qs [lmap row [dict get $forced_qb rows] {lindex $row 1}]

    # Follow h(Q) = g(f(Q)) - Q, which falls through a stable crossing and rises through the middle one
    set found {}
    set before ""
    foreach row [dict get $forced_q rows] {
        lassign $row q qb
        set qb [expr {min(max($qb, [lindex $qbs 0]), [lindex $qbs end])}]
        set h [expr {[wrdata::interpolate $qbs $qs $qb] - $q}]
        if {$before eq ""} {
            if {$h <= 0} {
                lappend found $q
            }
        } else {
            lassign $before q0 h0
            set falls [expr {[llength $found] != 1}]
            if {($falls && $h0 > 0 && $h <= 0) || (!$falls && $h0 < 0 && $h >= 0)} {
                lappend found [expr {$q0 + ($q - $q0) * $h0 / ($h0 - $h)}]
            }
        }
        set before [list $q $h]
    }
    if {[llength $found] != 3} {
        error "[dict get $forced_q path]: the curves cross [llength $found] times along Q, not 3"
    }
    return $found
}

# Check the crossing finder on straight-line inverters worked by hand
proc ramp_table {path low high} {
    set stream [open $path w]
    puts $stream " v-sweep v(out)"
    for {set i 0} {$i <= 100} {incr i} {
        set x [expr {$i / 100.0}]
        set y [expr {$x <= $low ? 1.0 : ($x >= $high ? 0.0 : 1.0 - ($x - $low) / ($high - $low))}]
        puts $stream [format " %.6e %.6e" $x $y]
    }
    close $stream
}
file mkdir $runs/ramps
foreach {name q_low q_high qb_low qb_high want} {
    symmetric 0.4 0.6 0.4 0.6 0.5
    early_q 0.3 0.5 0.5 0.7 0.375
    late_q 0.5 0.7 0.3 0.5 0.625
} {
    ramp_table $runs/ramps/${name}_q.txt $q_low $q_high
    ramp_table $runs/ramps/${name}_qb.txt $qb_low $qb_high
    lassign [butterfly_crossings \
        [wrdata::read_table $runs/ramps/${name}_q.txt 2] \
        [wrdata::read_table $runs/ramps/${name}_qb.txt 2]] low middle high
    test::near "agreement: low crossing of straight-line inverters, $name" $low 0.0 1e-9 " V"
    test::near "agreement: middle crossing of straight-line inverters, $name" $middle $want 1e-9 " V"
    test::near "agreement: high crossing of straight-line inverters, $name" $high 1.0 1e-9 " V"
}
ramp_table $runs/ramps/monostable_q.txt 0.4 0.6
set stream [open $runs/ramps/monostable_qb.txt w]
puts $stream " v-sweep v(out)"
foreach x {0.0 0.5 1.0} {
    puts $stream " $x 0.0"
}
close $stream
set refused [catch {butterfly_crossings \
    [wrdata::read_table $runs/ramps/monostable_q.txt 2] \
    [wrdata::read_table $runs/ramps/monostable_qb.txt 2]} message]
test::check "agreement: a monostable pair of curves is refused" $refused "gave $message"

if {![file exists $extracted]} {
    test::check "agreement: extracted tile present" 0 "$extracted is missing; run make first"
    test::finish
}

# Write the decks of each corner on the extraction
set decks {}
dict for {corner setting} $corners {
    lassign $setting process temp
    set kinds [list butterfly benches/bitcell.sp seevinck benches/seevinck.sp]
    if {$corner in $ncurve_corners} {
        lappend kinds ncurve benches/ncurve.sp flip $cases/flip_current.sp write $cases/write_curves.sp
    }
    foreach {kind deck} $kinds {
        set name ${kind}_$corner
        test::deck [file join $runs $name] $process $temp 1.0 [list $extracted $deck]
        lappend decks $name
    }
}

# Add two tiles with unequal lobes at tt_27, one in each order
foreach side {q qb} {
    foreach {kind deck} {butterfly benches/bitcell.sp seevinck benches/seevinck.sp} {
        set name ${kind}_skewed_$side
        test::deck [file join $runs $name] tt 27 1.0 [list $cases/skewed_${side}_tile.spice $deck]
        lappend decks $name
    }
}

# Run them side by side, one thread each
puts "running [llength $decks] ngspice decks: [join [dict keys $corners] {, }], with the N-curve at [join $ncurve_corners { and }], and two skewed tiles at tt_27"
flush stdout
set channels {}
foreach name $decks {
    dict set channels $name [test::start_run [file join $runs $name]]
}
foreach name $decks {
    set folder [file join $runs $name]
    lassign [test::finish_run [dict get $channels $name] $folder] ok log($name)
    test::check "agreement: $name runs" $ok "ngspice failed; see $folder/run.log"
}

# Compare each pair of methods at each corner
dict for {corner setting} $corners {
    lassign [test::run tclsh tools/butterfly.tcl $runs/butterfly_$corner 1.0] code butterfly
    test::check "agreement: butterfly reads $corner" [expr {$code == 0}] $butterfly

    # Butterfly square against the Seevinck loop
    set square [test::figure $butterfly hold_snm_mv]
    set loop [test::figure $log(seevinck_$corner) snm_mv]
    if {[string is double -strict $square] && [string is double -strict $loop]} {
        puts [format "%s: hold SNM by butterfly %.3f mV, by Seevinck loop %.3f mV, difference %.3f mV" \
            $corner $square $loop [expr {$square - $loop}]]
    }
    test::near "agreement: butterfly within $snm_tolerance_mv mV of the Seevinck loop at $corner" \
        $square $loop $snm_tolerance_mv " mV"

    if {$corner ni $ncurve_corners} {
        continue
    }
    lassign [test::run tclsh tools/ncurve.tcl $runs/ncurve_$corner] code ncurve
    test::check "agreement: ncurve reads $corner" [expr {$code == 0}] $ncurve

    # SINM and WTI against the least currents that flip the cell
    foreach {figure condition} {sinm_ua hold wti_ua write} {
        set margin [test::figure $ncurve $figure]
        set flip [test::figure $log(flip_$corner) ${condition}_flip_current_ua]
        if {[string is double -strict $margin] && [string is double -strict $flip] && $flip > 0} {
            set share [expr {($margin - $flip) / $flip}]
            puts [format "%s: %s %.5f uA, least flipping current in %s %.5f uA, difference %.3f%%" \
                $corner $figure $margin $condition $flip [expr {100.0 * $share}]]
            test::check "agreement: $figure within [expr {100 * $current_tolerance}]% of the flipping current at $corner" \
                [expr {abs($share) <= $current_tolerance}] "$figure $margin uA, flipping current $flip uA"
        } else {
            test::check "agreement: $figure and the flipping current measured at $corner" 0 "$figure '$margin', flipping current '$flip'"
        }
    }

    # SVNM and WTV against the crossings of the butterfly curves
    foreach {figure folder forced_q forced_qb first second} {
        svnm_mv butterfly hold_q hold_qb 0 1
        wtv_mv write write_q write_qb 1 2
    } {
        set margin [test::figure $ncurve $figure]
        if {[catch {
            set found [butterfly_crossings \
                [wrdata::read_table $runs/${folder}_$corner/$forced_q.txt 2] \
                [wrdata::read_table $runs/${folder}_$corner/$forced_qb.txt 2]]
        } message]} {
            test::check "agreement: butterfly crossings for $figure found at $corner" 0 $message
            continue
        }
        set distance [expr {1000.0 * ([lindex $found $second] - [lindex $found $first])}]
        if {[string is double -strict $margin]} {
            puts [format "%s: %s %.3f mV, distance of the butterfly crossings %.3f mV, difference %.3f mV" \
                $corner $figure $margin $distance [expr {$margin - $distance}]]
        }
        test::near "agreement: $figure within $crossing_tolerance_mv mV of the butterfly crossings at $corner" \
            $margin $distance $crossing_tolerance_mv " mV"
    }
}

# Check that the Seevinck loop prints the smaller lobe, and agrees with the butterfly, in both orders
foreach {side smaller larger} {q snm_lobe_q1_mv snm_lobe_q0_mv qb snm_lobe_q0_mv snm_lobe_q1_mv} {
    set log_text $log(seevinck_skewed_$side)
    set low [test::figure $log_text $smaller]
    set high [test::figure $log_text $larger]
    set snm [test::figure $log_text snm_mv]
    puts "skewed $side: $smaller = $low, $larger = $high, snm_mv = $snm"
    test::check "agreement: skewing $side makes $smaller the smaller lobe by more than 10 mV" \
        [expr {[string is double -strict $low] && [string is double -strict $high] && $high - $low > 10}] \
        "$smaller '$low', $larger '$high'"
    test::near "agreement: the Seevinck loop prints the smaller lobe with $side skewed" $snm $low 0.001 " mV"

    lassign [test::run tclsh tools/butterfly.tcl $runs/butterfly_skewed_$side 1.0] code butterfly
    set square [test::figure $butterfly hold_snm_mv]
    if {[string is double -strict $square] && [string is double -strict $snm]} {
        puts [format "skewed %s: hold SNM by butterfly %.3f mV, by Seevinck loop %.3f mV, difference %.3f mV" \
            $side $square $snm [expr {$square - $snm}]]
    }
    test::near "agreement: butterfly within $snm_tolerance_mv mV of the Seevinck loop with $side skewed" \
        $square $snm $snm_tolerance_mv " mV"
}

test::finish
