# Guard ring around an array

namespace eval guard_ring {
    # Ring width on tap, li1 and met1, and the space between the ring and the array's frame.
    # The width leaves the licon in each corner 0.12 um of tap on two sides. The array's
    # n-well reaches its frame, and p+ tap must stay 0.13 um from n-well.
    variable width 0.41
    variable clearance 0.2

    # licon pitch along the ring. The guard ring check allows 0.5 um, and the cuts are
    # spread evenly at no more than this, so that grid snapping cannot pass 0.5 um.
    variable drawn_pitch 0.49
}

# Corners of the ring's centre line around a frame WIDTH by HEIGHT
proc guard_ring::centre {frame_width frame_height} {
    variable width
    variable clearance
    set out [expr {$clearance + $width / 2.0}]
    return [lmap value [list [expr {-$out}] [expr {-$out}] [expr {$frame_width + $out}] [expr {$frame_height + $out}]] {
        rules::snap $value
    }]
}

# Positions from A to B, both ends included, at the largest even pitch not over the drawn pitch
proc guard_ring::spread {a b} {
    variable drawn_pitch
    set steps [expr {max(1, int(ceil(($b - $a) / $drawn_pitch - 1e-9)))}]
    set points {}
    for {set index 0} {$index <= $steps} {incr index} {
        lappend points [rules::snap [expr {$a + ($b - $a) * $index / double($steps)}]]
    }
    return $points
}

# Draw NAME, a ring of p+ tap, li1 and met1 around the frame from (0, 0) to (FRAME_WIDTH,
# FRAME_HEIGHT), joined at each x of JOINS to a met3 VSS strap that ends at the frame's
# bottom and top edges
proc guard_ring::draw {name frame_width frame_height joins} {
    variable width
    lassign [guard_ring::centre $frame_width $frame_height] x1 y1 x2 y2
    set half [expr {$width / 2.0}]

    draw::open_cell $name

    # Tap, li1 and met1 frames
    foreach layer {psubdiff li metal1} {
        draw::rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        draw::rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        draw::rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        draw::rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }

    # licon cuts on the centre line, and mcon cuts halfway between them. The sides skip the
    # mcon next to each corner, which would stand too close to the first one of the ends.
    set cuts {}
    foreach {a b side} [list $x1 $x2 bottom $x1 $x2 top $y1 $y2 left $y1 $y2 right] {
        set fixed [expr {$side eq "bottom" ? $y1 : $side eq "top" ? $y2 : $side eq "left" ? $x1 : $x2}]
        set along [expr {$side in {bottom top}}]
        set points [guard_ring::spread $a $b]
        set last [expr {[llength $points] - 1}]
        for {set index 0} {$index <= $last} {incr index} {
            set at [lindex $points $index]
            set cut [expr {$along ? [list $at $fixed] : [list $fixed $at]}]
            if {$cut ni $cuts} {
                lappend cuts $cut
                draw::cut psubdiffcont {*}$cut
            }
            if {$index == $last || (!$along && ($index == 0 || $index == $last - 1))} {
                continue
            }
            set middle [rules::snap [expr {($at + [lindex $points $index+1]) / 2.0}]]
            draw::cut mcon {*}[expr {$along ? [list $middle $fixed] : [list $fixed $middle]}]
        }
    }

    # Via stacks up to the VSS strap, with met3 up to the frame's edge
    foreach x $joins {
        foreach y [list $y1 $y2] edge [list 0 $frame_height] {
            set via [expr {[rules::get via1] / 2.0}]
            draw::rect via1 [expr {$x - $via}] [expr {$y - $via}] [expr {$x + $via}] [expr {$y + $via}]
            strip::via2 $x $y
            strip::line3 $x $y $edge
        }
    }
}
