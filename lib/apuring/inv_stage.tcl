# ===========================================================================
# inv_stage.tcl  Inverter ring stage on the stage template
# ===========================================================================

# apuring::inv_stage -wn W -wp W -ln L -lp L
# Draws at the origin of the edit cell and returns the cell's width in um.
proc apuring::inv_stage {args} {
    variable stage
    set sizes [stage_sizes inv_stage $args]
    dict with sizes {}

    set length [expr {max($ln, $lp)}]
    set gate   0.465
    set drain  [expr {$gate + $length + 0.055}]
    set width  [expr {$drain + 0.41}]
    set nsource [source_column [expr {$gate + $length}] $ln]
    set psource [source_column [expr {$gate + $length}] $lp]

    stage_frame $width
    stage_rows [list [expr {$nsource - 0.06}] [expr {$drain + 0.23}]] \
        [list [expr {$psource - 0.06}] [expr {$drain + 0.23}]] $wn $wp \
        [list $nsource $drain] [list $psource $drain] \
        [list $nsource] [list $psource]
    stage_gate $gate $length right $wn $wp $ln $lp

    # drain column joins both rows
    rect li $drain [expr {$stage(yn0) + 0.04}] [expr {$drain + 0.17}] \
        [expr {$stage(yp0) + $wp - 0.04}]

    stage_input $gate
    stage_output $drain $width
    stage_rails $width
    return [format %.3f $width]
}

# Cell name from the sizes, such as inv_stage_n0p42x1p8_p1x1p8
proc apuring::inv_stage_name {args} {
    set sizes [options inv_stage_name {wn wp ln lp} $args]
    dict with sizes {}
    return "inv_stage_n[size_tag $wn]x[size_tag $ln]_p[size_tag $wp]x[size_tag $lp]"
}
