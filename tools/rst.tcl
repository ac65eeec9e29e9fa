# reStructuredText helpers for the generated tables

namespace eval rst {}

# Format one row of a list-table
proc rst::table_row {entries} {
    set lines [list "   * - [lindex $entries 0]"]
    foreach entry [lrange $entries 1 end] {
        lappend lines "     - $entry"
    }
    return $lines
}

# Revision, signoff version and date of a run, the revision marked where any of PATHS (or any
# file, for none) differs from it. Take it before the run, so that later edits are not credited.
proc rst::made {{paths {}}} {
    set revision [string trim [exec git rev-parse --short HEAD]]
    if {[string trim [exec git status --porcelain -- {*}$paths]] ne ""} {
        append revision " with uncommitted changes"
    }
    return [dict create revision $revision version [string trim [exec signoff --version]] \
        date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]]
}

# Write LINES into the report at PATH
proc rst::write_report {path lines} {
    file mkdir [file dirname $path]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
    puts "wrote $path"
}
