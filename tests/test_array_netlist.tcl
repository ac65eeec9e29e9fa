# Local array netlist writer

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
cd $test::root

proc write_netlist {args} {
    return [test::run tclsh tools/array_netlist.tcl {*}$args]
}

# Compare the committed netlist with the writer
puts "writing the 16x2 netlist again and comparing it with cells/local_array_16x2.spice"
lassign [write_netlist 16 2] code output
set committed [string trimright [test::text_of cells/local_array_16x2.spice] \n]
test::check "netlist: cells/local_array_16x2.spice is the writer's output" \
    [expr {$code == 0 && $output eq $committed}] "exit $code; run tclsh tools/array_netlist.tcl 16 2 > cells/local_array_16x2.spice"

# Count ports and instances of the 16x2 array by hand: 16 WWL, 16 RWL, 2 CLE, DRN, EQ, PREB, RDE, 2 WD, 2 GRBL, VDDWB, VDD, VSS
set header [lindex [regexp -inline -line {^\.subckt .*$} $output] 0]
test::check "netlist: 16x2 has 45 ports" [expr {[llength $header] - 2 == 45}] "[expr {[llength $header] - 2}] ports"
test::check "netlist: 16x2 has 32 bitcells" [expr {[regexp -all -line {^XR\d+C\d+ .* bitcell$} $output] == 32}] ""
test::check "netlist: 16x2 has a dummy row at each end of each column" [expr {[regexp -all -line { dummy_row$} $output] == 4}] ""
test::check "netlist: 16x2 has one local read circuit and one column logic per column" \
    [expr {[regexp -all -line { local_read$} $output] == 2 && [regexp -all -line { column_logic$} $output] == 2}] ""
test::check "netlist: 16x2 has one LSBD, equalizer and write driver per column" \
    [expr {[regexp -all -line { lsbd$} $output] == 2 && [regexp -all -line { equalizer$} $output] == 2 && [regexp -all -line { write_driver$} $output] == 2}] ""
test::check "netlist: the LSBD of column 0 takes LE, RD and RDB of its column and runs from VDDWB" \
    [regexp -line {^XLSBD0 wbl0 wbln0 le0 rd0 rdb0 VDDWB VSS lsbd$} $output] ""
test::check "netlist: row 15 of column 1 stores on q15_1 and qb15_1" \
    [regexp -line {^XR15C1 wbl1 wbln1 rbl1 WWL\[15\] RWL\[15\] q15_1 qb15_1 VDD VSS bitcell$} $output] ""
test::check "netlist: 16x2 has no dummy column" [expr {[regexp -all -line { dummy_column$} $output] == 0}] ""

# Compare the committed 16x8 netlist, with its dummy columns, with the writer
puts "writing the 16x8 netlist again and comparing it with cells/local_array_16x8.spice"
lassign [write_netlist 16 8 -dummy-columns] code output
set committed [string trimright [test::text_of cells/local_array_16x8.spice] \n]
test::check "netlist: cells/local_array_16x8.spice is the writer's output" \
    [expr {$code == 0 && $output eq $committed}] "exit $code; run tclsh tools/array_netlist.tcl 16 8 -dummy-columns > cells/local_array_16x8.spice"

# Count the 16x8 array by hand: 16 WWL, 16 RWL, 8 CLE, DRN, EQ, PREB, RDE, 8 WD, 8 GRBL, VDDWB, VDD, VSS
set header [lindex [regexp -inline -line {^\.subckt .*$} $output] 0]
test::check "netlist: 16x8 has 63 ports" [expr {[llength $header] - 2 == 63}] "[expr {[llength $header] - 2}] ports"
test::check "netlist: 16x8 has 128 bitcells and 16 dummy row cells" \
    [expr {[regexp -all -line {^XR\d+C\d+ .* bitcell$} $output] == 128 && [regexp -all -line { dummy_row$} $output] == 16}] ""
test::check "netlist: 16x8 has a dummy column of 18 cells at each edge, on VDD and VSS only" \
    [expr {[regexp -all -line {^XDUMMYL\d+ VDD VSS dummy_column$} $output] == 18 && [regexp -all -line {^XDUMMYR\d+ VDD VSS dummy_column$} $output] == 18}] ""
set counts [lmap cell {local_read column_logic lsbd equalizer write_driver} {regexp -all -line " $cell\$" $output}]
test::check "netlist: 16x8 has a local read circuit, column logic, LSBD, equalizer and write driver per column" \
    [expr {$counts eq {8 8 8 8 8}}] "counts $counts"
test::check "netlist: the write driver of column 7 takes WD\[7\]" \
    [regexp -line {^XWRITE7 wbl7 wbln7 WD\[7\] wdb7 we7 web7 VDDWB VSS write_driver$} $output] ""

# Compare the committed peer netlist with the writer
puts "writing the 16x2 peer netlist again and comparing it with cells/peer_array_16x2.spice"
lassign [write_netlist 16 2 -scheme peer] code output
set committed [string trimright [test::text_of cells/peer_array_16x2.spice] \n]
test::check "netlist: cells/peer_array_16x2.spice is the writer's output" \
    [expr {$code == 0 && $output eq $committed}] "exit $code; run tclsh tools/array_netlist.tcl 16 2 -scheme peer > cells/peer_array_16x2.spice"

# Count the peer's ports and periphery by hand: the 45 ports of the 16x2 array with WPREB in place of EQ
set header [lindex [regexp -inline -line {^\.subckt .*$} $output] 0]
set ports [lrange $header 2 end]
test::check "netlist: peer 16x2 has 45 ports" [expr {[llength $ports] == 45}] "[llength $ports] ports"
test::check "netlist: peer 16x2 takes WPREB in place of EQ, after DRN" \
    [expr {"EQ" ni $ports && [lsearch -exact $ports WPREB] == [lsearch -exact $ports DRN] + 1}] $header
test::check "netlist: peer 16x2 has 32 bitcells and a local read circuit per column" \
    [expr {[regexp -all -line {^XR\d+C\d+ .* bitcell$} $output] == 32 && [regexp -all -line { local_read$} $output] == 2}] ""
set counts [lmap cell {lsbd equalizer column_logic} {regexp -all -line " $cell\$" $output}]
test::check "netlist: peer 16x2 has no LSBD, equalizer or column logic" [expr {$counts eq {0 0 0}}] "counts $counts"
set counts [lmap cell {peer_logic wbl_precharge write_driver} {regexp -all -line " $cell\$" $output}]
test::check "netlist: peer 16x2 has one peer logic, write bitline precharge and write driver per column" \
    [expr {$counts eq {2 2 2}}] "counts $counts"
test::check "netlist: the write driver of column 1 takes d1, db1, en1 and DRN" \
    [regexp -line {^XWRITE1 wbl1 wbln1 d1 db1 en1 DRN VDDWB VSS write_driver$} $output] ""

# Compare the committed 16x8 peer netlist, with its dummy columns, with the writer
puts "writing the 16x8 peer netlist again and comparing it with cells/peer_array_16x8.spice"
lassign [write_netlist 16 8 -dummy-columns -scheme peer] code output
set committed [string trimright [test::text_of cells/peer_array_16x8.spice] \n]
test::check "netlist: cells/peer_array_16x8.spice is the writer's output" \
    [expr {$code == 0 && $output eq $committed}] "exit $code; run tclsh tools/array_netlist.tcl 16 8 -dummy-columns -scheme peer > cells/peer_array_16x8.spice"

# Count the whole peer by hand: the 63 ports of local_array_16x8 with WPREB in place of EQ
set header [lindex [regexp -inline -line {^\.subckt .*$} $output] 0]
set ports [lrange $header 2 end]
test::check "netlist: peer 16x8 has 63 ports, WPREB after DRN and no EQ" \
    [expr {[llength $ports] == 63 && "EQ" ni $ports && [lsearch -exact $ports WPREB] == [lsearch -exact $ports DRN] + 1}] $header
test::check "netlist: peer 16x8 has 128 bitcells, 16 dummy row cells and a dummy column of 18 cells at each edge" \
    [expr {[regexp -all -line {^XR\d+C\d+ .* bitcell$} $output] == 128 && [regexp -all -line { dummy_row$} $output] == 16
        && [regexp -all -line {^XDUMMYL\d+ VDD VSS dummy_column$} $output] == 18 && [regexp -all -line {^XDUMMYR\d+ VDD VSS dummy_column$} $output] == 18}] ""
set counts [lmap cell {local_read peer_logic wbl_precharge write_driver lsbd equalizer column_logic} {regexp -all -line " $cell\$" $output}]
test::check "netlist: peer 16x8 has a local read circuit, peer logic, write bitline precharge and write driver per column, and no LSBD, equalizer or column logic" \
    [expr {$counts eq {8 8 8 8 0 0 0}}] "counts $counts"
test::check "netlist: the write driver of column 7 of the peer takes d7, db7, en7 and DRN" \
    [regexp -line {^XWRITE7 wbl7 wbln7 d7 db7 en7 DRN VDDWB VSS write_driver$} $output] ""

# Check that -scheme lsbd writes the local array unchanged
lassign [write_netlist 16 2] code plain
lassign [write_netlist 16 2 -scheme lsbd] code output
test::check "netlist: -scheme lsbd gives the same text as no scheme" [expr {$code == 0 && $output eq $plain}] "exit $code"

# The smallest array the tiler draws, and one just past each limit
lassign [write_netlist 2 1] code output
test::check "netlist: 2x1 is written" [expr {$code == 0 && [regexp -all -line {^XR\d+C\d+ } $output] == 2}] $output
foreach {rows columns why} {15 2 "an odd row count" 0 2 "no rows" 16 0 "no columns"} {
    lassign [write_netlist $rows $columns] code output
    test::check "netlist: $why ($rows by $columns) is refused" [expr {$code == 2 && [string match "*even number of rows*" $output]}] "exit $code: $output"
}
foreach {name words} {"one argument" {16} "a word for rows" {sixteen 2} "three arguments" {16 2 2} \
    "an unknown option" {16 8 -dummies} "the option twice" {16 8 -dummy-columns -dummy-columns} \
    "an unknown scheme" {16 2 -scheme nokit} "a scheme with no word" {16 2 -scheme} \
    "the scheme twice" {16 2 -scheme peer -scheme peer}} {
    lassign [write_netlist {*}$words] code output
    test::check "netlist: $name is refused" [expr {$code == 2 && [string match "usage:*" $output]}] "exit $code: $output"
}
test::finish
