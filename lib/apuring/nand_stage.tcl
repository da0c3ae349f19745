# ===========================================================================
# nand_stage.tcl  NAND2 ring stage with the START input
# ===========================================================================

# apuring::nand_stage -wn W -wp W -ln L -lp L
# A is the ring input on the left edge and START a pin inside the cell.
# Draws at the origin of the edit cell and returns the cell's width in um.
proc apuring::nand_stage {args} {
    variable stage
    set sizes [stage_sizes nand_stage $args]
    dict with sizes {}

    set columns [nand_columns $ln $lp]
    dict with columns {}
    set y       $stage(ypin)

    # A is the nfet next to VSS, so the node between the nfets follows Y
    # while START is high.  A's gates share their right edge and START's
    # their left, which keeps that node 0.28 um long whatever ln and lp.
    # The nfet drain stays 0.39 um clear of START's gate for its contact
    # pad, so below ln 0.335 um it grows by the difference.
    stage_frame $width
    stage_rows [list [expr {$nsource - 0.06}] [expr {$ndrain + 0.23}]] \
        [list [expr {$psource - 0.06}] [expr {$pright + 0.23}]] $wn $wp \
        [list $nsource $ndrain] [list $psource $middle $pright] \
        [list $nsource] [list $psource $pright]
    stage_gate $gate_a $length right $wn $wp $ln $lp
    stage_gate $gate_s $length left $wn $wp $ln $lp

    # output: pfet drain in the middle, nfet drain on the right
    set route0 [expr {$y + 0.335}]
    set route1 [expr {$y + 0.505}]
    rect li $middle $route0 [expr {$middle + 0.17}] [expr {$stage(yp0) + $wp - 0.04}]
    rect li $middle $route0 [expr {$ndrain + 0.17}] $route1
    rect li $ndrain [expr {$stage(yn0) + 0.04}] [expr {$ndrain + 0.17}] $route1

    # START pad
    rect li [expr {$gate_s - 0.10}] [expr {$y - 0.165}] [expr {$gate_s + 0.22}] [expr {$y + 0.165}]
    rect mcon [expr {$gate_s - 0.10}] [expr {$y - 0.085}] [expr {$gate_s + 0.07}] [expr {$y + 0.085}]
    set pad [nand_start_pad $ln $lp]
    rect m1 {*}$pad

    stage_input $gate_a
    pin START m1 {*}$pad signal input
    stage_output $ndrain $width
    stage_rails $width
    return [format %.3f $width]
}

# Column positions of a NAND stage, in um from its left edge
proc apuring::nand_columns {ln lp} {
    set length  [expr {max($ln, $lp)}]
    set gate_a  0.465
    set middle  [expr {$gate_a + $length + 0.055}]
    set gate_s  [expr {$middle + 0.225}]
    set ndrain  [expr {$gate_s + max($ln, 0.335) + 0.055}]
    set pright  [expr {$gate_s + $lp + 0.055}]
    set right   [expr {max($ndrain, $pright)}]
    set width   [expr {$right + 0.41}]
    set nsource [source_column [expr {$gate_a + $length}] $ln]
    set psource [source_column [expr {$gate_a + $length}] $lp]
    return [dict create length $length gate_a $gate_a middle $middle \
        gate_s $gate_s ndrain $ndrain pright $pright width $width \
        nsource $nsource psource $psource]
}

# START pad on metal1, as {x1 y1 x2 y2} in um
proc apuring::nand_start_pad {ln lp} {
    variable stage
    set x [dict get [nand_columns $ln $lp] gate_s]
    set y $stage(ypin)
    return [list [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$y + 0.2}]]
}

# Cell name from the sizes, such as nand_stage_n0p84x1p8_p0p84x1p8
proc apuring::nand_stage_name {args} {
    set sizes [options nand_stage_name {wn wp ln lp} $args]
    dict with sizes {}
    return "nand_stage_n[size_tag $wn]x[size_tag $ln]_p[size_tag $wp]x[size_tag $lp]"
}
