# ===========================================================================
# fixtures.tcl  Sign-off arrangements of primitives around a device
# ===========================================================================

# guarded_mos -type n|p -w W -l L -width W -port NAME
# A transistor inside the tap ring that ties its body: a p-tap ring for
# an nfet, or an n-tap ring whose n-well joins the pfet's well.
proc guarded_mos {args} {
    set options [apuring::options guarded_mos {type w l width port} $args]
    dict with options {}

    apuring::tap_width guarded_mos $width
    apuring::net_name guarded_mos port $port

    set device [apuring::mos -type $type -w $w -l $l]
    set box [apuring::grow_box $device 0.4]
    if {$type eq "p"} {
        apuring::rect nwell {*}$box
        set ring n
    } else {
        set ring p
    }
    return [apuring::tap_ring -type $ring -box $box -port $port -width $width]
}

# ---------------------------------------------------------------------------
# Ring row in a deep n-well tub
# ---------------------------------------------------------------------------

# isolated_ring -stages K -nand {..} -inverter {..} -width W
# The ring row as a subcell in a dnw_ring, tub on VREG and isolated p-well
# on VSS, inside a p-tap guard ring on the substrate, SUB.
proc isolated_ring {args} {
    set options [apuring::options isolated_ring {stages nand inverter width} $args]
    dict with options {}
    set top [cellname list window]
    set ring [apuring::ring_name -stages $stages -nand $nand -inverter $inverter]

    # ring row in its own cell, removed again if its sizes are refused
    if {[cellname list exists $ring] eq "0"} {
        cellname create $ring
        load $ring
        if {[catch {apuring::ring -stages $stages -nand $nand -inverter $inverter} message]} {
            load $top
            cellname delete $ring
            error $message
        }
    }
    load $ring
    select top cell
    set row [lmap value [box values] {format %.3f [expr {$value / 200.0}]}]
    select clear
    load $top
    lassign $row -> -> width_row height_row

    # check the tub before anything is placed
    set clearance 0.4
    set box [apuring::grow_box $row $clearance]
    set plan [apuring::dnw_ring_plan isolated_ring \
        [list -box $box -tub VREG -well VSS -width $width]]

    box values 0um 0um 0um 0um
    getcell $ring
    isolated_ring_ports $nand $width_row

    # VSS rail onto the inner p-tap ring
    apuring::rect m1 0 [expr {-$clearance}] $width_row 0

    set outer [apuring::dnw_ring -box $box -tub VREG -well VSS -width $width]

    # VREG rail up to the tub's n-taps on metal2, over the p-tap ring.
    # The via's metal1 pad is drawn because taps under 0.26 um are too
    # narrow for it.
    set rail [expr {$height_row - $::apuring::stage(rail) / 2.0}]
    set tap [expr {[lindex $box 3] + [dict get $plan nwell_edge] + [dict get $plan band] / 2.0}]
    set middle [expr {round($width_row / 2.0 / 0.005) * 0.005}]
    foreach x [list 0.5 $middle [expr {$width_row - 0.82}]] {
        apuring::rect via $x [expr {$rail - 0.13}] [expr {$x + 0.26}] [expr {$rail + 0.13}]
        apuring::rect via $x [expr {$tap - 0.13}] [expr {$x + 0.26}] [expr {$tap + 0.13}]
        apuring::rect m1 [expr {$x - 0.03}] [expr {$tap - 0.13}] [expr {$x + 0.29}] [expr {$tap + 0.13}]
        apuring::rect m2 [expr {$x - 0.03}] [expr {$rail - 0.13}] [expr {$x + 0.29}] [expr {$tap + 0.13}]
    }

    # guard ring 4.5 um from the deep n-well (nwell.7), so that n-well
    # beyond it keeps its spacing to the tub
    set guard [apuring::grow_box $outer [expr {4.5 - $::apuring::dnw(nwell_outside)}]]
    return [apuring::tap_ring -type p -box $guard -port SUB -width $width]
}

# START and Y of the ring row copied to the top level as its ports
proc isolated_ring_ports {nand width_row} {
    set sizes [apuring::nand_options isolated_ring $nand 0]
    set start [apuring::nand_start_pad [dict get $sizes ln] [dict get $sizes lp] \
        [dict get $sizes order]]
    apuring::rect m1 {*}$start
    apuring::pin START m1 {*}$start signal input
    set y0 [expr {$::apuring::stage(ypin) - 0.13}]
    set y1 [expr {$::apuring::stage(ypin) + 0.13}]
    apuring::rect m2 0.07 $y0 [expr {$width_row - 0.07}] $y1
    apuring::pin Y m2 0.07 $y0 [expr {$width_row - 0.07}] $y1 signal output
}

# Cell name from the ring's sizes and the tap width
proc isolated_ring_name {args} {
    set options [apuring::options isolated_ring_name {stages nand inverter width} $args]
    dict with options {}
    set ring [apuring::ring_name -stages $stages -nand $nand -inverter $inverter]
    return "dnw_ring_[apuring::size_tag $width]_$ring"
}
