# ===========================================================================
# common.tcl  Shared geometry and argument helpers
# ===========================================================================

namespace eval apuring {
    variable grid 0.005

    # Stage template, in um.  Every ring stage shares these rows so that
    # stages of different sizes abut with their rails and pins in line.
    variable stage
    array set stage {
        wn_max   1.5
        wp_max   2.0
        rail     0.48
        tap_lo   0.19
        tap_hi   0.46
        edge     0.18
        yn0      0.73
    }
    set stage(ypin) [expr {$stage(yn0) + $stage(wn_max) + 0.3}]
    set stage(yp0)  [expr {$stage(ypin) + 0.64}]
    set stage(height) [expr {$stage(yp0) + $stage(wp_max) + 0.73}]

    # Kit limits of the devices used here
    variable wmin     0.42
    variable lmin_n   0.15
    variable lmin_p   0.35
    variable lmax     20.0

    # NPC over a poly contact as Magic writes it: grown 0.1 um each way,
    # gaps of 0.26 um or less closed, and 0.27 um the kit's spacing
    variable npc_grow  0.1
    variable npc_merge 0.26
    variable npc_space 0.27
}

# ---------------------------------------------------------------------------
# Argument parsing
# ---------------------------------------------------------------------------

# Parse "-name value" pairs into a dict.  Each name of required must be
# given once; names in defaults may be left out.
proc apuring::options {procname required arguments {defaults {}}} {
    if {[llength $arguments] % 2 != 0} {
        error "$procname: options come in pairs, got \"$arguments\""
    }
    set result [dict create]
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        set known [concat $required [dict keys $defaults]]
        if {[string index $key 0] ne "-" || $name ni $known} {
            error "$procname: unknown option \"$key\", expected -[join $known { -}]"
        }
        if {[dict exists $result $name]} {
            error "$procname: option \"$key\" given twice"
        }
        dict set result $name $value
    }
    foreach name $required {
        if {![dict exists $result $name]} {
            error "$procname: missing option -$name"
        }
    }
    return [dict merge $defaults $result]
}

proc apuring::number {procname name value} {
    if {![string is double -strict $value]} {
        error "$procname: -$name must be a number in um, got \"$value\""
    }
}

proc apuring::on_grid {procname name value} {
    variable grid
    number $procname $name $value
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$procname: -$name $value um is off the $grid um grid"
    }
}

proc apuring::in_range {procname name value low high {why ""}} {
    number $procname $name $value
    if {$value < $low - 1e-9 || $value > $high + 1e-9} {
        set text "$procname: -$name $value um is outside $low to $high um"
        if {$why ne ""} {
            append text " ($why)"
        }
        error $text
    }
}

# Width of a tap ring, on the grid that centres its contacts
proc apuring::tap_width {procname width} {
    number $procname width $width
    set steps [expr {$width / 0.01}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$procname: -width $width um is off the 0.01 um grid that centres its contacts"
    }
    in_range $procname width $width 0.25 5.0 "contact with its enclosures"
}

proc apuring::net_name {procname name value} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $value]} {
        error "$procname: -$name must be a plain net name, got \"$value\""
    }
}

# Parse and check the sizes shared by both ring stages, then make sure
# Magic is there to draw them unless told not to.  Options in defaults
# are parsed but left to the caller to check.
proc apuring::stage_sizes {procname arguments {drawing 1} {defaults {}}} {
    variable stage
    variable wmin
    variable lmin_n
    variable lmin_p
    variable lmax

    set sizes [options $procname {wn wp ln lp} $arguments $defaults]
    foreach name {wn wp ln lp} {
        on_grid $procname $name [dict get $sizes $name]
    }
    in_range $procname wn [dict get $sizes wn] $wmin $stage(wn_max) \
        "kit minimum width to the stage template's nfet row"
    in_range $procname wp [dict get $sizes wp] $wmin $stage(wp_max) \
        "kit minimum width to the stage template's pfet row"
    in_range $procname ln [dict get $sizes ln] $lmin_n $lmax \
        "nfet_01v8_lvt lengths with a model"
    in_range $procname lp [dict get $sizes lp] $lmin_p $lmax \
        "pfet_01v8_lvt lengths with a model"
    if {$drawing} {
        need_magic $procname
    }
    return $sizes
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# The box grown by the given distance on every side, on the 5 nm grid
proc apuring::grow_box {box distance} {
    variable grid
    set result {}
    foreach value $box sign {-1 -1 1 1} {
        set edge [expr {round(($value + $sign * $distance) / $grid) * $grid}]
        lappend result [format %.3f $edge]
    }
    return $result
}

proc apuring::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc apuring::pin {name layer x1 y1 x2 y2 {use signal} {direction inout}} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
    port use $use
    port class $direction
}

# How much further apart two 0.17 um poly contacts at the given pitch
# must sit for their NPC gap to reach the kit's spacing, on the grid.
# Zero where the gap merges or is already that wide.
proc apuring::npc_shortfall {pitch} {
    variable grid
    variable npc_grow
    variable npc_merge
    variable npc_space
    set gap [expr {$pitch - 0.17 - 2 * $npc_grow}]
    if {$gap <= $npc_merge + 1e-9 || $gap >= $npc_space - 1e-9} {
        return 0.0
    }
    return [format %.3f [expr {ceil(($npc_space - $gap) / $grid - 1e-6) * $grid}]]
}

# Stop unless Magic is loaded with an edit cell to draw into
proc apuring::need_magic {procname} {
    if {[info commands ::box] eq "" || [info commands ::paint] eq ""} {
        error "$procname: must run inside Magic with an edit cell"
    }
}

# Name a cell from its sizes: 0.42 becomes 0p42
proc apuring::size_tag {value} {
    return [string map {. p} [format %g $value]]
}

# ---------------------------------------------------------------------------
# Ring stage template
# ---------------------------------------------------------------------------

# Rails, taps and n-well of a stage of the given width
proc apuring::stage_frame {width} {
    variable stage
    set h    $stage(height)
    set e    $stage(edge)
    set lo   $stage(tap_lo)
    set hi   $stage(tap_hi)
    set cut0 [expr {$lo + 0.05}]
    set cut1 [expr {$hi - 0.05}]

    # n-well over the pfet row and the n-tap
    rect nwell 0 [expr {$stage(yp0) - 0.18}] $width $h

    # p-tap under VSS
    rect psd $e $lo [expr {$width - $e}] $hi
    rect li  [expr {$e + 0.04}] $cut0 [expr {$width - $e - 0.04}] $cut1
    rect psc [expr {$e + 0.12}] $cut0 [expr {$width - $e - 0.12}] $cut1
    rect mcon [expr {$e + 0.12}] $cut0 [expr {$width - $e - 0.12}] $cut1
    rect m1 0 0 $width $stage(rail)

    # n-tap under VREG
    rect nsd $e [expr {$h - $hi}] [expr {$width - $e}] [expr {$h - $lo}]
    rect li  [expr {$e + 0.04}] [expr {$h - $cut1}] [expr {$width - $e - 0.04}] [expr {$h - $cut0}]
    rect nsc [expr {$e + 0.12}] [expr {$h - $cut1}] [expr {$width - $e - 0.12}] [expr {$h - $cut0}]
    rect mcon [expr {$e + 0.12}] [expr {$h - $cut1}] [expr {$width - $e - 0.12}] [expr {$h - $cut0}]
    rect m1 0 [expr {$h - $stage(rail)}] $width $h
}

# Diffusion rows, nfet from nrange and pfet from prange ({x0 x1}), with
# contact columns at the given left edges.  Columns listed in
# nsource/psource run to VSS/VREG.
proc apuring::stage_rows {nrange prange wn wp ncolumns pcolumns nsource psource} {
    variable stage
    set h   $stage(height)
    set yn0 $stage(yn0)
    set yp0 $stage(yp0)
    set ncut0 [expr {$yn0 + 0.04}]
    set ncut1 [expr {$yn0 + $wn - 0.04}]
    set pcut0 [expr {$yp0 + 0.04}]
    set pcut1 [expr {$yp0 + $wp - 0.04}]
    set railcut0 [expr {$stage(tap_lo) + 0.05}]

    rect ndiff [lindex $nrange 0] $yn0 [lindex $nrange 1] [expr {$yn0 + $wn}]
    rect pdiff [lindex $prange 0] $yp0 [lindex $prange 1] [expr {$yp0 + $wp}]
    foreach x $nsource {
        rect li $x $railcut0 [expr {$x + 0.17}] $ncut1
    }
    foreach x $psource {
        rect li $x $pcut0 [expr {$x + 0.17}] [expr {$h - $railcut0}]
    }
    foreach x $ncolumns {
        rect li [expr {$x - 0.08}] $ncut0 [expr {$x + 0.25}] $ncut1
        rect ndc $x $ncut0 [expr {$x + 0.17}] $ncut1
    }
    foreach x $pcolumns {
        rect li [expr {$x - 0.08}] $pcut0 [expr {$x + 0.25}] $pcut1
        rect pdc $x $pcut0 [expr {$x + 0.17}] $pcut1
    }
}

# A gate column from x, length wide, with its poly contact on the pin
# row.  Where ln and lp differ, the shorter gate sits at the column's
# left or right edge (align), so that the diffusion on that side stays
# at the contact pitch in both rows.  The contact moves by shift along
# the pin row, and the poly head grows with it.
proc apuring::stage_gate {x length align wn wp ln lp {shift 0.0}} {
    variable stage
    set yn0 $stage(yn0)
    set yp0 $stage(yp0)
    set y   $stage(ypin)

    if {$align eq "right"} {
        set xn [expr {$x + $length - $ln}]
        set xp [expr {$x + $length - $lp}]
    } else {
        set xn $x
        set xp $x
    }
    rect poly $xn [expr {$yn0 - 0.13}] [expr {$xn + $ln}] $y
    rect poly $xp $y [expr {$xp + $lp}] [expr {$yp0 + $wp + 0.13}]
    rect poly [expr {$x + min($shift, 0.0)}] [expr {$y - 0.165}] \
        [expr {$x + max($length, 0.27, $shift + 0.27)}] [expr {$y + 0.165}]
    rect nfetlvt $xn $yn0 [expr {$xn + $ln}] [expr {$yn0 + $wn}]
    rect pfetlvt $xp $yp0 [expr {$xp + $lp}] [expr {$yp0 + $wp}]
    rect pc [expr {$x + $shift + 0.05}] [expr {$y - 0.085}] \
        [expr {$x + $shift + 0.22}] [expr {$y + 0.085}]
}

# Left edge of the source contact before a gate that ends at x.  Below
# 0.22 um the contacts' li would face each other closer than 0.17 um
# across the gate, so the source steps back.
proc apuring::source_column {x l} {
    return [expr {$x - max($l + 0.225, 0.445)}]
}

# Input A on the left edge, to the first gate at x
proc apuring::stage_input {x} {
    variable stage
    set y $stage(ypin)
    rect li 0.30 [expr {$y - 0.165}] [expr {$x + 0.22}] [expr {$y + 0.165}]
    rect mcon 0.30 [expr {$y - 0.085}] 0.47 [expr {$y + 0.085}]
    rect m1 0 [expr {$y - 0.145}] 0.53 [expr {$y + 0.145}]
    pin A m1 0 [expr {$y - 0.145}] 0.53 [expr {$y + 0.145}] signal input
}

# Output Y from the contact column at x to the right edge
proc apuring::stage_output {x width} {
    variable stage
    set y $stage(ypin)
    rect mcon $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.06}] [expr {$y - 0.145}] $width [expr {$y + 0.145}]
    pin Y m1 [expr {$x - 0.06}] [expr {$y - 0.145}] $width [expr {$y + 0.145}] signal output
}

proc apuring::stage_rails {width} {
    variable stage
    set h $stage(height)
    pin VREG m1 0 [expr {$h - $stage(rail)}] $width $h power inout
    pin VSS m1 0 0 $width $stage(rail) ground inout
}

# ---------------------------------------------------------------------------
# MOS capacitor array
# ---------------------------------------------------------------------------

namespace eval apuring {
    # Gate oxide capacitance of nfet_01v8 in fF/um2, epsrox * eps0 / toxe
    # of the kit's model card (3.9 and 4.148e-9 m in every bin)
    variable cox_nfet [expr {3.9 * 8.8541878128e-12 / 4.148e-9 * 1e3}]

    # Longest gate run, rows * (w + row gap), in um.  The poly gates are
    # contacted at the top only, so this keeps a column's RC under 1.5 ns.
    variable moscap_run_max 60.0
    variable moscap_gap     0.27
}

# Parse and check the array's options, then make sure Magic is there
# unless told not to
proc apuring::moscap_sizes {procname arguments {drawing 1}} {
    variable wmin
    variable lmin_n
    variable lmax
    variable moscap_run_max
    variable moscap_gap

    set sizes [options $procname {rows columns w l} $arguments]
    foreach {name most} {rows 16 columns 64} {
        set value [dict get $sizes $name]
        if {![regexp {^[1-9][0-9]*$} $value] || $value > $most} {
            error "$procname: -$name must be a whole number from 1 to $most, got \"$value\""
        }
    }
    foreach name {w l} {
        on_grid $procname $name [dict get $sizes $name]
    }
    in_range $procname w [dict get $sizes w] $wmin 10.0 \
        "kit minimum width to a 10 um unit"
    in_range $procname l [dict get $sizes l] $lmin_n $lmax \
        "nfet_01v8 lengths with a model"
    set run [expr {[dict get $sizes rows] * ([dict get $sizes w] + $moscap_gap)}]
    if {$run > $moscap_run_max + 1e-9} {
        error "$procname: gate run of [format %.2f $run] um (rows * (w + $moscap_gap)) is over $moscap_run_max um"
    }
    if {$drawing} {
        need_magic $procname
    }
    return $sizes
}

# Nominal capacitance in fF, drawn gate area times the oxide capacitance.
# Needs no Magic, so benches and tests call it from tclsh.
proc apuring::moscap_nominal {args} {
    variable cox_nfet
    set sizes [moscap_sizes moscap_nominal $args 0]
    dict with sizes {}
    return [expr {$rows * $columns * $w * $l * $cox_nfet}]
}
