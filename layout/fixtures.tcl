# ===========================================================================
# fixtures.tcl  Sign-off arrangements of primitives around a device
# ===========================================================================

# guarded_mos -type n|p -w W -l L -width W -port NAME
# A transistor inside the tap ring that ties its body: a p-tap ring for
# an nfet, or an n-tap ring whose n-well joins the pfet's well.
proc guarded_mos {args} {
    set options [apuring::options guarded_mos {type w l width port} $args]
    dict with options {}

    set device [apuring::mos -type $type -w $w -l $l]
    set clearance 0.4
    set box {}
    foreach value $device sign {-1 -1 1 1} {
        set edge [expr {$value + $sign * $clearance}]
        lappend box [format %.3f [expr {round($edge / 0.005) * 0.005}]]
    }
    if {$type eq "p"} {
        apuring::rect nwell {*}$box
        set ring n
    } else {
        set ring p
    }
    return [apuring::tap_ring -type $ring -box $box -port $port -width $width]
}
