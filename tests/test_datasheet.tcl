# Datasheet generator tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root
set script tools/datasheet.tcl
set cases tests/cases/datasheet
set folder build/test/datasheet
file delete -force $folder
file mkdir $folder

# Give every case the studies and pictures of the good case and a fixed revision, so that each
# broken case differs from it in its run folder alone
set common [list -revision 0000000 -studies $cases/good/studies.txt -pictures $cases/good/pictures.txt]

proc run_case {case} {
    global script cases folder common
    set name "datasheet $case"
    set path [file join $cases $case expected]
    if {![file isfile $path]} {
        test::check $name 0 "no expected file"
        return
    }
    set expected [test::read_expected $path {exit 0}]
    set output_path [file join $folder $case.rst]
    puts "running $script on $cases/$case"
    flush stdout
    lassign [test::run [info nameofexecutable] $script [file join $cases $case] $output_path {*}$common] code output
    regsub {\n?child process exited abnormally$} $output "" output

    # Check a broken input, which must leave no datasheet
    if {[dict get $expected exit] != 0} {
        set problems [test::refusal_problems datasheet $expected $code $output {^wrote }]
        if {[file exists $output_path]} {
            lappend problems "wrote $output_path"
        }
        test::check $name [expr {$problems eq ""}] [join $problems "; "]
        return
    }

    # Check the figures of a good input
    if {$code != 0} {
        test::check $name 0 "exit $code: $output"
        return
    }
    if {![file isfile $output_path]} {
        test::check $name 0 "no $output_path"
        return
    }
    set text [test::text_of $output_path]
    foreach key [lsort -dictionary [dict keys $expected want_*]] {
        set want [string map {\\n \n} [dict get $expected $key]]
        test::check "$name: $key" [expr {[string first $want $text] >= 0}] "$output_path lacks '[dict get $expected $key]'"
    }
}

foreach case [lsort [glob -nocomplain -type d -tails -directory $cases *]] {
    run_case $case
}

# Check the arguments
puts "running $script with one argument"
lassign [test::run [info nameofexecutable] $script $cases/good] code output
regsub {\n?child process exited abnormally$} $output "" output
set problems [test::refusal_problems datasheet {exit 1 message usage:} $code $output {^wrote }]
test::check "datasheet: one argument is refused" [expr {$problems eq ""}] [join $problems "; "]
puts "running $script on a folder that does not exist"
lassign [test::run [info nameofexecutable] $script $cases/none $folder/none.rst {*}$common] code output
regsub {\n?child process exited abnormally$} $output "" output
set problems [test::refusal_problems datasheet [dict create exit 1 message "$cases/none: run folder missing"] $code $output {^wrote }]
test::check "datasheet: a missing run folder is refused" [expr {$problems eq ""}] [join $problems "; "]

test::finish
