# LSBD pull-up sweep tool tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
source [file join $test::root tools lsbd_sweep.tcl]
cd $test::root
set cases tests/cases/lsbd_sweep

# Pull-up sizes
test::check "lsbd sweep: a single device read" [expr {[parse 0.42/20] eq {1 0.42 20}}] [parse 0.42/20]
test::check "lsbd sweep: a chain read" [expr {[parse 2*0.42/20] eq {2 0.42 20}}] [parse 2*0.42/20]
test::refused "lsbd sweep" SWEEP "a size without a slash" {parse 0.42x20} "is not W/L"
test::refused "lsbd sweep" SWEEP "a chain of none" {parse 0*0.42/20} "is not W/L"
test::refused "lsbd sweep" SWEEP "an empty size" {parse ""} "is not W/L"

# Chains keep the drain, gate, source and body of the device they replace
set line "XUPL VDDWB LE UPL VSS sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15"
set lines [chain $line 1 0.42 20]
test::check "lsbd sweep: one device keeps its name and nodes" \
    [expr {$lines eq [list "XUPL VDDWB LE UPL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20"]}] $lines
set lines [chain $line 3 0.42 20]
test::check "lsbd sweep: three devices in series from drain to source" [expr {$lines eq [list \
    "XUPL_1 VDDWB LE XUPL_n1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20" \
    "XUPL_2 XUPL_n1 LE XUPL_n2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20" \
    "XUPL_3 XUPL_n2 LE UPL VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20"]}] [join $lines \n]

# Rewrite the netlists: only the four pull-ups change
set folder build/test/lsbd_sweep
file delete -force $folder
write_netlists cells $folder/chain 2*0.42/20
set removed {}
set added {}
foreach path [glob -directory cells *.spice] {
    set before [split [test::text_of $path] \n]
    set after [split [test::text_of [file join $folder chain [file tail $path]]] \n]
    foreach line $before {
        if {$line ni $after} { lappend removed [lindex $line 0] }
    }
    foreach line $after {
        if {$line ni $before} { lappend added [lindex $line 0] }
    }
}
test::check "lsbd sweep: the four pull-ups are removed" [expr {[lsort $removed] eq {XUPL XUPLD XUPR XUPRD}}] $removed
test::check "lsbd sweep: eight chained devices are added" \
    [expr {[lsort $added] eq {XUPLD_1 XUPLD_2 XUPL_1 XUPL_2 XUPRD_1 XUPRD_2 XUPR_1 XUPR_2}}] $added

# Refuse a driver netlist that lacks a pull-up
file mkdir $folder/source
foreach path [glob -directory cells *.spice] {
    file copy -force $path $folder/source
}
file copy -force $cases/lsbd_three_pullups.spice $folder/source/lsbd.spice
test::refused "lsbd sweep" SWEEP "a driver with three pull-ups" {write_netlists $folder/source $folder/three 0.42/20} \
    "changed 3 pull-up lines"

# Read the figures, with a dash where a figure is missing or not a number
set output [test::text_of $cases/output.txt]
set found [figures $output half_select ss_m40 {flips readback_ns}]
test::check "lsbd sweep: flips and read-back time read" [expr {$found eq {flips 0 readback_ns 3.7216}}] $found
set found [figures $output half_select sf_m40 {flips readback_ns}]
test::check "lsbd sweep: a flip without a read-back time" [expr {$found eq {flips 1 readback_ns -}}] $found
set found [figures $output disturb sf_m40 {margin_mv wbl_high_mv}]
test::check "lsbd sweep: a margin that is not a number reads as a dash" [expr {$found eq {margin_mv - wbl_high_mv 269.05}}] $found
test::refused "lsbd sweep" SWEEP "a missing corner" {figures $output disturb ff_27 {margin_mv}} "no disturb figures at ff_27"

test::finish
