# ===========================================================================
# nand_stage.tcl  NAND2 ring stage with the START input
# ===========================================================================

# apuring::nand_stage -wn W -wp W -ln L -lp L ?-order vss|y?
# A is the ring input on the left edge and START a pin inside the cell.
# -order names the rail or output that A's nfet sits next to.
# Draws at the origin of the edit cell and returns the cell's width in um.
proc apuring::nand_stage {args} {
    variable stage
    set options [nand_options nand_stage $args]
    dict with options {}

    set columns [nand_columns $ln $lp]
    dict with columns {}
    set y       $stage(ypin)

    # The left gate shares its right edge with the node between the nfets
    # and the right gate its left edge, which keeps that node 0.28 um long
    # whatever ln and lp.  The nfet drain stays 0.39 um clear of the right
    # gate for its contact pad, so below ln 0.335 um it grows by the
    # difference.  Where the NPC gap of the two gate contacts would be too
    # wide to merge and narrower than the kit's spacing, the left contact
    # moves out by the shortfall.
    stage_frame $width
    stage_rows [list [expr {$nsource - 0.06}] [expr {$ndrain + 0.23}]] \
        [list [expr {$psource - 0.06}] [expr {$pright + 0.23}]] $wn $wp \
        [list $nsource $ndrain] [list $psource $middle $pright] \
        [list $nsource] [list $psource $pright]
    stage_gate $left_gate $length right $wn $wp $ln $lp [expr {-$contact_shift}]
    stage_gate $right_gate $length left $wn $wp $ln $lp

    # output: pfet drain in the middle, nfet drain on the right
    set route0 [expr {$y + 0.335}]
    set route1 [expr {$y + 0.505}]
    rect li $middle $route0 [expr {$middle + 0.17}] [expr {$stage(yp0) + $wp - 0.04}]
    rect li $middle $route0 [expr {$ndrain + 0.17}] $route1
    rect li $ndrain [expr {$stage(yn0) + 0.04}] [expr {$ndrain + 0.17}] $route1

    # right gate pad
    rect li [expr {$right_gate - 0.10}] [expr {$y - 0.165}] [expr {$right_gate + 0.22}] [expr {$y + 0.165}]
    rect mcon [expr {$right_gate - 0.10}] [expr {$y - 0.085}] [expr {$right_gate + 0.07}] [expr {$y + 0.085}]
    set pad [list [expr {$right_gate - 0.13}] [expr {$y - 0.2}] [expr {$right_gate + 0.13}] [expr {$y + 0.2}]]
    rect m1 {*}$pad
    set start [nand_start_pad $ln $lp $order]

    # inputs
    if {$order eq "vss"} {
        stage_input $left_gate
    } else {
        # A crosses on metal1 to the right gate, over START's contact, so
        # START climbs on li to a pad above the pin row
        rect li [expr {$left_gate - 0.10}] [expr {$y - 0.165}] [expr {$left_gate + 0.22}] [expr {$y + 0.51}]
        rect mcon [expr {$left_gate - 0.025}] [expr {$y + 0.34}] [expr {$left_gate + 0.145}] [expr {$y + 0.51}]
        rect m1 {*}$start
        rect m1 0 [expr {$y - 0.145}] [lindex $pad 2] [expr {$y + 0.145}]
        pin A m1 0 [expr {$y - 0.145}] 0.53 [expr {$y + 0.145}] signal input
    }
    pin START m1 {*}$start signal input
    stage_output $ndrain $width
    stage_rails $width
    return [format %.3f $width]
}

# Parse and check a NAND stage's sizes and order, then make sure Magic is
# there to draw them unless told not to
proc apuring::nand_options {procname arguments {drawing 1}} {
    set options [stage_sizes $procname $arguments 0 {order vss}]
    nand_order $procname [dict get $options order]
    if {$drawing} {
        need_magic $procname
    }
    return $options
}

proc apuring::nand_order {procname order} {
    if {$order ni {vss y}} {
        error "$procname: -order must be vss or y, got \"$order\""
    }
}

# Column positions of a NAND stage, in um from its left edge
proc apuring::nand_columns {ln lp} {
    set length     [expr {max($ln, $lp)}]
    set left_gate  0.465
    set middle     [expr {$left_gate + $length + 0.055}]
    set right_gate [expr {$middle + 0.225}]
    set ndrain     [expr {$right_gate + max($ln, 0.335) + 0.055}]
    set pright     [expr {$right_gate + $lp + 0.055}]
    set right      [expr {max($ndrain, $pright)}]
    set width      [expr {$right + 0.41}]
    set nsource    [source_column [expr {$left_gate + $length}] $ln]
    set psource    [source_column [expr {$left_gate + $length}] $lp]
    set contact_shift [npc_shortfall [expr {$right_gate - $left_gate}]]
    return [dict create length $length left_gate $left_gate middle $middle \
        right_gate $right_gate ndrain $ndrain pright $pright width $width \
        nsource $nsource psource $psource contact_shift $contact_shift]
}

# START pad on metal1, as {x1 y1 x2 y2} in um.  It sits on the right gate
# in the vss order, and above the pin row at the left gate in the y order.
proc apuring::nand_start_pad {ln lp {order vss}} {
    variable stage
    nand_order nand_start_pad $order
    set columns [nand_columns $ln $lp]
    set y $stage(ypin)
    if {$order eq "vss"} {
        set x [dict get $columns right_gate]
        return [list [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]]
    }
    set x [dict get $columns left_gate]
    return [list [expr {$x - 0.13}] [expr {$y + 0.295}] [expr {$x + 0.25}] [expr {$y + 0.555}]]
}

# Cell name from the sizes, such as nand_stage_n0p84x1p8_p0p84x1p8, with
# _y added for the y order
proc apuring::nand_stage_name {args} {
    set sizes [options nand_stage_name {wn wp ln lp} $args {order vss}]
    dict with sizes {}
    nand_order nand_stage_name $order
    set name "nand_stage_n[size_tag $wn]x[size_tag $ln]_p[size_tag $wp]x[size_tag $lp]"
    if {$order eq "y"} {
        append name _y
    }
    return $name
}
