# Bitcell size sweeps on the extracted tile

source [file join [file dirname [file normalize [info script]]] rst.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Each study: the size swept, its values, the plain corners, the mismatch corner, and the
# bench and figures read. The combined model library has no nfet_01v8 under W = 0.42 um at
# L = 0.15 um, so the access sweep stops there.
set bitcell_labels {hold_snm_mv "hold SNM" write_margin_mv "write margin"}
set studies [dict create \
    pullup [dict create size pu_l values {0.15 0.20 0.25 0.30} corners {fs_m40 tt_27 sf_m40} \
        mismatch fs_m40 config signoff/study.toml bench bitcell labels $bitcell_labels \
        cell "the bitcell tile" title "Pull-up length sweep" report doc/generated/pullup_sweep.rst] \
    access [dict create size ax_w values {0.84 0.74 0.64 0.54 0.46 0.42} corners {fs_m40 tt_27} \
        mismatch "" config signoff/study.toml bench bitcell labels $bitcell_labels \
        cell "the bitcell tile" title "Write access width sweep" report doc/generated/access_sweep.rst] \
    pullup_array [dict create size pu_l values {0.15 0.20 0.25 0.30} corners {sf_m40 ss_m40} \
        mismatch "" config signoff/study_array.toml bench disturb \
        labels {margin_mv "disturb margin" wbl_high_mv "weak WBL high"} \
        cell "local_array_16x2" title "Pull-up length sweep on the 16x2 array" \
        report doc/generated/pullup_array_sweep.rst]]

# Device lines of each size in cells/*.spice
set devices {pd {XPD1 XPD2} pu {XPU1 XPU2} ax {XA1 XA2} rd {XRD} ra {XRA}}

proc fail {message} {
    return -code error -errorcode {SWEEP} $message
}

# Copy the netlists from SOURCE into FOLDER with one size changed
proc write_netlists {source folder size value} {
    global devices
    lassign [split $size _] device key
    if {![dict exists $devices $device] || $key ni {w l}} {
        fail "no size $size in the netlists"
    }
    set names [dict get $devices $device]
    file mkdir $folder
    set changed 0
    foreach path [glob -directory $source *.spice] {
        set stream [open $path]
        set lines [split [read $stream] \n]
        close $stream
        set out {}
        foreach line $lines {
            if {[lindex $line 0] in $names} {
                if {![regsub "\\m$key=\\S+" $line "$key=$value" line]} {
                    fail "$path: no $key= on '$line'"
                }
                incr changed
            }
            lappend out $line
        }
        set stream [open [file join $folder [file tail $path]] w]
        puts -nonewline $stream [join $out \n]
        close $stream
    }
    if {$changed != [llength $names]} {
        fail "changed $changed device lines for $size, expected [llength $names]"
    }
}

# Draw the tile into FOLDER with one size changed
proc draw_layout {folder size value} {
    global env
    set env(BUILD) $folder
    set env(SIZES) "$size $value"
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    catch {exec magic -dnull -noconsole -rcfile $rc lib/build.tcl < /dev/null 2>@1} log
    unset env(BUILD) env(SIZES)
    if {![regexp -line {^LAYOUT DONE} $log]} {
        fail "layout of $size = $value failed: [lindex [regexp -inline -line {^Error.*$} $log] 0]"
    }
}

# Run BENCH of CONFIG through signoff sim; return its output
proc simulate {config bench variant arguments} {
    set command [list signoff sim $config $bench -D variant=$variant {*}$arguments]
    puts "  [join $command]"
    flush stdout
    catch {exec {*}$command 2>@1} output
    return $output
}

# Read "BENCH CORNER: name=value, ..." lines
proc read_corners {output corners {bench bitcell} {names {hold_snm_mv write_margin_mv}}} {
    set found {}
    foreach corner $corners {
        if {![regexp -line "^$bench $corner: (.*)$" $output -> values]} {
            fail "no figures at $corner in:\n$output"
        }
        foreach name $names {
            if {![regexp "(^|, )$name=(\[-0-9.e+\]+)(,|$)" $values -> - value]} {
                fail "no $name at $corner: $values"
            }
            dict set found $corner $name $value
        }
    }
    return $found
}

# Read the mean minus three sigma of a mismatch row
proc read_mismatch {output row} {
    if {![regexp -line "^row $row, \[a-z \]+: (\[-0-9.e+\]+) mV" $output -> value]} {
        fail "no figure of row $row in:\n$output"
    }
    return $value
}

# Run one study and write its table
proc main {arguments} {
    global studies
    if {[llength $arguments] != 1 || ![dict exists $studies [lindex $arguments 0]]} {
        fail "usage: tclsh tools/sweep.tcl [join [dict keys $studies] |]"
    }
    set study [lindex $arguments 0]
    dict with studies $study {}

    # Record the run that makes the table
    set made [rst::made {lib cells benches tools signoff}]
    dict with made {}

    set rows {}
    foreach value $values {
        set variant "${size}_$value"
        set folder build/study/$variant
        puts "== $size = $value um"
        file delete -force $folder
        draw_layout $folder $size $value
        write_netlists cells $folder/cells $size $value
        set output [simulate $config $bench $variant [list --corner [join $corners ,] --samples 0]]
        set figures [read_corners $output $corners $bench [dict keys $labels]]
        if {$mismatch ne ""} {
            set output [simulate $config $bench $variant [list --corner $mismatch]]
            dict set figures mismatch hold_snm_mv [read_mismatch $output hold_snm_mismatch]
            dict set figures mismatch write_margin_mv [read_mismatch $output write_margin_mismatch]
        }
        dict set rows $value $figures
        dict for {where numbers} $figures {
            puts "  $where: [join [lmap {name number} $numbers {string cat $name = $number}] {, }]"
        }
    }

    # Write the table as reStructuredText
    set header [list "$size (um)"]
    foreach corner $corners {
        dict for {name label} $labels {
            lappend header "$label $corner"
        }
    }
    if {$mismatch ne ""} {
        dict for {name label} $labels {
            lappend header "$label $mismatch, mean - 3 sigma"
        }
    }
    set lines [list ".. Generated by tools/sweep.tcl $study; do not edit." "" \
        "$title, made on $date by \`\`make study-$study\`\` at revision $revision with $version." \
        "Figures are in mV, from the $bench bench on the RC extraction of $cell in each drawn variant."]
    if {$mismatch ne ""} {
        lappend lines "Mismatch columns take 40 samples with the seeds of the specification's mismatch rows."
    }
    lappend lines "" ".. list-table::" "   :header-rows: 1" ""
    lappend lines {*}[rst::table_row $header]
    dict for {value figures} $rows {
        set entries [list $value]
        foreach corner [concat $corners [expr {$mismatch ne "" ? "mismatch" : ""}]] {
            foreach name [dict keys $labels] {
                lappend entries [format %.1f [dict get $figures $corner $name]]
            }
        }
        lappend lines {*}[rst::table_row $entries]
    }
    rst::write_report $report $lines
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    try {
        main $::argv
    } trap {SWEEP} {message} {
        puts stderr "sweep: $message"
        exit 1
    }
}
