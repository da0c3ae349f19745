# ===========================================================================
# tap_ring.tcl  p-tap or n-tap guard ring around a box
# ===========================================================================

# apuring::tap_ring -type p|n -box {x1 y1 x2 y2} -port NAME ?-width W?
# The box is kept clear: the ring's innermost shape (the tap, or the
# n-well of an n-tap ring) starts on its edge.  Returns the outer box.
proc apuring::tap_ring {args} {
    set options [options tap_ring {type box port} $args {width 0.41}]
    dict with options {}

    if {$type ni {p n}} {
        error "tap_ring: unknown tap type \"$type\", expected p or n"
    }
    if {[llength $box] != 4} {
        error "tap_ring: -box needs four numbers x1 y1 x2 y2, got \"$box\""
    }
    foreach name {x1 y1 x2 y2} value $box {
        on_grid tap_ring box $value
        set $name $value
    }
    # an n-well ring must not face itself across the box closer than
    # the n-well spacing
    set least [expr {$type eq "n" ? 1.27 : 1.0}]
    if {$x2 - $x1 < $least - 1e-9 || $y2 - $y1 < $least - 1e-9} {
        error "tap_ring: -box of an $type-tap ring must be at least $least um each way, got \"$box\""
    }
    tap_width tap_ring $width
    net_name tap_ring port $port
    need_magic tap_ring

    if {$type eq "p"} {
        set diff psd
        set cut  psc
        set inset 0.0
        set use ground
    } else {
        set diff nsd
        set cut  nsc
        set well [expr {max(0.84, $width + 0.36)}]
        set inset [expr {($well - $width) / 2.0}]
        set use power
        ring_rects nwell $x1 $y1 $x2 $y2 0.0 $well
    }

    ring_rects $diff $x1 $y1 $x2 $y2 $inset $width
    ring_rects li    $x1 $y1 $x2 $y2 $inset $width
    ring_rects m1    $x1 $y1 $x2 $y2 $inset $width
    ring_cuts $cut   $x1 $y1 $x2 $y2 $inset $width 0.17 0.12 0.04
    ring_cuts mcon   $x1 $y1 $x2 $y2 $inset $width 0.19 0.06 0.03

    # port on the lower left corner
    set outer [expr {$inset + $width}]
    pin $port m1 [expr {$x1 - $outer}] [expr {$y1 - $outer}] \
        [expr {$x1 - $inset}] [expr {$y1 - $inset}] $use inout

    if {$type eq "p"} {
        set outer $width
    } else {
        set outer $well
    }
    return [list [format %.3f [expr {$x1 - $outer}]] [format %.3f [expr {$y1 - $outer}]] \
        [format %.3f [expr {$x2 + $outer}]] [format %.3f [expr {$y2 + $outer}]]]
}

# A closed band of the given width whose inner edge lies inset from the box
proc apuring::ring_rects {layer x1 y1 x2 y2 inset width} {
    set a [expr {$inset + $width}]
    rect $layer [expr {$x1 - $a}] [expr {$y1 - $a}] [expr {$x2 + $a}] [expr {$y1 - $inset}]
    rect $layer [expr {$x1 - $a}] [expr {$y2 + $inset}] [expr {$x2 + $a}] [expr {$y2 + $a}]
    rect $layer [expr {$x1 - $a}] [expr {$y1 - $inset}] [expr {$x1 - $inset}] [expr {$y2 + $inset}]
    rect $layer [expr {$x2 + $inset}] [expr {$y1 - $inset}] [expr {$x2 + $a}] [expr {$y2 + $inset}]
}

# Contact bands centred in the ring, as many rows of 0.17 um cuts across
# as fit at the given spacing with margin to the band's edges.  The top
# and bottom bands end short of the corners where the band is too narrow
# for the enclosure the cut needs, and the side bands stop short of them
# by the cut spacing.
proc apuring::ring_cuts {layer x1 y1 x2 y2 inset width spacing enclosure margin} {
    set pitch [expr {0.17 + $spacing}]
    set rows [expr {max(1, int(($width - 2 * $margin + $spacing) / $pitch + 1e-9))}]
    set across [expr {0.17 + ($rows - 1) * $pitch}]
    set side [expr {($width - $across) / 2.0}]
    set offset [expr {$inset + $side}]
    set a [expr {$offset + $across}]
    set end [expr {min(0.0, $side - $enclosure)}]
    rect $layer [expr {$x1 - $a - $end}] [expr {$y1 - $a}] [expr {$x2 + $a + $end}] [expr {$y1 - $offset}]
    rect $layer [expr {$x1 - $a - $end}] [expr {$y2 + $offset}] [expr {$x2 + $a + $end}] [expr {$y2 + $a}]
    set low  [expr {$y1 - $offset + $spacing}]
    set high [expr {$y2 + $offset - $spacing}]
    rect $layer [expr {$x1 - $a}] $low [expr {$x1 - $offset}] $high
    rect $layer [expr {$x2 + $offset}] $low [expr {$x2 + $a}] $high
}
