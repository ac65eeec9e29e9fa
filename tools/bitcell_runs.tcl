# Bitcell bench runs beyond CI

package require csv
source [file join [file dirname [file normalize [info script]]] wrdata.tcl]
source [file join [file dirname [file normalize [info script]]] rst.tcl]

namespace eval runs {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/local_array.toml
    variable limits_file signoff/local_array.limits.toml

    # Each run: what it asks of signoff sim, its output folder and its report
    variable studies {
        mc {
            target mc
            samples 300
            rows {hold_snm_mismatch write_margin_mismatch}
            out build/mc
            report doc/generated/mc.rst
        }
        supply {
            target study-supply
            supplies {0.9 1.1}
            rows {hold_snm write_margin}
            out build/supply
            report doc/generated/supply.rst
        }
        crossings {
            target study-crossings
            points {ss_m40 1.0 ff_125 0.9 sf_m40 0.9 sf_125 0.9 fs_m40 0.9 fs_125 0.9}
            rows {hold_snm write_margin}
            out build/crossings
            report doc/generated/crossings.rst
        }
    }
}

proc runs::fail {message} {
    return -code error -errorcode {RUNS} $message
}

proc runs::read_text {path} {
    if {![file isfile $path]} {
        fail "$path: file missing"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    if {[string trim $text] eq ""} {
        fail "$path: empty file"
    }
    return $text
}

# Read the corner and spec tables of a limits file; values stand on one line each
proc runs::read_limits {path} {
    set tables {corner {} spec {}}
    set current ""
    set entry {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Close the open table at each header
        if {[regexp {^\[\[?([\w.]+)\]\]?$} $line -> name]} {
            if {$current ne ""} {
                dict lappend tables $current $entry
            }
            set current [expr {[dict exists $tables $name] ? $name : ""}]
            set entry {}
            continue
        }
        if {$current eq ""} {
            continue
        }

        # Take a string, a number, a boolean or a list of strings
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            fail "$path:$number: unparsed line '$line'"
        }
        if {[wrdata::is_number $text] || $text in {true false}} {
            dict set entry $key $text
        } elseif {[regexp {^"([^"]*)"$} $text -> value]} {
            dict set entry $key $value
        } elseif {[regexp {^\[(\s*"[^"]*"\s*,?)*\s*\]$} $text]} {
            dict set entry $key [regexp -all -inline {[^\s",\[\]]+} $text]
        } else {
            fail "$path:$number: unparsed value of $key: $text"
        }
    }
    if {$current ne ""} {
        dict lappend tables $current $entry
    }
    return [dict set tables path $path]
}

proc runs::spec_row {limits name} {
    foreach row [dict get $limits spec] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            foreach key {figure min} {
                if {![dict exists $row $key] || ($key eq "min" && ![wrdata::is_number [dict get $row min]])} {
                    fail "[dict get $limits path]: row $name has no $key"
                }
            }
            if {![regexp {^(\w+)\.(\w+)$} [dict get $row figure] -> bench figure]} {
                fail "[dict get $limits path]: row $name has the figure '[dict get $row figure]', not BENCH.NAME"
            }
            return [dict merge $row [list bench $bench quantity $figure]]
        }
    }
    fail "[dict get $limits path]: no \[\[spec\]\] row $name"
}

proc runs::corner {limits name} {
    foreach entry [dict get $limits corner] {
        if {[dict exists $entry name] && [dict get $entry name] eq $name} {
            return $entry
        }
    }
    fail "[dict get $limits path]: no corner $name"
}

proc runs::corner_names {limits} {
    set names [lmap entry [dict get $limits corner] {dict get $entry name}]
    if {[llength $names] == 0} {
        fail "[dict get $limits path]: no \[\[corner\]\] entries"
    }
    return $names
}

# Return the corners that every one of the rows names, which must be the same
proc runs::row_corners {limits names} {
    set corners ""
    foreach name $names {
        set row [spec_row $limits $name]
        if {![dict exists $row corners] || [llength [dict get $row corners]] == 0} {
            fail "[dict get $limits path]: row $name names no corners"
        }
        if {$corners eq ""} {
            set corners [dict get $row corners]
            set first $name
        } elseif {[dict get $row corners] ne $corners} {
            fail "[dict get $limits path]: rows $first and $name name different corners"
        }
    }
    return $corners
}

# Read values.csv as signoff writes it; return its path and a list of {row where value}
proc runs::read_values {path} {
    set lines [lmap line [split [read_text $path] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    set header [csv::split [lindex $lines 0]]
    foreach column {row where value} {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            fail "$path: no column $column in the header '[lindex $lines 0]'"
        }
    }
    set entries {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path:$number: [llength $fields] fields, the header has [llength $header]"
        }
        set value [lindex $fields $index(value)]
        if {![wrdata::is_number $value]} {
            fail "$path:$number: value '$value' is not a number"
        }
        lappend entries [list [lindex $fields $index(row)] [lindex $fields $index(where)] $value]
    }
    return [list path $path entries $entries]
}

# Return every value of ROW at WHERE
proc runs::values_at {values row where} {
    set found {}
    foreach entry [dict get $values entries] {
        lassign $entry name place value
        if {$name eq $row && $place eq $where} {
            lappend found $value
        }
    }
    return $found
}

# Return the one value of ROW at WHERE
proc runs::value_at {values row where} {
    set found [values_at $values $row $where]
    if {[llength $found] != 1} {
        fail "[dict get $values path]: [llength $found] values of $row at '$where', expected 1"
    }
    return [lindex $found 0]
}

# Count the sample folders of a corner, which must run from 1 without a gap
proc runs::sample_count {folder bench corner} {
    set numbers {}
    foreach name [glob -nocomplain -tails -directory [file join $folder spec $bench] ${corner}_sample_*] {
        if {[regexp "^${corner}_sample_(\[1-9\]\[0-9\]*)$" $name -> number]} {
            lappend numbers $number
        }
    }
    set numbers [lsort -integer $numbers]
    if {[llength $numbers] == 0} {
        fail "[file join $folder spec $bench]: no samples at $corner"
    }
    if {[lindex $numbers end] != [llength $numbers]} {
        fail "[file join $folder spec $bench]: [llength $numbers] samples at $corner, numbered up to [lindex $numbers end]"
    }
    return [llength $numbers]
}

# Read the figures that the post script printed for one sample
proc runs::read_sample {folder bench corner sample quantities} {
    set path [file join $folder spec $bench ${corner}_sample_$sample post.log]
    set text [read_text $path]
    set figures {}
    foreach quantity $quantities {
        set found [regexp -all -inline -line "^\\s*$quantity\\s*=\\s*(.*?)\\s*$" $text]
        if {[llength $found] != 2} {
            fail "$path: [expr {[llength $found] / 2}] lines of $quantity, expected 1"
        }
        set value [lindex $found 1]
        if {![wrdata::is_number $value]} {
            fail "$path: $quantity is '$value', not a number"
        }
        dict set figures $quantity $value
    }
    return $figures
}

# Return count, mean, sample standard deviation and mean minus three of them
proc runs::statistics {numbers} {
    set count [llength $numbers]
    if {$count < 2} {
        fail "a standard deviation needs 2 values or more, got $count"
    }
    set sum 0.0
    foreach number $numbers {
        set sum [expr {$sum + $number}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach number $numbers {
        set squares [expr {$squares + ($number - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    return [list count $count mean $mean sigma $sigma low [expr {$mean - 3 * $sigma}]]
}

proc runs::status {value minimum} {
    return [expr {$value >= $minimum ? "met" : "missed"}]
}

# Return the {label value} pair with the least value, the first of equal ones
proc runs::lowest {pairs} {
    if {[llength $pairs] == 0} {
        fail "no values to compare"
    }
    set best [lindex $pairs 0]
    foreach pair [lrange $pairs 1 end] {
        if {[lindex $pair 1] < [lindex $best 1]} {
            set best $pair
        }
    }
    return $best
}

# Statistics of each mismatch row at each corner, checked against signoff's own 3sigma figure
proc runs::mc_results {folder limits names} {
    set corners [row_corners $limits $names]
    set rows [lmap name $names {spec_row $limits $name}]
    set values [read_values [file join $folder spec values.csv]]
    set results {}
    foreach corner $corners {
        set bench [dict get [lindex $rows 0] bench]
        set count [sample_count $folder $bench $corner]
        puts "  $corner: reading $count samples"
        set quantities [lmap row $rows {dict get $row quantity}]
        set samples {}
        for {set sample 1} {$sample <= $count} {incr sample} {
            lappend samples [read_sample $folder $bench $corner $sample $quantities]
        }
        foreach row $rows {
            set quantity [dict get $row quantity]
            set numbers [lmap figures $samples {dict get $figures $quantity}]
            set result [statistics $numbers]

            # Compare with the figure signoff derived from the same runs
            set where "$corner, 3sigma of $count samples"
            set bounds [values_at $values [dict get $row name] $where]
            if {[llength $bounds] != 2} {
                fail "[dict get $values path]: [llength $bounds] values of [dict get $row name] at '$where', expected 2"
            }
            set reported [tcl::mathfunc::min {*}$bounds]
            if {abs($reported - [dict get $result low]) > 1e-6 * max(1.0, abs($reported))} {
                fail "$corner $quantity: mean - 3 sigma is [dict get $result low] from the samples, $reported in [dict get $values path]"
            }

            # Repeat the statistics over the sample count of the row in CI
            set first [expr {[dict exists $row samples] ? [dict get $row samples] : 0}]
            if {$first < 2 || $first > $count} {
                fail "row [dict get $row name] takes $first samples in CI, the run has $count"
            }
            dict set result first $first
            dict set result first_low [dict get [statistics [lrange $numbers 0 $first-1]] low]
            dict set result row [dict get $row name]
            dict set result quantity $quantity
            dict set result corner $corner
            dict set result minimum [dict get $row min]
            dict set result status [status [dict get $result low] [dict get $row min]]
            lappend results $result
        }
    }

    # Order the results by row, then corner
    return [concat {*}[lmap name $names {
        lmap result $results {
            if {[dict get $result row] ne $name} continue
            set result
        }
    }]]
}

# Both figures at each {corner supply} point, held to the binding rows
proc runs::point_results {folder limits names points} {
    set rows [lmap name $names {spec_row $limits $name}]
    set values [read_values [file join $folder spec values.csv]]
    set results {}
    foreach {corner_name supply} $points {
        set entry [corner $limits $corner_name]
        set result [list corner $corner_name vdd $supply process [dict get $entry process] temp [dict get $entry temp]]
        set missed {}
        foreach row $rows {
            set value [value_at $values [dict get $row name] "$corner_name vdd=$supply"]
            dict set result [dict get $row quantity] $value
            if {[status $value [dict get $row min]] eq "missed"} {
                lappend missed [dict get $row quantity]
            }
        }
        dict set result missed $missed
        lappend results $result
    }
    return $results
}

# Check what signoff sim printed; a missed binding row exits 1 and still gives figures
proc runs::check_output {output code} {
    if {$code ni {0 1}} {
        fail "signoff sim exited with $code:\n$output"
    }
    foreach line [split $output \n] {
        if {[regexp {runs failed|not measured|gave no value|^Traceback|^SIGNOFF ERROR} $line]} {
            fail "signoff sim: $line"
        }
    }
    if {![regexp -line {^Not a sign-off\.} $output]} {
        fail "signoff sim did not finish:\n$output"
    }
}

# Return the user and system time of the children that have ended, in seconds
proc runs::children_seconds {} {
    set stream [open /proc/self/stat]
    set text [read $stream]
    close $stream
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]]]
    set ticks [string trim [exec getconf CLK_TCK]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / double($ticks)}]
}

proc runs::count_runs {folder} {
    return [llength [glob -nocomplain -directory [file join $folder spec] */*/post.log]]
}

# Print the count of finished runs every half minute
proc runs::tick {out} {
    variable timer
    puts "  [count_runs $out] runs done"
    flush stdout
    set timer [after 30000 [list runs::tick $out]]
}

proc runs::collect {channel} {
    variable output
    variable ended
    append output [read $channel]
    if {[eof $channel]} {
        set ended 1
    }
}

# Run signoff sim and write the run record into OUT
proc runs::simulate {arguments out cores target} {
    variable config
    variable output ""
    variable ended 0
    variable timer
    set command [list signoff sim $config bitcell {*}$arguments --out $out -j $cores]
    puts "  [join $command]"
    flush stdout

    # Record the revision before the run, so that later edits are not credited to it
    set made [rst::made]
    dict with made {}

    # Run it, timing the wall clock and the children's CPU
    set started [clock milliseconds]
    set cpu [children_seconds]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list runs::collect $channel]
    set timer [after 30000 [list runs::tick $out]]
    vwait ::runs::ended
    after cancel $timer
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} problem options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : 1}]
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set cpu [expr {[children_seconds] - $cpu}]
    set output [string trimright $output]
    puts $output
    check_output $output $code

    set record [list command [join $command] target $target revision $revision version $version \
        date $date wall $wall cpu $cpu runs [count_runs $out] exit $code]
    set stream [open [file join $out run.txt] w]
    puts $stream $record
    close $stream
    puts [format "  %d runs, %.0f s of wall time, %.2f core-minutes" [dict get $record runs] $wall [expr {$cpu / 60}]]
    return $record
}

proc runs::read_record {folder} {
    set record [read_text [file join $folder run.txt]]
    foreach key {command target revision version date wall cpu runs} {
        if {[catch {dict get $record $key}]} {
            fail "[file join $folder run.txt]: no $key"
        }
    }
    return $record
}

# Say where the figures come from
proc runs::heading {study record folder} {
    dict with record {}
    return [list ".. Generated by tools/bitcell_runs.tcl $study from the run in $folder; do not edit." "" \
        "Made on $date by ``make $target`` with $version, at revision $revision." \
        [format "The command ``%s`` made %d ngspice runs in %.0f s of wall time and %.1f core-minutes." $command $runs $wall [expr {$cpu / 60}]]]
}

proc runs::label {quantity} {
    return [dict get {hold_snm_mv "hold SNM" write_margin_mv "write margin"} $quantity]
}

# Name the least figure of each quantity; PAIRS holds {quantity where value} entries
proc runs::lowest_line {pairs {words ""}} {
    set parts {}
    foreach quantity {hold_snm_mv write_margin_mv} {
        set chosen [lmap pair $pairs {
            if {[lindex $pair 0] ne $quantity} continue
            lrange $pair 1 2
        }]
        lassign [lowest $chosen] where value
        lappend parts [format "%s%s %s %.1f mV at %s" $words [label $quantity] [expr {$parts eq "" ? "is" : ""}] $value $where]
    }
    return [regsub -all {  } "The least [join $parts {, and the least }]." " "]
}

proc runs::mc_report {record folder results} {
    set first [dict get [lindex $results 0] first]
    set lines [heading mc $record $folder]
    lappend lines "Figures are in mV. The status holds the mean minus three sigma to the limit of its stretch row." \
        "The last column takes only samples 1 to $first, the samples of the row in CI." \
        "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines {*}[rst::table_row [list Figure Corner Samples Mean Sigma "Mean - 3 sigma" Limit Status "Mean - 3 sigma, samples 1 to $first"]]
    set pairs {}
    foreach result $results {
        dict with result {}
        lappend lines {*}[rst::table_row [list [label $quantity] $corner $count [format %.1f $mean] [format %.2f $sigma] \
            [format %.1f $low] [format %g $minimum] $status [format %.1f $first_low]]]
        lappend pairs [list $quantity $corner $low]
    }
    lappend lines "" [lowest_line $pairs "mean minus three sigma of the "]
    return $lines
}

# Say met, or which figures missed
proc runs::point_status {result} {
    set missed [dict get $result missed]
    if {$missed eq ""} {
        return met
    }
    return "missed ([join [lmap quantity $missed {label $quantity}] {, }])"
}

proc runs::point_report {study record folder results title} {
    set lines [heading $study $record $folder]
    lappend lines "$title Figures are in mV, without mismatch. The status holds both figures to the limits of the binding rows." \
        "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines {*}[rst::table_row {Corner Process "Temperature (C)" "VDD (V)" "Hold SNM" "Write margin" Status}]
    set pairs {}
    foreach result $results {
        dict with result {}
        lappend lines {*}[rst::table_row [list $corner $process $temp $vdd [format %.1f $hold_snm_mv] [format %.1f $write_margin_mv] \
            [point_status $result]]]
        lappend pairs [list hold_snm_mv "$corner, $vdd V" $hold_snm_mv] [list write_margin_mv "$corner, $vdd V" $write_margin_mv]
    }
    lappend lines "" [lowest_line $pairs]
    return $lines
}


proc runs::main {arguments} {
    variable root
    variable studies
    variable limits_file
    set usage "usage: tclsh tools/bitcell_runs.tcl [join [dict keys $studies] |] \[-j CORES\] \[--report-only\]"
    set study [lindex $arguments 0]
    if {![dict exists $studies $study]} {
        fail $usage
    }
    set cores 4
    set again 1
    set options [lrange $arguments 1 end]
    while {[llength $options]} {
        set options [lassign $options option]
        if {$option eq "--report-only"} {
            set again 0
        } elseif {$option eq "-j" && [string is integer -strict [lindex $options 0]] && [lindex $options 0] > 0} {
            set options [lassign $options cores]
        } else {
            fail $usage
        }
    }
    cd $root
    dict with studies $study {}
    set limits [read_limits $limits_file]

    # Ask signoff for the points of the study
    switch $study {
        mc {
            set corners [row_corners $limits $rows]
            set arguments [list --samples $samples --corner [join $corners ,]]
        }
        supply {
            set points [concat {*}[lmap corner [corner_names $limits] {
                concat {*}[lmap supply $supplies {list $corner $supply}]
            }]]
            set arguments [list --samples 0 --at vdd=[join $supplies ,]]
        }
        crossings {
            set corners {}
            set supplies {}
            foreach {corner supply} $points {
                lappend corners $corner
                lappend supplies $supply
            }
            set arguments [list --samples 0 --corner [join [lsort -unique $corners] ,] \
                --at vdd=[join [lsort -real -unique $supplies] ,]]
        }
    }
    if {$again} {
        set record [simulate $arguments $out $cores $target]
    } else {
        set record [read_record $out]
    }

    # Read the figures and write the table
    switch $study {
        mc {
            set lines [mc_report $record $out [mc_results $out $limits $rows]]
        }
        supply {
            set lines [point_report supply $record $out [point_results $out $limits $rows $points] \
                "The bitcell bench at every corner and two supplies."]
        }
        crossings {
            set lines [point_report crossings $record $out [point_results $out $limits $rows $points] \
                "The bitcell bench at the crossings of process, temperature and supply."]
        }
    }
    rst::write_report $report $lines
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    try {
        runs::main $::argv
    } trap {RUNS} {message} {
        puts stderr "bitcell_runs: $message"
        exit 1
    }
}
