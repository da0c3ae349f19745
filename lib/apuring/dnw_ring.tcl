# ===========================================================================
# dnw_ring.tcl  Deep n-well tub with its tap rings
# ===========================================================================

namespace eval apuring {
    # Kit rules around the tub, in um
    variable dnw
    array set dnw {
        nwell_outside  0.40
        nwell_inside   1.03
        nwell_space    1.27
        ptap_nwell     0.13
        box_min        1.0
    }
}

# apuring::dnw_ring -box {x1 y1 x2 y2} -tub NAME -well NAME ?-width W?
# The p-tap ring of the isolated p-well starts on the box edge, then come
# the n-well ring with its n-taps and the deep n-well under everything.
# Returns the outer box, the n-well's outer edge, which lies 0.4 um
# outside the deep n-well.
proc apuring::dnw_ring {args} {
    set plan [dnw_ring_plan dnw_ring $args]
    need_magic dnw_ring
    dict with plan {}

    # deep n-well
    rect dnwell {*}[grow_box $box $deep]

    # tub n-well ring and its n-taps, centred in the band
    ring_rects nwell {*}$box $nwell_edge $band
    set tap_box [grow_box $box [expr {$nwell_edge + ($band - $tap_band) / 2.0}]]
    tap_ring -type n -box $tap_box -port $tub -width $width

    # isolated p-well taps
    tap_ring -type p -box $box -port $well -width $width

    return [grow_box $box $outer]
}

# Check the options of a tub and work out its rings, as offsets in um
# outward from the box edge.  Draws nothing, so a caller can check a tub
# before it places anything.
proc apuring::dnw_ring_plan {procname arguments} {
    variable dnw

    set options [options $procname {box tub well} $arguments {width 0.41}]
    dict with options {}

    if {[llength $box] != 4} {
        error "$procname: -box needs four numbers x1 y1 x2 y2, got \"$box\""
    }
    foreach name {x1 y1 x2 y2} value $box {
        on_grid $procname box $value
        set $name $value
    }
    if {$x2 - $x1 < $dnw(box_min) - 1e-9 || $y2 - $y1 < $dnw(box_min) - 1e-9} {
        error "$procname: -box must be at least $dnw(box_min) um each way\
            for the p-tap ring inside the tub, got \"$box\""
    }
    tap_width $procname $width
    net_name $procname tub $tub
    net_name $procname well $well
    if {$tub eq $well} {
        error "$procname: -tub and -well must be different nets, got \"$tub\" for both"
    }

    # An n-well inside the box that keeps the p-tap spacing to the inner
    # ring is then at least the n-well spacing from the tub's n-well ring.
    set nwell_edge [expr {max($width + $dnw(ptap_nwell),
        $dnw(nwell_space) - $dnw(ptap_nwell))}]
    set tap_band [expr {max(0.84, $width + 0.36)}]
    set band [expr {max($dnw(nwell_outside) + $dnw(nwell_inside), $tap_band)}]
    set outer [expr {$nwell_edge + $band}]
    set deep [expr {$outer - $dnw(nwell_outside)}]

    return [dict create box [list $x1 $y1 $x2 $y2] tub $tub well $well \
        width $width nwell_edge $nwell_edge band $band tap_band $tap_band \
        outer $outer deep $deep]
}
