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

    set length [expr {max($ln, $lp)}]
    set gate_a 0.465
    set middle [expr {$gate_a + $length + 0.055}]
    set gate_s [expr {$middle + 0.225}]
    set right  [expr {$gate_s + $length + 0.055}]
    set width  [expr {$right + 0.41}]
    set y      $stage(ypin)

    # A's gate is the one beside its pin, so A is the nfet next to VSS.
    # The node between the nfets then follows Y while START is high,
    # which adds its small diffusion to the falling edge's load.
    stage_frame $width
    stage_rows $stage(edge) [expr {$right + 0.23}] $wn $wp \
        [list 0.24 $right] [list 0.24 $middle $right] \
        [list 0.24] [list 0.24 $right]
    stage_gate $gate_a $wn $wp $ln $lp
    stage_gate $gate_s $wn $wp $ln $lp

    # output: pfet drain in the middle, nfet drain on the right
    set route0 [expr {$y + 0.335}]
    set route1 [expr {$y + 0.505}]
    rect li $middle $route0 [expr {$middle + 0.17}] [expr {$stage(yp0) + $wp - 0.04}]
    rect li $middle $route0 [expr {$right + 0.17}] $route1
    rect li $right [expr {$stage(yn0) + 0.04}] [expr {$right + 0.17}] $route1

    # START pad
    rect li [expr {$gate_s - 0.10}] [expr {$y - 0.165}] [expr {$gate_s + 0.22}] [expr {$y + 0.165}]
    rect mcon [expr {$gate_s - 0.10}] [expr {$y - 0.085}] [expr {$gate_s + 0.07}] [expr {$y + 0.085}]
    rect m1 [expr {$gate_s - 0.13}] [expr {$y - 0.2}] [expr {$gate_s + 0.13}] [expr {$y + 0.2}]

    stage_input $gate_a
    pin START m1 [expr {$gate_s - 0.13}] [expr {$y - 0.2}] [expr {$gate_s + 0.13}] [expr {$y + 0.2}] signal input
    stage_output $right $width
    stage_rails $width
    return [format %.3f $width]
}

# Cell name from the sizes, such as nand_stage_n0p84x1p8_p0p84x1p8
proc apuring::nand_stage_name {args} {
    set sizes [options nand_stage_name {wn wp ln lp} $args]
    dict with sizes {}
    return "nand_stage_n[size_tag $wn]x[size_tag $ln]_p[size_tag $wp]x[size_tag $lp]"
}
