# ===========================================================================
# finger_row.tcl  Interdigitated finger rows with end dummies
# ===========================================================================

namespace eval apuring {
    # Kit devices of the analog rows: type, Magic channel layer, least L
    variable row_devices {
        nfet_01v8      {n nfet    0.15}
        pfet_01v8      {p pfet    0.15}
        nfet_01v8_lvt  {n nfetlvt 0.15}
        pfet_01v8_lvt  {p pfetlvt 0.35}
    }

    # Below 0.25 um the gate contact heads of neighbouring fingers come
    # closer than the li spacing
    variable row_lmin 0.25
}

# ---------------------------------------------------------------------------
# Arguments
# ---------------------------------------------------------------------------

proc apuring::row_device {procname device} {
    variable row_devices
    if {![dict exists $row_devices $device]} {
        error "$procname: unknown device \"$device\", expected one of [join [dict keys $row_devices] {, }]"
    }
    return [dict get $row_devices $device]
}

proc apuring::count {procname name value low high} {
    if {![string is integer -strict $value] || $value < $low || $value > $high} {
        error "$procname: -$name must be a whole number from $low to $high, got \"$value\""
    }
}

# Width and length of the row's fingers.  The finger must hold the given
# number of metal2 straps across its diffusion.
proc apuring::row_sizes {procname device w l straps} {
    variable row_lmin
    variable lmax
    lassign [row_device $procname $device] type channel lmin
    on_grid $procname w $w
    on_grid $procname l $l
    set least [expr {$straps * 0.40 - 0.12}]
    in_range $procname w $w $least 10.0 \
        "room for $straps metal2 straps to one finger of 10 um"
    in_range $procname l $l [expr {max($lmin, $row_lmin)}] $lmax \
        "$device lengths with a model and room for the gate contacts"
}

# ---------------------------------------------------------------------------
# Unit orders
# ---------------------------------------------------------------------------

# Units of the pair's devices A and B, in the order -pattern names
proc apuring::pair_units {procname pattern units} {
    count $procname units $units 1 16
    switch -- $pattern {
        abba {
            if {$units % 2} {
                error "$procname: -pattern abba needs an even unit count, got $units"
            }
            set order [lrepeat [expr {$units / 2}] A B B A]
        }
        abab {
            set order [lrepeat $units A B]
        }
        default {
            error "$procname: unknown pattern \"$pattern\", expected abba or abab"
        }
    }
    return [concat {*}$order]
}

# Input units I and output units O of a 1:ratio mirror, in a symmetric
# order with the inputs spread evenly from the centre out
proc apuring::mirror_units {procname ratio units} {
    count $procname ratio $ratio 1 16
    count $procname units $units 1 8
    set outputs [expr {$ratio * $units}]
    if {$units % 2 && $outputs % 2} {
        error "$procname: $units input and $outputs output units have no symmetric order, make -units even"
    }
    set centre {}
    if {$units % 2} {
        set centre I
    } elseif {$outputs % 2} {
        set centre O
    }

    set inputs [expr {$units / 2}]
    set total [expr {$inputs + $outputs / 2}]
    set half [lrepeat $total O]
    for {set index 0} {$index < $inputs} {incr index} {
        set place [expr {round(($index + 0.5) * $total / $inputs - 0.5)}]
        lset half $place I
    }
    return [concat [lreverse $half] $centre $half]
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

proc apuring::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

# Draws the owners' units from the origin, each two fingers about its own
# drain column, sources between units and a dummy finger at each end.
# drains maps an owner to its drain net, gates maps it to {net side} of
# its gate bus, straps names the metal2 nets from the top down, and the
# drains of owners in diodes are joined to their gate bus.  Returns the
# row's bounding box and the rectangles of its nets, {net {layer x1 y1
# x2 y2 direction}}, for the caller to make ports in its own order.
proc apuring::finger_row {device w l owners source drains gates straps diodes} {
    lassign [row_device finger_row $device] type channel
    if {$type eq "n"} {
        set diffusion ndiff
        set contact   ndc
    } else {
        set diffusion pdiff
        set contact   pdc
    }
    set pitch [expr {$l + 0.28}]
    set head  [expr {max($l, 0.27)}]

    # Where centred gate contacts would leave NPC gaps too wide to merge
    # and narrower than the kit's spacing, they sit at alternate ends of
    # their heads, so that the gaps alternate between merged and wide.
    set alternate [expr {[npc_shortfall $pitch] > 0}]

    # column nets, finger owners and the side of each gate contact
    set nets    [list $source $source]
    set fingers [list dummy]
    foreach owner $owners {
        lappend nets [dict get $drains $owner] $source
        lappend fingers $owner $owner
    }
    lappend nets $source
    lappend fingers dummy
    set opposite {top bottom bottom top}
    set sides [list [dict get $opposite [lindex [dict get $gates [lindex $owners 0]] 1]]]
    foreach owner $owners {
        set side [lindex [dict get $gates $owner] 1]
        lappend sides $side $side
    }
    lappend sides [dict get $opposite [lindex [dict get $gates [lindex $owners end]] 1]]

    set columns {}
    for {set index 0} {$index < [llength $nets]} {incr index} {
        lappend columns [snap [expr {0.06 + $index * $pitch}]]
    }
    set right [snap [expr {[lindex $columns end] + 0.23}]]
    set top    [expr {$w + 0.32}]
    set bottom -0.32

    # diffusion and contact columns
    rect $diffusion 0 0 $right $w
    foreach x $columns {
        rect $contact $x 0.04 [expr {$x + 0.17}] [expr {$w - 0.04}]
        rect li $x -0.04 [expr {$x + 0.17}] [expr {$w + 0.04}]
        rect mcon $x 0.04 [expr {$x + 0.17}] [expr {$w - 0.04}]
        rect m1 [expr {$x - 0.075}] 0.01 [expr {$x + 0.245}] [expr {$w - 0.01}]
    }

    # gates and their contact heads
    set buses [dict create]
    set last [expr {[llength $fingers] - 1}]
    for {set index 0} {$index <= $last} {incr index} {
        set owner [lindex $fingers $index]
        set side  [lindex $sides $index]
        set x [expr {[lindex $columns $index] + 0.225}]
        set y [expr {$side eq "top" ? $top : $bottom}]
        rect $channel $x 0 [expr {$x + $l}] $w
        if {$side eq "top"} {
            rect poly $x -0.13 [expr {$x + $l}] [expr {$y + 0.165}]
        } else {
            rect poly $x [expr {$y - 0.165}] [expr {$x + $l}] [expr {$w + 0.13}]
        }
        rect poly $x [expr {$y - 0.165}] [expr {$x + $head}] [expr {$y + 0.165}]
        if {$alternate} {
            set cut [snap [expr {$index % 2 ? $x + 0.05 : $x + $head - 0.22}]]
        } else {
            set cut [snap [expr {$x + ($head - 0.17) / 2.0}]]
        }
        rect pc $cut [expr {$y - 0.085}] [expr {$cut + 0.17}] [expr {$y + 0.085}]
        set left  [expr {$x - 0.03}]
        set right_edge [expr {$x + $head + 0.03}]

        # a dummy's gate joins the source column beside it
        if {$owner eq "dummy"} {
            set column [lindex $columns [expr {$index == 0 ? 0 : $index + 1}]]
            if {$index == 0} {
                set left $column
            } else {
                set right_edge [expr {$column + 0.17}]
            }
            if {$side eq "top"} {
                rect li $column $w [expr {$column + 0.17}] $y
            } else {
                rect li $column $y [expr {$column + 0.17}] 0
            }
            rect li $left [expr {$y - 0.085}] $right_edge [expr {$y + 0.085}]
            continue
        }
        rect li $left [expr {$y - 0.085}] $right_edge [expr {$y + 0.085}]
        rect mcon $cut [expr {$y - 0.085}] [expr {$cut + 0.17}] [expr {$y + 0.085}]
        set key [list [lindex [dict get $gates $owner] 0] $side]
        if {[dict exists $buses $key]} {
            lassign [dict get $buses $key] low high
            dict set buses $key [list [expr {min($low, $left)}] [expr {max($high, $right_edge)}]]
        } else {
            dict set buses $key [list $left $right_edge]
        }
    }

    # gate buses on metal1
    set pins [dict create]
    dict for {key span} $buses {
        lassign $key net side
        set y [expr {$side eq "top" ? $top : $bottom}]
        lassign $span low high
        rect m1 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
        if {$net ni $straps} {
            dict set pins $net [list m1 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}] input]
        }
    }

    # diode-connected drains up or down to their bus
    foreach owner $diodes {
        lassign [dict get $gates $owner] net side
        foreach x $columns column_net $nets {
            if {$column_net ne [dict get $drains $owner]} {
                continue
            }
            if {$side eq "top"} {
                rect m1 [expr {$x - 0.075}] [expr {$w - 0.01}] [expr {$x + 0.245}] [expr {$top - 0.15}]
            } else {
                rect m1 [expr {$x - 0.075}] [expr {$bottom + 0.15}] [expr {$x + 0.245}] 0.01
            }
        }
    }

    # metal2 straps across the fingers, one via on each of their columns.
    # A strap as narrow as the via needs the wider enclosure along the
    # row, so columns are 0.32 um wide and straps overhang the ends.
    set step [expr {floor(($w + 0.12) / [llength $straps] / 0.005) * 0.005}]
    set height [expr {$step - 0.14}]
    set index 0
    foreach net $straps {
        set y1 [snap [expr {$w - 0.01 - $index * $step}]]
        set y0 [snap [expr {$y1 - $height}]]
        set middle [snap [expr {($y0 + $y1) / 2.0}]]
        foreach x $columns column_net $nets {
            if {$column_net eq $net} {
                rect via [expr {$x - 0.045}] [expr {$middle - 0.13}] \
                    [expr {$x + 0.215}] [expr {$middle + 0.13}]
            }
        }
        rect m2 -0.02 $y0 [expr {$right + 0.02}] $y1
        dict set pins $net [list m2 -0.02 $y0 [expr {$right + 0.02}] $y1 inout]
        incr index
    }

    set low  [expr {[lsearch $sides bottom] >= 0 ? $bottom - 0.165 : -0.13}]
    set high [expr {[lsearch $sides top] >= 0 ? $top + 0.165 : $w + 0.13}]
    set box [list -0.02 [snap $low] [snap [expr {$right + 0.02}]] [snap $high]]
    return [list $box $pins]
}

# Ports of the row in the order given, then the tap ring of its body,
# with the n-well filled for a pfet row.  Returns the outer box.
proc apuring::row_ports {device row ports} {
    lassign $row box pins
    foreach net $ports {
        lassign [dict get $pins $net] layer x1 y1 x2 y2 direction
        pin $net $layer $x1 $y1 $x2 $y2 signal $direction
    }

    # body ring
    lassign [row_device row_ports $device] type
    set clearance 0.4
    set inner [grow_box $box $clearance]
    if {$type eq "p"} {
        rect nwell {*}$inner
        set ring n
    } else {
        set ring p
    }
    return [tap_ring -type $ring -box $inner -port B]
}
