# ===========================================================================
# moscap_array.tcl  Tapped array of nfet MOS capacitors
# ===========================================================================

# apuring::moscap_array -rows R -columns C -w W -l L
# Draws with the first row's diffusion at the origin and returns the
# nominal capacitance in fF.
proc apuring::moscap_array {args} {
    variable moscap_gap
    set sizes [moscap_sizes moscap_array $args]
    dict with sizes {}

    set end   0.285
    set pitch [expr {$l + 0.28}]
    set right [expr {2 * $end + $columns * $l + ($columns - 1) * 0.28}]
    set top   [expr {$rows * $w + ($rows - 1) * $moscap_gap}]
    set clear 0.27

    # diffusion rows
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * ($w + $moscap_gap)}]
        rect ndiff 0 $y $right [expr {$y + $w}]
    }

    # gate columns, joined by a poly bar above the array
    set bar0 [expr {$top + 0.175}]
    set bar1 [expr {$top + 0.505}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$end + $column * $pitch}]
        rect poly $x -0.13 [expr {$x + $l}] $bar0
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$row * ($w + $moscap_gap)}]
            rect nfet $x $y [expr {$x + $l}] [expr {$y + $w}]
        }
    }
    rect poly 0 $bar0 $right $bar1

    # contact columns, strapped down to the ring on li and metal1
    for {set column 0} {$column <= $columns} {incr column} {
        set x [expr {0.06 + $column * $pitch}]
        rect li $x -$clear [expr {$x + 0.17}] [expr {$top + 0.02}]
        rect m1 [expr {$x - 0.03}] -$clear [expr {$x + 0.20}] $top
        for {set row 0} {$row < $rows} {incr row} {
            set y [expr {$row * ($w + $moscap_gap)}]
            rect ndc  $x [expr {$y + 0.06}] [expr {$x + 0.17}] [expr {$y + $w - 0.06}]
            rect mcon $x [expr {$y + 0.06}] [expr {$x + 0.17}] [expr {$y + $w - 0.06}]
        }
    }

    # TOP along the poly bar, on metal1 and metal2
    set middle [expr {$top + 0.34}]
    rect pc   0.05 [expr {$middle - 0.085}] [expr {$right - 0.05}] [expr {$middle + 0.085}]
    rect li  -0.03 [expr {$middle - 0.085}] [expr {$right + 0.03}] [expr {$middle + 0.085}]
    rect mcon 0.05 [expr {$middle - 0.085}] [expr {$right - 0.05}] [expr {$middle + 0.085}]
    rect m1  -0.01 [expr {$middle - 0.185}] [expr {$right + 0.01}] [expr {$middle + 0.185}]
    rect via  0.10 [expr {$middle - 0.13}] [expr {$right - 0.10}] [expr {$middle + 0.13}]
    rect m2  -0.01 [expr {$middle - 0.185}] [expr {$right + 0.01}] [expr {$middle + 0.185}]
    pin TOP m2 -0.01 [expr {$middle - 0.185}] [expr {$right + 0.01}] [expr {$middle + 0.185}] signal inout

    # BOT ring, clear of the diffusion and of TOP's metal1
    set box [list -$clear -$clear [expr {$right + $clear}] [expr {$middle + 0.325}]]
    tap_ring -type p -box [lmap value $box {format %.3f $value}] -port BOT

    return [moscap_nominal {*}$args]
}

# Cell name from the sizes, such as moscap_array_4x4_n6x2p5
proc apuring::moscap_array_name {args} {
    set sizes [options moscap_array_name {rows columns w l} $args]
    dict with sizes {}
    return "moscap_array_${rows}x${columns}_n[size_tag $w]x[size_tag $l]"
}
