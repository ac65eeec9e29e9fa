# Write the energy hand calculation cases

set here [file dirname [file normalize [info script]]]

# Hand figures of array.spice and peer.spice at 1.0 V with a rise of 500 mV: the array's two lines
# hold 13.5692 fF on average and the peer's 21.4542 fF
set hand_wbl 6.78462
set hand_peer 21.4542

# Write a folder with a bench log, an expected file and any netlists that replace the common ones
proc case {name log expected {netlists {}}} {
    global here
    set folder [file join $here $name]
    file delete -force $folder
    file mkdir $folder
    if {$log ne ""} {
        set stream [open [file join $folder bench.txt] w]
        puts -nonewline $stream $log
        close $stream
    }
    set stream [open [file join $folder expected] w]
    puts -nonewline $stream $expected
    close $stream
    foreach {file text} $netlists {
        set stream [open [file join $folder $file] w]
        puts -nonewline $stream $text
        close $stream
    }
}

# Write a log as the bench prints it, with meas lines around the figures
proc log_of {wbl peer {rise 500}} {
    return "charge              =  1.35692e-14\nwbl0_drive          =  2.500000e-01\nwbl_fj = $wbl\npeer_wbl_fj = $peer\nwbl_ratio = 0.316\nrise_mv = $rise\nweak_high_mv = 750\n"
}

# Good logs, and logs just inside and just past 35% on each side of each figure
case good [log_of $hand_wbl $hand_peer] \
    "exit = 0\narray_ff = 13.5692\npeer_ff = 21.4542\nhand_wbl_fj = 6.78462\nhand_peer_wbl_fj = 21.4542\nhand_wbl_ratio = 0.316237\nwbl_fj_off_pct = 0\npeer_wbl_fj_off_pct = 0\n"
foreach {name factor code} {inside_high 1.34 0 past_high 1.36 3 inside_low 0.66 0 past_low 0.64 3 doubled 2 3 halved 0.5 3} {
    set wbl [format %.6g [expr {$hand_wbl * $factor}]]
    set peer [format %.6g [expr {$hand_peer * $factor}]]
    set percent [format %+.1f%% [expr {($factor - 1) * 100}]]
    set message [expr {$code ? "message = wbl_fj is $percent from the hand figure\n" : ""}]
    case array_$name [log_of $wbl $hand_peer] "exit = $code\n$message"
    set message [expr {$code ? "message = peer_wbl_fj is $percent from the hand figure\n" : ""}]
    case peer_$name [log_of $hand_wbl $peer] "exit = $code\n$message"
}

# Broken logs
case rise_zero [log_of $hand_wbl $hand_peer 0] "exit = 1\nmessage = rise_mv = 0 is not positive\n"
case figure_missing "wbl_fj = $hand_wbl\nrise_mv = 500\n" "exit = 1\nmessage = no peer_wbl_fj\n"
case figure_garbled [log_of 6.7x $hand_peer] "exit = 1\nmessage = wbl_fj = 6.7x is not a number\n"
case figure_twice "[log_of $hand_wbl $hand_peer]wbl_fj = 7.0\n" "exit = 1\nmessage = wbl_fj printed as $hand_wbl and as 7.0\n"
case log_absent "" "exit = 1\nmessage = no file\n"
case vdd_garbled [log_of $hand_wbl $hand_peer] "exit = 1\nvdd = 1.0V\nmessage = VDD 1.0V is not a positive number\n"

# Broken netlists
set array_text [read [set stream [open [file join $here array.spice]]]]
close $stream
set peer_text [read [set stream [open [file join $here peer.spice]]]]
close $stream
case array_absent [log_of $hand_wbl $hand_peer] "exit = 1\narray = absent.spice\nmessage = no file\n"
case line_missing [log_of $hand_wbl $hand_peer] "exit = 1\nmessage = no net wbl1\n" \
    [list array.spice [regsub -all -line {^.*\ywbl1\y.*\n} $array_text ""]]
case line_bare [log_of $hand_wbl $hand_peer] "exit = 1\nmessage = no capacitor on wbl1\n" \
    [list array.spice [regsub -line {^C3 .*\n} $array_text ""]]
case capacitor_garbled [log_of $hand_wbl $hand_peer] "exit = 1\nmessage = unparsed capacitor\n" \
    [list peer.spice [string map {"C0 wbl0 VSS 2e-14" "C0 wbl0 VSS 2e-14f"} $peer_text]]
case line_unparsed [log_of $hand_wbl $hand_peer] "exit = 1\nmessage = unparsed line\n" \
    [list peer.spice [string map {".ends peer" "L0 wbl0 VSS 1n\n.ends peer"} $peer_text]]
case model_unknown [log_of $hand_wbl $hand_peer] "exit = 1\nmessage = no junction figures for sky130_fd_pr__nfet_g5v0d10v5\n" \
    [list peer.spice [string map {sky130_fd_pr__nfet_01v8_lvt sky130_fd_pr__nfet_g5v0d10v5} $peer_text]]
case gate_on_line [log_of $hand_wbl $hand_peer] "exit = 1\nmessage = a gate or body on wbln1\n" \
    [list peer.spice [string map {"X1 d en wbln1" "X1 d wbln1 s"} $peer_text]]
case parameter_garbled [log_of $hand_wbl $hand_peer] "exit = 1\nmessage = unparsed device parameter as=1u\n" \
    [list array.spice [string map {"as=1 ps=3" "as=1u ps=3"} $array_text]]
