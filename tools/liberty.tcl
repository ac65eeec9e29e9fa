# Liberty characterisation of the 16x8 local array

namespace eval liberty {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell local_array_16x8
    variable limits signoff/local_array.limits.toml
    variable netlist build/extracted/local_array_16x8.spice
    variable lef views/local_array_16x8.lef
    variable corners {tt_27 ss_m40 ff_125}
    variable rows 16
    variable columns 8

    # Table indices in ns and pF, with slews from 20% to 80% of the swing
    variable read_slews {0.1 0.4 1.0}
    variable read_loads {0.05 0.15 0.4}
    variable wwl_slews {0.1 0.8}
    variable wd_slews {0.1 0.8}

    # Widest window of the WD edge before the WWL fall, the resolution of the search in ns, and
    # the grid in ns to which every try is rounded, fine enough that the Liberty text prints it
    # exactly
    variable setup_range {0.0 8.0}
    variable resolution 0.02
    variable grid 0.001

    # Margin added to every setup and hold, for the spread over columns and row patterns. The
    # cells and patterns tried wrote within 10 ps of the searched cell.
    variable margin 0.02
    variable most_rounds 12

    # The cell that each check writes, as {row column others}, in a write cycle of its column,
    # with the data in the rest of its row: "zero", "new" (the value of the WD edge) or
    # "checkerboard". Of the cells and patterns tried, cell (15, 6) with zero on either side
    # needed the longest setup in both directions, and cell (15, 4), beside the middle tap strip,
    # with the row in a checkerboard, lost a value just written to the WD edge closest to the WWL
    # fall, or to one within 1.3 ps of it.
    variable cells {setup {15 6 zero} hold {15 4 checkerboard}}

    # WWL pulse of a hold try in ns, from half swing to half swing: the architecture's pulse,
    # in which the cell is first written with the other value before WD moves
    variable hold_pulse 10.0

    # Time after the WWL fall at which a write try is judged, in ns, and the band above VSS, as a
    # share of the supply, in which the low node of a complete write or keep must lie
    variable decision 4.0
    variable rail_band 0.1

    # Pins whose capacitance is measured, each with the idle level of its bus
    variable pin_idle {WWL 0 RWL 0 CLE 0 WD 0 DRN 1 EQ 1 PREB 0 RDE 0}
}

proc liberty::fail {message} {
    return -code error -errorcode {LIBERTY} $message
}

# Read one corner of the locked specification; return a dict of process, vdd and temp
proc liberty::corner {name {path ""}} {
    variable root
    variable limits
    if {$path eq ""} {
        set path [file join $root $limits]
    }
    if {![file exists $path]} {
        fail "no limits file $path"
    }
    set stream [open $path]
    set lines [split [read $stream] \n]
    close $stream

    # Collect the keys of each [[corner]] table up to the next table
    set blocks {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend blocks $current
            }
            set inside [expr {$line eq "\[\[corner\]\]"}]
            set current [dict create]
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"?([^"]*?)"?\s*$} $line -> key value]} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend blocks $current
    }
    foreach block $blocks {
        if {![dict exists $block name] || [dict get $block name] ne $name} {
            continue
        }
        set values [dict create name $name]
        foreach key {process vdd temp} {
            if {![dict exists $block $key]} {
                fail "corner $name in $path has no $key"
            }
            dict set values $key [dict get $block $key]
        }
        foreach key {vdd temp} {
            if {![is_number [dict get $values $key]]} {
                fail "corner $name in $path has $key [dict get $values $key], not a number"
            }
        }
        return $values
    }
    fail "no corner $name in $path"
}

# A finite number; Tcl also takes nan and inf as doubles
proc liberty::is_number {value} {
    return [expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}]
}

# Model lines of a corner, as signoff writes them for its own runs
proc liberty::header {corner} {
    set process [dict get $corner process]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list "* [dict get $corner name], [dict get $corner vdd] V, [dict get $corner temp] C"]
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $name=0"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $name=1"
    }
    foreach file [list parameters_fet_$process.spice parameters_res_nom.spice parameters_cap_nom.spice \
            models_global.spice models_fet.spice models_bjt.spice models_diodes.spice \
            models_resistors.spice models_capacitors.spice] {
        lappend lines ".include $models/continuous/$file"
    }
    lappend lines ".include $models/corners/$process.spice" \
        ".include $models/corners/$process/specialized_cells.spice" \
        ".include $models/rescap/res_typical__cap_typical.spice" \
        ".include $models/rescap/res_typical__cap_typical__lin.spice" \
        ".temp [dict get $corner temp]"
    return [join $lines \n]\n
}

proc liberty::write_file {path text} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Write a deck from a bench and its generated parts, run it in FOLDER and return its measures
proc liberty::simulate {folder bench corner stimulus state measures} {
    variable root
    variable netlist
    set netlist_path [file join $root $netlist]
    if {![file exists $netlist_path]} {
        fail "no extracted netlist $netlist_path; run make netlists"
    }
    file mkdir $folder
    write_file [file join $folder .spiceinit] [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    } \n]\n
    write_file [file join $folder header.inc] [header $corner]
    write_file [file join $folder stimulus.inc] $stimulus
    write_file [file join $folder state.inc] $state
    write_file [file join $folder measures.inc] $measures
    write_file [file join $folder run.sp] [join [list \
        "* [file rootname [file tail $bench]] at [dict get $corner name]" \
        ".include header.inc" ".include $netlist_path" ".include [file join $root $bench]" \
        ".param vdd=[dict get $corner vdd]" ".end"] \n]\n

    # Keep OpenMP to one thread as well, whatever the caller's environment says
    set code [catch {exec sh -c {cd "$1" && exec env OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1 < /dev/null} \
        liberty $folder} problem]
    set log [file join $folder run.log]
    if {$code} {
        fail "ngspice failed in $folder: [string range $problem 0 200]"
    }
    return [measures_of $log]
}

# Read the measures of a log; an ngspice error, a failed measure or an .ic that names a node the
# netlist lacks voids the run, since ngspice only warns of the last and leaves the cell unset
proc liberty::measures_of {path} {
    if {![file exists $path]} {
        fail "no log $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|out of interval|non-existent node} $line]} {
            fail "$path: [string trim $line]"
        }
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(m_\w+)\s+=\s+(\S+)} $line -> name value]} {
            if {![is_number $value]} {
                fail "$path: measure $name is $value, not a number"
            }
            dict set values $name $value
        }
    }
    if {![regexp -line {^LIBERTY RUN DONE} $text]} {
        fail "$path: the run did not reach its end"
    }
    return $values
}

proc liberty::value {measures name} {
    if {![dict exists $measures $name]} {
        fail "measure $name is missing"
    }
    return [dict get $measures $name]
}

# Piecewise-linear source from a list of time and level pairs in ns and V
proc liberty::pwl {name node points} {
    set line "v$name $node 0 pwl("
    set previous -1
    foreach {time level} $points {
        if {$time <= $previous} {
            fail "source $name goes back in time at $time ns"
        }
        set previous $time
        append line [format " %.9gn %.9g" $time $level]
    }
    return "$line )"
}

# Edge of a ramp whose 50% point is at TIME, with SLEW from 20% to 80%
proc liberty::edge {time slew from to} {
    set full [expr {$slew / 0.6}]
    return [list [expr {$time - $full / 2}] $from [expr {$time + $full / 2}] $to]
}

# Latches outside the 128 storage cells, those of the dummy cells: pairs of nodes that drive each
# other through a pull-up of the bit cell's size. Each pair is {node node}, in sorted order.
proc liberty::spare_latches {path} {
    if {![file exists $path]} {
        fail "no extracted netlist $path; run make netlists"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set drives [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match X* [lindex $fields 0]] || [lindex $fields 5] ne "sky130_fd_pr__pfet_01v8"} {
            continue
        }
        if {"w=0.42" ni $fields || "l=0.25" ni $fields} {
            continue
        }
        lassign $fields - drain gate source
        if {$source eq "VDD" && $drain ne "VDD"} {
            dict lappend drives $gate $drain
        } elseif {$drain eq "VDD" && $source ne "VDD"} {
            dict lappend drives $gate $source
        }
    }
    set pairs {}
    dict for {gate outputs} $drives {
        foreach output $outputs {
            if {[dict exists $drives $output] && $gate in [dict get $drives $output] && $gate < $output
                    && ![regexp {^qb?\d+_\d+$} $gate]} {
                lappend pairs [list $gate $output]
            }
        }
    }
    return [lsort -unique $pairs]
}

# Spare latches of the extraction, found once a process
proc liberty::spares {} {
    variable root
    variable netlist
    variable spare_pairs
    if {![info exists spare_pairs]} {
        set pairs [spare_latches [file join $root $netlist]]
        if {$pairs eq {}} {
            fail "no spare latches in $netlist, which has dummy cells"
        }
        set spare_pairs $pairs
    }
    return $spare_pairs
}

# Cell start state: ROW_VALUES maps a row to its value in every column, or to a list a column;
# other rows hold a checkerboard, every spare latch sits at the rails with its first node high,
# and with BITLINES every write bitline starts at VSS
proc liberty::state {vdd row_values {bitlines 1}} {
    variable rows
    variable columns
    set lines {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            if {[dict exists $row_values $row]} {
                set values [dict get $row_values $row]
                set value [lindex $values [expr {[llength $values] == 1 ? 0 : $column}]]
            } else {
                set value [expr {($row + $column) % 2}]
            }
            lappend lines [format ".ic v(xdut.q%d_%d)=%g v(xdut.qb%d_%d)=%g" \
                $row $column [expr {$value * $vdd}] $row $column [expr {(1 - $value) * $vdd}]]
        }
    }
    foreach pair [spares] {
        lappend lines [format ".ic v(xdut.%s)=%g v(xdut.%s)=0" [lindex $pair 0] $vdd [lindex $pair 1]]
    }
    for {set column 0} {$column < $columns && $bitlines} {incr column} {
        lappend lines ".ic v(xdut.wbl$column)=0 v(xdut.wbln$column)=0"
    }
    return [join $lines \n]\n
}

# Control section that runs the transient and prints its measures. STEP in ns also bounds the
# time step, which ngspice otherwise keeps within its truncation error.
proc liberty::control {stop lines {step 0.1}} {
    return [join [list ".control" "set wr_singlescale" "tran ${step}n ${stop}n" {*}$lines \
        {echo "LIBERTY RUN DONE"} ".endc"] \n]\n
}

# A line must start a read within 2% of the supply
proc liberty::precharged {what level vdd} {
    if {![is_number $level] || $level < 0.98 * $vdd} {
        fail "$what starts at $level V, not precharged"
    }
}

# Outcome of a write try: 1 where the cell holds the value of a WD edge in DIRECTION, 0 where it
# holds its own, each with Q and QB at least half the supply apart and the low node within the
# rail band of VSS, and u for anything else, a write still under way included
proc liberty::outcome {q qb vdd direction} {
    variable rail_band
    if {![is_number $q] || ![is_number $qb]} {
        fail "cell levels $q and $qb are not numbers"
    }
    if {abs($q - $qb) < 0.5 * $vdd || min($q, $qb) > $rail_band * $vdd} {
        return u
    }
    return [expr {($q > $qb) == ($direction eq "rise")}]
}

# Read arcs: one window a slew, one of columns 1, 3 and 5 a load; return the delay and transition tables
proc liberty::read_arcs {folder corner} {
    variable read_slews
    variable read_loads
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    set period 30.0
    set rwl {0 0}
    set controls {0 0}
    set precharge [list 0 $vdd]
    set lines {}
    set window 0
    foreach slew $read_slews {
        set start [expr {$window * $period}]

        # Release the precharges and enable GRBL, then raise RWL
        set release [expr {$start + 3.0}]
        set rise [expr {$start + 4.0 + $slew / 1.2}]
        lappend controls {*}[edge $release 0.1 0 $vdd]
        lappend precharge {*}[edge $release 0.1 $vdd 0]
        lappend rwl {*}[edge $rise $slew 0 $vdd]

        # Lower RWL and precharge again before the next window
        set end [expr {$start + $period - 6.0}]
        lappend rwl {*}[edge $end $slew $vdd 0]
        lappend controls {*}[edge [expr {$end + 1.0}] 0.1 $vdd 0]
        lappend precharge {*}[edge [expr {$end + 1.0}] 0.1 0 $vdd]

        foreach load $read_loads column {1 3 5} {
            set name w${window}_c$column
            set from [format %.6gn $start]
            lappend lines \
                "meas tran m_start_$name find v(grbl$column) at=[format %.6gn [expr {$release - 0.1}]]" \
                "meas tran m_rbl_$name find v(xdut.rbl$column) at=[format %.6gn [expr {$release - 0.1}]]" \
                "meas tran m_delay_$name trig v(rwl0) val=$half td=$from rise=1 targ v(grbl$column) val=$half td=$from fall=1" \
                "meas tran m_high_$name when v(grbl$column)=[expr {0.8 * $vdd}] td=$from fall=1" \
                "meas tran m_low_$name when v(grbl$column)=[expr {0.2 * $vdd}] td=$from fall=1"
        }
        incr window
    }
    set stop [expr {$window * $period}]
    set stimulus [join [list [pwl rwl rwl0 $rwl] [pwl preb preb $controls] [pwl rde rde $controls] \
        [pwl gpre gpre $precharge] \
        [format ".param load0=%gp load1=%gp load2=%gp" {*}$read_loads]] \n]\n
    set rows_of [dict create]
    for {set row 1} {$row < 16} {incr row} {
        dict set rows_of $row 1
    }
    set state [state $vdd [dict merge $rows_of [dict create 0 {1 0 1 0 1 0 1 1}]]]
    set measures [simulate $folder benches/liberty_read.sp $corner $stimulus $state [control $stop $lines]]

    # Tables in ns, slews along the first index and loads along the second
    set delay {}
    set transition {}
    set window 0
    foreach slew $read_slews {
        set delay_row {}
        set transition_row {}
        foreach load $read_loads column {1 3 5} {
            set name w${window}_c$column
            precharged "RBL of column $column in window $window" [value $measures m_rbl_$name] $vdd
            precharged "GRBL of column $column in window $window" [value $measures m_start_$name] $vdd
            lappend delay_row [expr {[value $measures m_delay_$name] * 1e9}]
            lappend transition_row [expr {([value $measures m_low_$name] - [value $measures m_high_$name]) * 1e9}]
        }
        lappend delay $delay_row
        lappend transition $transition_row
        incr window
    }
    return [dict create delay $delay transition $transition]
}

# Write tries in the block's write cycle, one ngspice run for all of them: the row of the cell of
# CHECK (setup or hold, see cells) is read with its column selected and the seven other columns
# half-selected and writing back their row pattern, and each try starts again from the operating
# point. TRIES hold {wwl_slew wd_slew offset}, the WD edge in DIRECTION OFFSET ns ahead of the
# WWL fall. A setup try starts with the cell at the old value of the edge, and WD moves 1 ns after
# WWL is fully open. A hold try starts with the cell at the new value and WD at the old one, so the
# cell is written with the old value in the same pulse, and WWL is high for HOLD_PULSE ns. Return
# the outcome of each try (see outcome).
proc liberty::write_tries {folder corner check direction tries} {
    variable decision
    variable cells
    variable hold_pulse
    variable rows
    variable columns
    if {$check ni {setup hold}} {
        fail "check $check is neither setup nor hold"
    }
    if {$direction ni {rise fall}} {
        fail "direction $direction is neither rise nor fall"
    }
    lassign [dict get $cells $check] write_row write_column others
    if {![string is integer -strict $write_row] || $write_row < 0 || $write_row >= $rows
            || ![string is integer -strict $write_column] || $write_column < 0 || $write_column >= $columns} {
        fail "the $check cell ($write_row, $write_column) is not in the array"
    }
    if {$others ni {new zero checkerboard}} {
        fail "row pattern $others is none of new, zero and checkerboard"
    }
    if {$tries eq {}} {
        fail "no write tries"
    }
    set vdd [dict get $corner vdd]
    set half [expr {$vdd / 2}]
    set from [expr {$direction eq "rise" ? 0 : 1}]
    set to [expr {1 - $from}]
    set start [expr {$check eq "setup" ? $from : $to}]

    # Open the row and close it OFFSET ns after WD moves: a setup try moves WD 1 ns after the row
    # is fully open, and a hold try closes the row HOLD_PULSE ns after it opens
    set lines {}
    set stimulus {}
    set index 0
    set falls {}
    foreach try $tries {
        lassign $try wwl_slew wd_slew offset
        foreach value [list $wwl_slew $wd_slew $offset] {
            if {![is_number $value]} {
                fail "write try $try is not three numbers"
            }
        }
        set open 1.0
        if {$check eq "setup"} {
            set fall [expr {$open + $wwl_slew / 1.2 + max($offset, 0.0) + 1.0}]
        } else {
            set fall [expr {$open + $hold_pulse}]
            if {$offset + $wd_slew / 1.2 > $hold_pulse - $wwl_slew / 1.2} {
                fail "a hold try's WD edge $offset ns ahead of the WWL fall starts before WWL is fully open"
            }
        }
        set end [expr {$fall + $decision}]
        set wwl [list 0 0 {*}[edge $open $wwl_slew 0 $vdd] {*}[edge $fall $wwl_slew $vdd 0]]
        set wd [list 0 [expr {$from * $vdd}] {*}[edge [expr {$fall - $offset}] $wd_slew \
            [expr {$from * $vdd}] [expr {$to * $vdd}]]]
        if {$index == 0} {
            lappend stimulus [pwl wwl wwl$write_row $wwl] [pwl wd wd$write_column $wd]
        }
        lappend lines "alter @vwwl\[pwl\] = \[ [vector $wwl] \]" "alter @vwd\[pwl\] = \[ [vector $wd] \]" \
            "tran 0.1n [format %.9gn [expr {$end + 0.1}]]" \
            "meas tran m_q_t$index find v(xdut.q${write_row}_$write_column) at=[format %.9gn $end]" \
            "meas tran m_qb_t$index find v(xdut.qb${write_row}_$write_column) at=[format %.9gn $end]" \
            "meas tran m_fall_t$index when v(wwl$write_row)=$half fall=1"
        lappend falls $fall
        incr index
    }
    for {set row 0} {$row < $rows} {incr row} {
        if {$row != $write_row} {
            lappend stimulus "vwwl$row wwl$row 0 0"
        }
        lappend stimulus "vrwl$row rwl$row 0 [expr {$row == $write_row ? $vdd : 0}]"
    }
    for {set column 0} {$column < $columns} {incr column} {
        lappend stimulus "vcle$column cle$column 0 [expr {$column == $write_column ? $vdd : 0}]"
        if {$column != $write_column} {
            lappend stimulus "vwd$column wd$column 0 0"
        }
    }

    # The written cell holds its start value and each RBL the level that it reads from the row
    set row_data {}
    for {set column 0} {$column < $columns} {incr column} {
        if {$column == $write_column} {
            lappend row_data $start
        } elseif {$others eq "new"} {
            lappend row_data $to
        } elseif {$others eq "zero"} {
            lappend row_data 0
        } else {
            lappend row_data [expr {$column % 2}]
        }
    }
    set state [state $vdd [dict create $write_row $row_data] 0]
    foreach value $row_data column [lsort -integer [lsearch -all $row_data *]] {
        append state ".ic v(xdut.rbl$column)=[expr {$value * $vdd}]\n"
    }
    set control [join [list .control "set wr_singlescale" {*}$lines {echo "LIBERTY RUN DONE"} .endc] \n]\n
    set measures [simulate $folder benches/liberty_write.sp $corner [join $stimulus \n]\n $state $control]
    set outcomes {}
    foreach fall $falls index [lsearch -all $falls *] {
        check_fall $write_row $fall [value $measures m_fall_t$index]
        lappend outcomes [outcome [value $measures m_q_t$index] [value $measures m_qb_t$index] $vdd $direction]
    }
    return $outcomes
}

# Points of a source as the vector that ngspice's alter takes
proc liberty::vector {points} {
    return [join [lmap {time level} $points {format "%.9gn %.9g" $time $level}] " "]
}

# The WWL of a try must cross half the supply within 1 ps of the time its source was given
proc liberty::check_fall {row intended measured} {
    if {![is_number $measured] || abs($measured * 1e9 - $intended) > 0.001} {
        fail "WWL\[$row\] falls through half the supply at $measured s, not at $intended ns"
    }
}

# Narrow the bracket {LOW HIGH} of a search from its tries. OUTCOMES hold 0 where the cell kept
# the value that it held before the WD edge, 1 where it took the edge's value and "u" where it did
# neither. A setup bracket runs from the latest edge that did not write to the earliest later edge
# that wrote, and a hold bracket from the latest edge that kept the value to the earliest later
# edge that did not.
proc liberty::narrow {check bracket offsets outcomes} {
    lassign $bracket low high
    if {$check ni {setup hold}} {
        fail "check $check is neither setup nor hold"
    }
    if {$check eq "setup"} {
        foreach offset $offsets outcome $outcomes {
            if {$outcome ne "1" && $offset > $low} {
                set low $offset
            }
        }
        foreach offset $offsets outcome $outcomes {
            if {$outcome eq "1" && $offset > $low && $offset < $high} {
                set high $offset
            }
        }
    } else {
        foreach offset $offsets outcome $outcomes {
            if {$outcome ne "0" && $offset < $high} {
                set high $offset
            }
        }
        foreach offset $offsets outcome $outcomes {
            if {$outcome eq "0" && $offset > $low && $offset < $high} {
                set low $offset
            }
        }
    }
    return [list $low $high]
}

# Round a time to the grid of the tries
proc liberty::on_grid {time} {
    variable grid
    return [format %.9g [expr {round($time / $grid) * $grid}]]
}

# Try of the next round of a search: the middle of its bracket while that is wider than the
# resolution, or none
proc liberty::bisect {bracket} {
    variable resolution
    lassign $bracket low high
    set middle [on_grid [expr {($low + $high) / 2.0}]]
    if {$high - $low > $resolution + 1e-9 && $middle > $low && $middle < $high} {
        return [list $middle]
    }
    return {}
}

# Search the WD edge times that write the cell (setup tries) and that keep the value just written
# (hold tries), for each direction and grid point, by halving the bracket of every search in each
# round; return a dict of direction.check to tables, related (WWL) slews along the first index, and
# the number of rounds and tries. RUN takes a folder, corner, check, direction and tries, and
# returns their outcomes (write_tries).
proc liberty::constraints {folder corner {run liberty::write_tries}} {
    variable wwl_slews
    variable wd_slews
    variable setup_range
    variable most_rounds
    lassign $setup_range low high
    set searches {}
    foreach check {setup hold} {
        foreach direction {rise fall} {
            foreach wwl_slew $wwl_slews {
                foreach wd_slew $wd_slews {
                    lappend searches [list $check $direction $wwl_slew $wd_slew [list $low $high]]
                }
            }
        }
    }

    # Halve the widest window first; an edge that keeps it or writes it whole lies outside it.
    # The tries of one check and direction share a run.
    set round 0
    set count 0
    set kinds {setup.rise setup.fall hold.rise hold.fall}
    while {1} {
        set offsets {}
        set batches [dict create]
        foreach search $searches {
            lassign $search check direction wwl_slew wd_slew bracket
            set tries [bisect $bracket]
            lappend offsets $tries
            foreach offset $tries {
                dict lappend batches $check.$direction [list $wwl_slew $wd_slew $offset]
            }
        }
        if {[dict size $batches] == 0} {
            break
        }
        if {$round >= $most_rounds} {
            fail "the WD search is still open after $round rounds"
        }
        set results [dict create]
        foreach kind $kinds {
            if {[dict exists $batches $kind]} {
                set batch [dict get $batches $kind]
                lassign [split $kind .] check direction
                dict set results $kind [$run [file join $folder round${round}_${check}_$direction] $corner $check $direction $batch]
                incr count [llength $batch]
            }
        }
        set next {}
        set taken [dict create]
        foreach search $searches tries $offsets {
            lassign $search check direction wwl_slew wd_slew bracket
            if {$tries eq {}} {
                lappend next $search
                continue
            }
            set kind $check.$direction
            dict incr taken $kind 0
            set first [dict get $taken $kind]
            set outcomes [lrange [dict get $results $kind] $first [expr {$first + [llength $tries] - 1}]]
            dict incr taken $kind [llength $tries]
            lappend next [list $check $direction $wwl_slew $wd_slew [narrow $check $bracket $tries $outcomes]]
        }
        set searches $next
        incr round
    }

    # Setup is the earliest edge that writes, hold the negative of the latest that keeps the
    # value just written, each with the margin
    variable margin
    set tables [dict create]
    foreach search $searches {
        lassign $search check direction wwl_slew wd_slew bracket
        lassign $bracket first last
        if {$first <= $low || $last >= $high} {
            set words [expr {$check eq "setup" ? {did not write up to %s ns and wrote from %s ns} : {kept the value up to %s ns and did not from %s ns}}]
            fail "the WD $check edge for $direction at WWL slew $wwl_slew ns and WD slew $wd_slew ns is outside $low ns to $high ns (it [format $words $first $last])"
        }
        if {$check eq "setup"} {
            dict lappend tables $direction.setup [on_grid [expr {$last + $margin}]]
        } else {
            dict lappend tables $direction.hold [on_grid [expr {$margin - $first}]]
        }
    }
    set result [dict create rounds $round tries $count]
    set width [llength $wd_slews]
    foreach key [dict keys $tables] {
        set flat [dict get $tables $key]
        set rows {}
        for {set index 0} {$index < [llength $flat]} {incr index $width} {
            lappend rows [lrange $flat $index [expr {$index + $width - 1}]]
        }
        dict set result $key $rows
    }
    return $result
}

# Pin capacitances and leakage: one ramp up and down a pin, in the order of PIN_IDLE
proc liberty::pins {folder corner} {
    variable pin_idle
    set vdd [dict get $corner vdd]
    set nodes {WWL wwl0 RWL rwl0 CLE cle0 WD wd0 DRN drn EQ eq PREB preb RDE rde}
    set stimulus {}
    set lines {}
    set time 3.0
    foreach {pin idle} $pin_idle {
        set node [dict get $nodes $pin]
        set low [expr {$idle * $vdd}]
        set high [expr {(1 - $idle) * $vdd}]
        set first [edge [expr {$time + 0.2}] 0.1 $low $high]
        set second [edge [expr {$time + 2.2}] 0.1 $high $low]
        lappend stimulus [pwl [string tolower $pin] $node [list 0 $low {*}$first {*}$second]]
        lappend lines "meas tran m_first_[string tolower $pin] integ i(v[string tolower $pin]) from=[format %.6gn $time] to=[format %.6gn [expr {$time + 2.0}]]" \
            "meas tran m_second_[string tolower $pin] integ i(v[string tolower $pin]) from=[format %.6gn [expr {$time + 2.0}]] to=[format %.6gn [expr {$time + 4.0}]]"
        set time [expr {$time + 4.0}]
    }
    set measures [simulate $folder benches/liberty_pins.sp $corner [join $stimulus \n]\n \
        [state $vdd {}] [control [format %.6g $time] $lines]]

    # Charge from the source over the swing, in pF; a source's current is negative while it charges its pin
    set result [dict create]
    foreach {pin idle} $pin_idle {
        set first [expr {[value $measures m_first_[string tolower $pin]] / $vdd * 1e12}]
        set second [expr {[value $measures m_second_[string tolower $pin]] / $vdd * 1e12}]
        lassign [expr {$idle ? [list [expr {-$second}] $first] : [list [expr {-$first}] $second]}] rise fall
        if {$rise <= 0 || $fall <= 0} {
            fail "pin $pin draws no charge ($rise pF rising, $fall pF falling)"
        }
        dict set result $pin [list $rise $fall]
    }

    lassign [leakage [file join [file dirname $folder] leakage] $corner] vdd_leakage vddwb_leakage
    dict set result leakage.VDD $vdd_leakage
    dict set result leakage.VDDWB $vddwb_leakage
    return $result
}

# Sources that hold the measured pins of the pin deck at their idle levels
proc liberty::idle_sources {vdd} {
    variable pin_idle
    set nodes {WWL wwl0 RWL rwl0 CLE cle0 WD wd0 DRN drn EQ eq PREB preb RDE rde}
    set lines {}
    foreach {pin idle} $pin_idle {
        lappend lines "v[string tolower $pin] [dict get $nodes $pin] 0 [expr {$idle * $vdd}]"
    }
    return [join $lines \n]\n
}

# Leakage from each supply in nW at the operating point of the idle array, with the checkerboard
# set by .nodeset. A transient average from the start state would count the current that charges
# the floating write bitlines, which idle near VDD and not at the VSS of the start state.
proc liberty::leakage {folder corner} {
    set vdd [dict get $corner vdd]
    set stimulus [idle_sources $vdd]
    set state [string map {.ic .nodeset} [state $vdd {} 0]]
    set control [join [list .control op "let m_vdd = -i(vvdd) * $vdd * 1e9" "let m_vddwb = -i(vvddwb) * $vdd * 1e9" \
        "let m_wbl0 = v(xdut.wbl0)" {echo "m_vdd = $&m_vdd"} {echo "m_vddwb = $&m_vddwb"} {echo "m_wbl0 = $&m_wbl0"} \
        {echo "LIBERTY RUN DONE"} .endc] \n]\n
    set measures [simulate $folder benches/liberty_pins.sp $corner $stimulus $state $control]
    return [list [value $measures m_vdd] [value $measures m_vddwb] [value $measures m_wbl0]]
}

# Size and pins of the LEF abstract: a dict of area and pins, each pin {name direction use}
proc liberty::lef_view {path} {
    if {![file exists $path]} {
        fail "no LEF $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        fail "$path has no SIZE"
    }
    set pins {}
    set name ""
    foreach line [split $text \n] {
        if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> name]} {
            set direction ""
            set use ""
        } elseif {$name ne "" && [regexp {^\s*DIRECTION\s+(\w+)} $line -> word]} {
            set direction [string tolower $word]
        } elseif {$name ne "" && [regexp {^\s*USE\s+(\w+)} $line -> word]} {
            set use [string tolower $word]
        } elseif {$name ne "" && [regexp {^\s*END\s+(\S+)\s*$} $line -> ending] && $ending eq $name} {
            if {$direction eq "" || $use eq ""} {
                fail "$path: pin $name has no DIRECTION or USE"
            }
            lappend pins [list $name $direction $use]
            set name ""
        }
    }
    if {$pins eq {}} {
        fail "$path has no pins"
    }
    return [dict create area [expr {$width * $height}] pins $pins]
}

# Group pin names into buses in the order of first appearance: {name width} each, width 0 for a pin
proc liberty::buses {pins} {
    set order {}
    set widths [dict create]
    foreach pin $pins {
        set name [lindex $pin 0]
        if {[regexp {^(\w+)\[(\d+)\]$} $name -> bus bit]} {
            if {![dict exists $widths $bus]} {
                lappend order $bus
                dict set widths $bus 0
            }
            if {$bit != [dict get $widths $bus]} {
                fail "bus $bus has bit $bit out of order"
            }
            dict incr widths $bus
        } else {
            lappend order $name
            dict set widths $name 0
        }
    }
    return [lmap name $order {list $name [dict get $widths $name]}]
}

proc liberty::numbers {values} {
    return [join [lmap value $values {format %.5g $value}] ", "]
}

proc liberty::table {indent kind template table} {
    set rows [lmap row $table {string cat \" [numbers $row] \"}]
    return [list "$indent$kind ($template) \{" "$indent    values ([join $rows ", \\\n$indent        "]);" "$indent\}"]
}

# Liberty text of one corner from its figures
proc liberty::text {corner figures lef_path made} {
    variable cell
    variable read_slews
    variable read_loads
    variable wwl_slews
    variable wd_slews
    set view [lef_view $lef_path]
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set temp [dict get $corner temp]
    set pins [dict get $view pins]
    set directions [dict create]
    foreach pin $pins {
        lassign $pin pin_name direction use
        regsub {\[\d+\]$} $pin_name {} base
        dict set directions $base [list $direction $use]
    }

    set lines [list "/* Liberty of $cell at $name, written by tools/liberty.tcl from ngspice runs on the" \
        "   extraction $made. Generated; do not edit. */" \
        "library (${cell}_$name) \{" \
        "    delay_model : table_lookup;" \
        "    time_unit : \"1ns\";" \
        "    voltage_unit : \"1V\";" \
        "    current_unit : \"1uA\";" \
        "    pulling_resistance_unit : \"1kohm\";" \
        "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1, pf);" \
        "    nom_process : 1;" \
        "    nom_voltage : $vdd;" \
        "    nom_temperature : $temp;" \
        "    operating_conditions ($name) \{" \
        "        process : 1;" \
        "        voltage : $vdd;" \
        "        temperature : $temp;" \
        "    \}" \
        "    default_operating_conditions : $name;"]
    foreach direction {rise fall} {
        lappend lines "    input_threshold_pct_$direction : 50;" "    output_threshold_pct_$direction : 50;" \
            "    slew_lower_threshold_pct_$direction : 20;" "    slew_upper_threshold_pct_$direction : 80;"
    }
    lappend lines "    slew_derate_from_library : 1;" \
        "    voltage_map (VDD, $vdd);" "    voltage_map (VDDWB, $vdd);" "    voltage_map (VSS, 0);" \
        "    lu_table_template (read_delay) \{" \
        "        variable_1 : input_net_transition;" \
        "        variable_2 : total_output_net_capacitance;" \
        "        index_1 (\"[numbers $read_slews]\");" \
        "        index_2 (\"[numbers $read_loads]\");" \
        "    \}" \
        "    lu_table_template (write_constraint) \{" \
        "        variable_1 : related_pin_transition;" \
        "        variable_2 : constrained_pin_transition;" \
        "        index_1 (\"[numbers $wwl_slews]\");" \
        "        index_2 (\"[numbers $wd_slews]\");" \
        "    \}"
    set buses [buses $pins]
    foreach entry $buses {
        lassign $entry bus width
        if {$width} {
            lappend lines "    type (${bus}_bus) \{" "        base_type : array;" "        data_type : bit;" \
                "        bit_width : $width;" "        bit_from : [expr {$width - 1}];" "        bit_to : 0;" \
                "        downto : true;" "    \}"
        }
    }

    set leakage [expr {[dict get $figures pins leakage.VDD] + [dict get $figures pins leakage.VDDWB]}]
    lappend lines "    cell ($cell) \{" \
        "        area : [format %.4f [dict get $view area]];" \
        "        is_macro_cell : true;" \
        "        dont_use : true;" \
        "        dont_touch : true;" \
        "        cell_leakage_power : [format %.5g $leakage];"
    foreach supply {VDD VDDWB} {
        lappend lines "        leakage_power () \{" "            related_pg_pin : $supply;" \
            "            value : [format %.5g [dict get $figures pins leakage.$supply]];" "        \}"
    }
    foreach entry $buses {
        lassign $entry bus width
        lassign [dict get $directions $bus] direction use
        if {$use in {power ground}} {
            set type [expr {$use eq "power" ? "primary_power" : "primary_ground"}]
            lappend lines "        pg_pin ($bus) \{" "            voltage_name : $bus;" "            pg_type : $type;" "        \}"
            continue
        }
        set indent "            "
        if {$width} {
            lappend lines "        bus ($bus) \{" "${indent}bus_type : ${bus}_bus;"
        } else {
            lappend lines "        pin ($bus) \{"
        }
        lappend lines "${indent}direction : $direction;" "${indent}related_power_pin : VDD;" "${indent}related_ground_pin : VSS;"
        if {$direction eq "input"} {
            lassign [dict get $figures pins $bus] rise fall
            lappend lines "${indent}capacitance : [format %.5g [expr {($rise + $fall) / 2}]];" \
                "${indent}rise_capacitance : [format %.5g $rise];" "${indent}fall_capacitance : [format %.5g $fall];"
        }
        if {$bus eq "GRBL"} {
            lappend lines "${indent}driver_type : open_drain;" "${indent}timing () \{" \
                "${indent}    related_bus_pins : \"RWL\";" "${indent}    timing_sense : negative_unate;" \
                "${indent}    timing_type : combinational;" \
                {*}[table "$indent    " cell_fall read_delay [dict get $figures read delay]] \
                {*}[table "$indent    " fall_transition read_delay [dict get $figures read transition]] \
                "${indent}\}"
        }
        if {$bus eq "WD"} {
            foreach {check type} {setup setup_falling hold hold_falling} {
                lappend lines "${indent}timing () \{" "${indent}    related_bus_pins : \"WWL\";" \
                    "${indent}    timing_type : $type;" \
                    {*}[table "$indent    " rise_constraint write_constraint [dict get $figures write rise.$check]] \
                    {*}[table "$indent    " fall_constraint write_constraint [dict get $figures write fall.$check]] \
                    "${indent}\}"
            }
        }
        lappend lines "        \}"
    }
    lappend lines "    \}" "\}"
    return [join $lines \n]\n
}

# Characterise one corner into OUT/local_array_16x8_CORNER.lib, with its runs under OUT/CORNER
proc liberty::characterise {name out} {
    variable root
    variable cell
    variable lef
    variable netlist
    set corner [corner $name]
    set folder [file join $out $name]
    file delete -force $folder
    set made "$netlist at [dict get $corner vdd] V"
    puts "liberty $name: read arcs"
    flush stdout
    set figures [dict create read [read_arcs [file join $folder read] $corner]]
    puts "liberty $name: pin capacitance and leakage"
    flush stdout
    dict set figures pins [pins [file join $folder pins] $corner]
    puts "liberty $name: setup and hold of WD to the WWL fall"
    flush stdout
    dict set figures write [constraints [file join $folder write] $corner]
    set path [file join $out ${cell}_$name.lib]
    write_file $path [text $corner $figures [file join $root $lef] $made]
    puts "liberty $name: wrote $path after [dict get $figures write rounds] search rounds of [dict get $figures write tries] write tries"
    return $path
}

proc liberty::main {arguments} {
    variable corners
    set out build/liberty
    set chosen $corners
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -out { set arguments [lassign $arguments out] }
            -corner { set arguments [lassign $arguments chosen]; set chosen [split $chosen ,] }
            default { fail "unknown option $option" }
        }
    }
    foreach name $chosen {
        characterise $name $out
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {liberty::main $::argv} problem]} {
        puts stderr "liberty: $problem"
        exit 1
    }
}
