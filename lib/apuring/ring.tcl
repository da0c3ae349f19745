# ===========================================================================
# ring.tcl  Ring of one NAND stage and inverter stages
# ===========================================================================

# apuring::ring -stages K -nand {-wn .. -wp .. -ln .. -lp .. ?-order ..?} -inverter {..}
# Places the NAND stage and K-1 inverter stages side by side, Y on A, and
# returns the ring's x and y extent.  The stages are subcells named by
# their sizes, drawn here unless they exist.  The last Y runs back to the
# NAND's A on metal2, which carries the Y port.
proc apuring::ring {args} {
    variable stage

    set options [options ring {stages nand inverter} $args]
    dict with options {}
    if {![string is integer -strict $stages] || $stages < 3 || $stages > 31
            || $stages % 2 == 0} {
        error "ring: -stages must be an odd count from 3 to 31, got \"$stages\""
    }
    set nand_sizes [nand_options ring $nand 0]
    set inverter_sizes [stage_sizes ring $inverter 0]
    need_magic ring

    set ring [cellname list window]
    set cells [list [stage_cell nand_stage $nand] \
        {*}[lrepeat [expr {$stages - 1}] [stage_cell inv_stage $inverter]]]
    load $ring

    # stages
    set x 0.0
    foreach {cell width} [concat {*}$cells] {
        box values ${x}um 0um ${x}um 0um
        getcell $cell
        set x [expr {$x + $width}]
    }
    set width [format %.3f $x]

    # START pad copied to the top level, and the feedback on metal2 from
    # the last Y over the ring to the NAND's A
    set start [nand_start_pad [dict get $nand_sizes ln] [dict get $nand_sizes lp] \
        [dict get $nand_sizes order]]
    rect m1 {*}$start
    pin START m1 {*}$start signal input
    set y  $stage(ypin)
    set y0 [expr {$y - 0.13}]
    set y1 [expr {$y + 0.13}]
    rect via 0.13 $y0 0.39 $y1
    rect via [expr {$width - 0.39}] $y0 [expr {$width - 0.13}] $y1
    rect m2 0.07 $y0 [expr {$width - 0.07}] $y1
    pin Y m2 0.07 $y0 [expr {$width - 0.07}] $y1 signal output

    # rails
    set h $stage(height)
    rect m1 0 [expr {$h - $stage(rail)}] $width $h
    rect m1 0 0 $width $stage(rail)
    stage_rails $width
    return [list $width $h]
}

# Cell name from the ring's sizes
proc apuring::ring_name {args} {
    set options [options ring_name {stages nand inverter} $args]
    dict with options {}
    return "ring_k${stages}_[nand_stage_name {*}$nand]_[inv_stage_name {*}$inverter]"
}

# A stage subcell by its sizes, drawn unless it exists, as {name width}
proc apuring::stage_cell {procedure sizes} {
    set name [${procedure}_name {*}$sizes]
    if {[cellname list exists $name] eq "0"} {
        cellname create $name
        load $name
        $procedure {*}$sizes
    }
    load $name
    select top cell
    set width [format %.3f [expr {[lindex [box values] 2] / 200.0}]]
    select clear
    return [list $name $width]
}
