# ===========================================================================
# mos.tcl  Single lvt transistor with contacted terminals
# ===========================================================================

# apuring::mos -type n|p -w W -l L
# Draws nfet_01v8_lvt or pfet_01v8_lvt (in its own n-well) with the
# diffusion's lower left corner at the origin.  D, G and S are metal1
# ports.  The body is left to the caller.  Returns the bounding box.
proc apuring::mos {args} {
    variable wmin
    variable lmin_n
    variable lmin_p
    variable lmax

    set options [options mos {type w l} $args]
    dict with options {}
    if {$type ni {n p}} {
        error "mos: unknown device type \"$type\", expected n or p"
    }
    foreach name {w l} {
        on_grid mos $name [set $name]
    }
    in_range mos w $w $wmin 10.0 "kit minimum width to one finger of 10 um"
    if {$type eq "n"} {
        in_range mos l $l $lmin_n $lmax "nfet_01v8_lvt lengths with a model"
    } else {
        in_range mos l $l $lmin_p $lmax "pfet_01v8_lvt lengths with a model"
    }
    need_magic mos

    set gate   0.285
    set drain  [expr {$gate + $l + 0.055}]
    set right  [expr {$drain + 0.23}]
    set pad    [expr {$w + 0.32}]
    set top    [expr {$pad + 0.165}]

    # diffusion and channel
    if {$type eq "n"} {
        set diffusion ndiff
        set contact   ndc
        set channel   nfetlvt
    } else {
        set diffusion pdiff
        set contact   pdc
        set channel   pfetlvt
        rect nwell -0.18 -0.18 [expr {$right + 0.18}] [expr {$w + 0.18}]
    }
    rect $diffusion 0 0 $right $w
    rect poly $gate -0.13 [expr {$gate + $l}] $pad
    rect $channel $gate 0 [expr {$gate + $l}] $w

    # drain, gate and source, in port order
    column D $contact $drain $w
    set x $gate
    rect poly $x [expr {$pad - 0.165}] [expr {$x + max($l, 0.27)}] $top
    rect pc [expr {$x + 0.05}] [expr {$pad - 0.085}] [expr {$x + 0.22}] [expr {$pad + 0.085}]
    rect li [expr {$x - 0.03}] [expr {$pad - 0.085}] [expr {$x + 0.30}] [expr {$pad + 0.085}]
    rect mcon [expr {$x + 0.05}] [expr {$pad - 0.085}] [expr {$x + 0.22}] [expr {$pad + 0.085}]
    rect m1 [expr {$x - 0.015}] [expr {$pad - 0.15}] [expr {$x + 0.285}] [expr {$pad + 0.15}]
    pin G m1 [expr {$x - 0.015}] [expr {$pad - 0.15}] [expr {$x + 0.285}] [expr {$pad + 0.15}] signal input
    column S $contact 0.06 $w

    if {$type eq "n"} {
        set box [list 0 -0.13 $right $top]
    } else {
        set box [list -0.18 -0.18 [expr {$right + 0.18}] $top]
    }
    return [lmap value $box {format %.3f $value}]
}

# A contact column at x through the diffusion, with its metal1 port
proc apuring::column {name contact x w} {
    set cut0 0.04
    set cut1 [expr {$w - 0.04}]
    rect $contact $x $cut0 [expr {$x + 0.17}] $cut1
    rect li $x -0.04 [expr {$x + 0.17}] [expr {$w + 0.04}]
    rect mcon $x $cut0 [expr {$x + 0.17}] $cut1
    rect m1 [expr {$x - 0.06}] 0.01 [expr {$x + 0.23}] [expr {$w - 0.01}]
    pin $name m1 [expr {$x - 0.06}] 0.01 [expr {$x + 0.23}] [expr {$w - 0.01}]
}
