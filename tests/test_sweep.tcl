# Size sweep tool tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $test::root tools sweep.tcl]
cd $test::root
set cases tests/cases/sweep

# Read the figures of each corner
set figures [read_corners [test::text_of $cases/corners.txt] {fs_m40 tt_27}]
test::check "sweep: fs_m40 write margin read" [expr {[dict get $figures fs_m40 write_margin_mv] == 233.54}] $figures
test::check "sweep: tt_27 hold SNM read" [expr {[dict get $figures tt_27 hold_snm_mv] == 439.65}] $figures
test::refused "sweep" SWEEP "a missing corner" {read_corners [test::text_of $cases/corner_missing.txt] {fs_m40 tt_27}} "no figures at tt_27"
test::refused "sweep" SWEEP "a garbled figure" {read_corners [test::text_of $cases/corner_garbled.txt] {fs_m40 tt_27}} "no write_margin_mv at tt_27"

# Read the disturb figures of the array study
set figures [read_corners [test::text_of $cases/disturb.txt] {sf_m40 ss_m40} disturb {margin_mv wbl_high_mv}]
test::check "sweep: ss_m40 disturb margin read" [expr {[dict get $figures ss_m40 margin_mv] == 960.8}] $figures
test::check "sweep: sf_m40 weak WBL level read" [expr {[dict get $figures sf_m40 wbl_high_mv] == 402.5}] $figures
test::refused "sweep" SWEEP "a garbled disturb margin" {read_corners [test::text_of $cases/disturb_garbled.txt] {sf_m40 ss_m40} disturb {margin_mv wbl_high_mv}} "no margin_mv at ss_m40"
test::refused "sweep" SWEEP "bitcell figures read as disturb" {read_corners [test::text_of $cases/corners.txt] {fs_m40} disturb {margin_mv}} "no figures at fs_m40"

# Read the mismatch rows, met or missed
test::check "sweep: met mismatch row read" [expr {[read_mismatch [test::text_of $cases/mismatch.txt] hold_snm_mismatch] == 307.7129}] ""
test::check "sweep: missed mismatch row read" [expr {[read_mismatch [test::text_of $cases/mismatch.txt] write_margin_mismatch] == 143.2871}] ""
test::refused "sweep" SWEEP "a missing mismatch row" {read_mismatch [test::text_of $cases/mismatch_missing.txt] write_margin_mismatch} "no figure of row write_margin_mismatch"

# Change one size in a copy of the netlists and nothing else
set folder build/test/sweep_netlists
file delete -force $folder
write_netlists cells $folder pu_l 0.20
set changed {}
foreach path [glob -directory cells *.spice] {
    set before [split [test::text_of $path] \n]
    set after [split [test::text_of [file join $folder [file tail $path]]] \n]
    foreach old $before new $after {
        if {$old ne $new} {
            lappend changed $new
        }
    }
}
test::check "sweep: pu_l changes the two pull-up lines only" \
    [expr {[llength $changed] == 2 && [llength [lsearch -all -regexp $changed {^XPU[12] .* w=0\.42 l=0\.20$}]] == 2}] $changed
test::refused "sweep" SWEEP "an unknown size" {write_netlists cells $folder pu_x 0.20} "no size pu_x"
test::refused "sweep" SWEEP "a size with no device" {write_netlists cells $folder qq_w 0.20} "no size qq_w"

test::finish
