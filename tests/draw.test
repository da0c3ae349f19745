# ===========================================================================
# draw.test  Drawn cells of the apuring procedures, run in Magic
# ===========================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require apuring
source [file join $root layout fixtures.tcl]
source [file join $root layout instances.tcl]

set scratch [file join $root build tests draw]
file delete -force $scratch
file mkdir $scratch
cd $scratch

# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

set serial 0
proc fresh {} {
    global serial
    set name cell[incr serial]
    cellname create $name
    load $name
    return $name
}

proc bbox_um {} {
    select top cell
    set result {}
    foreach value [box values] {
        lappend result [format %.3f [expr {$value / 200.0}]]
    }
    return $result
}

proc is_empty {} {
    box values -100000 -100000 100000 100000
    select area
    set contents [what -list]
    select clear
    return [expr {[join $contents ""] eq ""}]
}

# Ports of a saved cell, in index order: {name layer x1 y1 x2 y2 use}
proc ports {name} {
    set handle [open $name.mag]
    set text [read $handle]
    close $handle
    set result {}
    foreach {- layer x1 y1 x2 y2 label index use} [regexp -all -inline \
            {rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)\nport (\d+) \S+ (\S+)} $text] {
        set box {}
        foreach value [list $x1 $y1 $x2 $y2] {
            lappend box [format %.3f [expr {$value / 200.0}]]
        }
        lappend result [list $index $label $layer {*}$box $use]
    }
    set names {}
    foreach port [lsort -integer -index 0 $result] {
        lappend names [lrange $port 1 end]
    }
    return $names
}

proc port_names {name} {
    set result {}
    foreach port [ports $name] {
        lappend result [lindex $port 0]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Sign-off instances
# ---------------------------------------------------------------------------

# signoff judges their DRC and LVS; these pin down ports and outlines
proc draw_instance {procedure arguments} {
    if {[info commands apuring::$procedure] ne ""} {
        return [apuring::$procedure {*}$arguments]
    }
    return [$procedure {*}$arguments]
}

set outlines {
    inv_stage_n0p42x1p8_p1x1p8      {0.000 0.000 2.730 5.900}
    nand_stage_n0p84x1p8_p0p84x1p8  {0.000 0.000 4.810 5.900}
    ring_k5_nand_stage_n0p84x1p8_p0p84x1p8_inv_stage_n0p42x1p8_p1x1p8
                                    {0.000 0.000 15.730 5.900}
    nand_stage_n0p84x1p8_p0p84x1p8_y {0.000 0.000 4.810 5.900}
    ring_k5_nand_stage_n0p84x1p8_p0p84x1p8_y_inv_stage_n0p42x1p8_p1x1p8
                                    {0.000 0.000 15.730 5.900}
    tap_ring_p0p41_nfet_1x0p5       {-0.810 -0.940 1.880 2.295}
    dnw_ring_0p41_ring_k9_nand_stage_n0p84x1p8_p0p84x1p8_inv_stage_n0p42x1p8_p1x1p8
                                    {-7.480 -7.480 34.130 13.380}
}

foreach {cell procedure arguments} $apuring_instances {
    set name [fresh]
    set outer [draw_instance $procedure $arguments]
    save $name.mag
    switch -- $procedure {
        inv_stage   {set want {A Y VREG VSS}}
        nand_stage  {set want {A START Y VREG VSS}}
        ring        {set want {START Y VREG VSS}}
        guarded_mos {set want [list D G S [dict get $arguments -port]]}
        matched_pair {set want {DA DB GA GB S B}}
        mirror      {set want {IN OUT S B}}
        isolated_ring {set want {START Y VREG VSS SUB}}
        moscap_array {set want {TOP BOT}}
    }

    test instance-$cell-ports "$cell ports" -body {
        port_names $name
    } -result $want

    test instance-$cell-metal "$cell ports are on metal" -body {
        set layers {}
        foreach port [ports $name] {
            lappend layers [lindex $port 1]
        }
        expr {[lsort -unique $layers] in {metal1 {metal1 metal2}}}
    } -result 1

    if {$procedure in {matched_pair mirror}} {
        test instance-$cell-outline "$cell returns its bounding box" -body {
            expr {[bbox_um] eq $outer ? "same" : "returned $outer, drawn [bbox_um]"}
        } -result same
    }

    if {[dict exists $outlines $cell]} {
        test instance-$cell-bbox "$cell bounding box" -body {
            bbox_um
        } -result [dict get $outlines $cell]
    }
}

# ---------------------------------------------------------------------------
# Tap rings extracted
# ---------------------------------------------------------------------------

# A ring alone, with no device inside: one net on its port.  A p-tap ring
# is the substrate node itself; an n-tap ring leaves the substrate
# unnamed (VSUBS).
proc extracted_nodes {name} {
    extract all
    set handle [open $name.ext]
    set text [read $handle]
    close $handle
    set result {}
    foreach kind {node substrate port} {
        set names {}
        foreach {- net} [regexp -all -inline -line "^$kind \"(\[^\"\]+)\"" $text] {
            lappend names $net
        }
        lappend result $names
    }
    return $result
}

foreach {type port result} {
    p VSS  {{} VSS VSS}
    n VREG {VREG VSUBS VREG}
} {
    test extract-$type "a $type-tap ring extracts as one net on its port" -body {
        set name [fresh]
        apuring::tap_ring -type $type -box {0.84 0.84 20.84 10.84} -port $port
        save $name.mag
        extracted_nodes $name
    } -result $result
}

test extract-split "an n-tap ring cut twice extracts as two nets" -body {
    set name [fresh]
    apuring::tap_ring -type n -box {0.84 0.84 20.84 10.84} -port VREG
    box values 10um 0um 11um 0.84um
    erase
    box values 10um 10.84um 11um 11.68um
    erase
    save $name.mag
    llength [lindex [extracted_nodes $name] 0]
} -result 2

# ---------------------------------------------------------------------------
# Tap ring contact rows
# ---------------------------------------------------------------------------

# Rows of cuts on a CIF layer that Magic writes for the cell, counted by
# their centres inside the x and y ranges given in um
proc cut_rows {name layer x1 x2 y1 y2} {
    cif write $name
    set handle [open $name.cif]
    set text [read $handle]
    close $handle
    if {![regexp {DS \d+ (\d+) (\d+);} $text -> numerator denominator]} {
        error "cut_rows: no cell definition in $name.cif"
    }
    set scale [expr {double($numerator) / $denominator / 100.0}]
    set current ""
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^\s*L (\S+);} $line -> current]} {
            continue
        }
        if {$current ne $layer
                || ![regexp {^\s*B \d+ \d+ (-?\d+) (-?\d+);} $line -> x y]} {
            continue
        }
        set x [expr {$x * $scale}]
        set y [expr {$y * $scale}]
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} {
            lappend rows [format %.3f $y]
        }
    }
    return [llength [lsort -unique $rows]]
}

# A wide ring carries as many rows of licon and mcon as fit across it,
# counted on the lower band between the side bands
foreach {type port width rows} {
    p VSS  0.41 {1 1}
    p VSS  1.0  {3 3}
    n VREG 1.0  {3 3}
} {
    test tap_ring-rows-$type-$width "a $width um $type-tap ring has [lindex $rows 0] rows of licon and [lindex $rows 1] of mcon" -body {
        set name [fresh]
        set outer [apuring::tap_ring -type $type -box {0 0 20 10} -port $port -width $width]
        save $name.mag
        set y1 [lindex $outer 1]
        list [cut_rows $name CONT 0 20 $y1 0] [cut_rows $name MCON 0 20 $y1 0]
    } -result $rows
}

# ---------------------------------------------------------------------------
# Stage outlines
# ---------------------------------------------------------------------------

# The drain column follows the longer gate, whichever device has it
foreach procedure {inv_stage nand_stage} {
    test order-$procedure "unequal lengths give the same width in both orders" -body {
        fresh
        set longer_n [apuring::$procedure -wn 0.42 -wp 0.84 -ln 1.0 -lp 0.5]
        fresh
        set longer_p [apuring::$procedure -wn 0.42 -wp 0.84 -ln 0.5 -lp 1.0]
        expr {$longer_n == $longer_p}
    } -result 1
}

test height-shared "every stage has the template height" -body {
    set heights {}
    foreach arguments {{-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.35} {-wn 1.5 -wp 2.0 -ln 3 -lp 3}} {
        foreach procedure {inv_stage nand_stage} {
            fresh
            apuring::$procedure {*}$arguments
            lappend heights [lindex [bbox_um] 3]
        }
    }
    lsort -unique $heights
} -result 5.900

# ---------------------------------------------------------------------------
# Bad arguments leave nothing drawn
# ---------------------------------------------------------------------------

foreach {label procedure arguments} {
    lp-0.345  inv_stage  {-wn 0.42 -wp 0.84 -ln 1.8 -lp 0.345}
    off-grid  nand_stage {-wn 0.42 -wp 0.84 -ln 1.8 -lp 1.8025}
    order     nand_stage {-wn 0.42 -wp 0.84 -ln 1.8 -lp 1.8 -order vdd}
    ring-order ring      {-stages 5 -nand {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8 -order Y} -inverter {-wn 0.42 -wp 1.0 -ln 1.8 -lp 1.8}}
    missing   nand_stage {-wn 0.42 -wp 0.84 -ln 1.8}
    type      tap_ring   {-type x -box {0 0 20 10} -port VSS}
    length    mos        {-type p -w 1.0 -l 0.3}
    even      ring       {-stages 4 -nand {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8} -inverter {-wn 0.42 -wp 1.0 -ln 1.8 -lp 1.8}}
    sizes     ring       {-stages 5 -nand {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8} -inverter {-wn 0.42 -wp 1.0 -ln 1.8}}
    narrow    matched_pair {-device nfet_01v8 -w 1.075 -l 1.0 -units 2}
    pattern   matched_pair {-device nfet_01v8 -w 2.0 -l 1.0 -units 1 -pattern abba}
    symmetry  mirror     {-device pfet_01v8 -w 2.0 -l 2.0 -ratio 3 -units 1}
} {
    test empty-$label "$procedure $arguments fails and draws nothing" -body {
        fresh
        set failed [catch {apuring::$procedure {*}$arguments}]
        list $failed [is_empty]
    } -result {1 1}
}

# The fixture checks its ring options before it draws the transistor
foreach {label arguments} {
    width  {-type n -w 1.0 -l 0.5 -width 0.415 -port VSS}
    port   {-type p -w 1.0 -l 0.5 -width 0.41 -port {V REG}}
} {
    test empty-guarded-$label "guarded_mos $arguments fails and draws nothing" -body {
        fresh
        set failed [catch {guarded_mos {*}$arguments}]
        list $failed [is_empty]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# Ring
# ---------------------------------------------------------------------------

set nand_sizes {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8}
set inverter_sizes {-wn 1.0 -wp 2.0 -ln 0.5 -lp 0.5}

test ring-stages "a ring of seven places one NAND and six inverters in a row" -body {
    set ring [fresh]
    set extent [apuring::ring -stages 7 -nand $nand_sizes -inverter $inverter_sizes]
    fresh
    set nand [apuring::nand_stage {*}$nand_sizes]
    fresh
    set inverter [apuring::inv_stage {*}$inverter_sizes]
    load $ring
    save $ring.mag
    set handle [open $ring.mag]
    set text [read $handle]
    close $handle
    list [expr {abs([lindex $extent 0] - $nand - 6 * $inverter) < 1e-6}] \
        [regexp -all -line {^use nand_stage_\S+ } $text] \
        [regexp -all -line {^use inv_stage_\S+ } $text] [lindex [bbox_um] 2] \
        [port_names $ring]
} -result {1 1 6 13.390 {START Y VREG VSS}}

# Y on metal2 runs from the NAND's A pin to the last stage's Y pin
test ring-feedback "the feedback spans the row over both end pins" -body {
    set ring [fresh]
    set extent [apuring::ring -stages 3 -nand $nand_sizes -inverter $inverter_sizes]
    save $ring.mag
    set y [lsearch -inline -index 0 [ports $ring] Y]
    list [lindex $y 1] [expr {[lindex $y 2] < 0.53}] \
        [expr {[lindex $y 4] > [lindex $extent 0] - 0.47}]
} -result {metal2 1 1}

test ring-order "a ring with A next to Y uses the y stage and its START pad" -body {
    set ring [fresh]
    apuring::ring -stages 5 -nand [concat $nand_sizes {-order y}] -inverter $inverter_sizes
    save $ring.mag
    set handle [open $ring.mag]
    set text [read $handle]
    close $handle
    set start [lsearch -inline -index 0 [ports $ring] START]
    set pad [lmap value [apuring::nand_start_pad 1.8 1.8 y] {format %.3f $value}]
    list [regexp -all -line {^use nand_stage_n0p84x1p8_p0p84x1p8_y } $text] \
        [regexp -all -line {^use nand_stage_n0p84x1p8_p0p84x1p8 } $text] \
        [port_names $ring] [expr {[lrange $start 2 5] eq $pad}]
} -result {1 0 {START Y VREG VSS} 1}

# ---------------------------------------------------------------------------
# NAND stack order
# ---------------------------------------------------------------------------

# Ports of a NAND stage drawn in the given order, as {name layer x1 y1 x2 y2}
proc nand_ports {sizes order} {
    set name [fresh]
    set width [apuring::nand_stage {*}$sizes -order $order]
    save $name.mag
    return [list $width [lmap port [ports $name] {lrange $port 0 5}]]
}

# A, Y and the rails keep their places, so either order abuts the same
# stages; only START moves
foreach sizes {
    {-wn 0.42 -wp 0.42 -ln 0.35 -lp 0.35}
    {-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.35}
    {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8}
    {-wn 1.5 -wp 2.0 -ln 0.5 -lp 0.5}
    {-wn 0.84 -wp 0.84 -ln 4.0 -lp 0.5}
    {-wn 0.84 -wp 0.84 -ln 0.5 -lp 4.0}
} {
    test order-ports-[join $sizes _] "A, Y and the rails match in both orders, $sizes" -body {
        lassign [nand_ports $sizes vss] width_vss ports_vss
        lassign [nand_ports $sizes y] width_y ports_y
        set row $apuring::stage(ypin)
        set start [lsearch -inline -index 0 $ports_y START]
        lassign [lrange $start 2 5] x1 y1 x2 y2
        list [expr {$width_vss == $width_y}] \
            [lmap port $ports_y {lindex $port 0}] \
            [expr {[lsearch -all -inline -not -index 0 $ports_vss START]
                eq [lsearch -all -inline -not -index 0 $ports_y START]}] \
            [lindex $start 1] [expr {$x1 > 0 && $x2 < $width_y && $y1 > $row + 0.145}]
    } -result {1 {A START Y VREG VSS} 1 metal1 1}
}

# Each nfet extracted as {gate {drain source}}, the diffusion nets sorted
# and the node between the nfets named internal
proc nfet_terminals {sizes order} {
    set name [fresh]
    apuring::nand_stage {*}$sizes -order $order
    save $name.mag
    extract all
    ext2spice lvs
    ext2spice -o $name.spice
    set handle [open $name.spice]
    set text [read $handle]
    close $handle
    set result {}
    foreach {- drain gate source} [regexp -all -inline -line \
            {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__nfet_01v8_lvt } $text] {
        set nets [lmap net [list $drain $source] {
            expr {[string match a_* $net] ? "internal" : $net}
        }]
        lappend result [list $gate [lsort $nets]]
    }
    return [lsort $result]
}

foreach {order result} {
    vss {{A {VSS internal}} {START {Y internal}}}
    y   {{A {Y internal}} {START {VSS internal}}}
} {
    foreach sizes {
        {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8}
        {-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.35}
    } {
        test order-stack-$order-[join $sizes _] "with -order $order, A's nfet sits next to [string toupper $order]" -body {
            nfet_terminals $sizes $order
        } -result $result
    }
}

# ---------------------------------------------------------------------------
# Diffusion of stages with unequal lengths
# ---------------------------------------------------------------------------

# Diffusion area on each named net of a drawn stage, summed over the
# drain and source of every device, as {net area}
proc net_areas {name} {
    extract all
    ext2spice lvs
    ext2spice -o $name.spice
    set handle [open $name.spice]
    set text [read $handle]
    close $handle
    set areas [dict create]
    set devices 0
    foreach {- drain source drain_area source_area} [regexp -all -inline -line \
            {^X\S+ (\S+) \S+ (\S+) \S+ sky130_fd_pr__\S+ ad=(\S+) pd=\S+ as=(\S+) } $text] {
        foreach net [list $drain $source] area [list $drain_area $source_area] {
            if {![dict exists $areas $net]} {
                dict set areas $net 0.0
            }
            dict set areas $net [expr {[dict get $areas $net] + $area}]
        }
        incr devices
    }
    if {$devices == 0} {
        error "net_areas: no device in $name.spice"
    }
    return $areas
}

# Y and the unnamed node between the NAND's nfets, if any
proc stage_areas {procedure sizes} {
    set name [fresh]
    apuring::$procedure {*}$sizes
    save $name.mag
    set internal 0.0
    dict for {net area} [net_areas $name] {
        if {[string match a_* $net]} {
            set internal [expr {$internal + $area}]
        }
    }
    return [list [dict get [net_areas $name] Y] $internal]
}

# An end drain is the contact column and its spacings, 0.285 um long
test area-hand "the inverter's drains are 0.285 um times W" -body {
    format %.4f [lindex [stage_areas inv_stage {-wn 0.84 -wp 1.0 -ln 4.0 -lp 4.0}] 0]
} -result [format %.4f [expr {0.285 * (0.84 + 1.0)}]]

# Unequal lengths in both orders against equal ones at the longer length.
# With contacts at the longer length, Y would grow by 3.5 um times W.
foreach procedure {inv_stage nand_stage} {
    set equal [stage_areas $procedure {-wn 0.84 -wp 0.84 -ln 4.0 -lp 4.0}]
    foreach {label sizes} {
        short-n {-wn 0.84 -wp 0.84 -ln 0.5 -lp 4.0}
        short-p {-wn 0.84 -wp 0.84 -ln 4.0 -lp 0.5}
    } {
        test area-$procedure-$label "$procedure $sizes keeps the diffusion of equal lengths" -body {
            set far {}
            foreach net {Y internal} area $equal other [stage_areas $procedure $sizes] {
                if {abs($other - $area) > 0.05 * max($area, 0.01)} {
                    lappend far $net $area $other
                }
            }
            set far
        } -result {}
    }
}

# ---------------------------------------------------------------------------
# Pairs and mirrors extracted
# ---------------------------------------------------------------------------

# Terminals of each extracted transistor as {gate {drain source}}, the
# diffusion nets sorted since Magic picks either side as the drain
proc terminals {name} {
    extract all
    ext2spice lvs
    ext2spice -o $name.spice
    set handle [open $name.spice]
    set text [read $handle]
    close $handle
    set result {}
    foreach {- drain gate source} [regexp -all -inline -line \
            {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__} $text] {
        lappend result [list $gate [lsort [list $drain $source]]]
    }
    if {$result eq {}} {
        error "terminals: no device in $name.spice"
    }
    return [lsort $result]
}

proc tally {items} {
    set counts [dict create]
    foreach item $items {
        dict incr counts $item
    }
    return [lsort -stride 2 -index 0 $counts]
}

test extract-pair "an abab pair of three units a side extracts as drawn" -body {
    set name [fresh]
    apuring::matched_pair -device nfet_01v8 -w 1.5 -l 0.5 -units 3 -pattern abab
    save $name.mag
    tally [terminals $name]
} -result {{GA {DA S}} 6 {GB {DB S}} 6 {S {S S}} 2}

test extract-mirror "a 1:3 mirror joins its input drains to the gates" -body {
    set name [fresh]
    apuring::mirror -device pfet_01v8_lvt -w 1.5 -l 0.5 -ratio 3 -units 2
    save $name.mag
    tally [terminals $name]
} -result {{IN {IN S}} 4 {IN {OUT S}} 12 {S {S S}} 2}
# Deep n-well ring
# ---------------------------------------------------------------------------

set tub {-box {0 0 20 10} -tub VREG -well VSS}

foreach width {0.25 0.41 1.2} {
    test dnw_ring-outline-$width "a tub with $width um taps returns its outline" -body {
        set name [fresh]
        set outer [apuring::dnw_ring {*}$tub -width $width]
        save $name.mag
        set layers [lsort -unique [lmap port [ports $name] {lindex $port 1}]]
        list [expr {$outer eq [bbox_um]}] [port_names $name] $layers
    } -result {1 {VREG VSS} metal1}
}

foreach {label arguments} {
    small   {-box {0 0 0.995 10} -tub VREG -well VSS}
    same    {-box {0 0 20 10} -tub VSS -well VSS}
    width   {-box {0 0 20 10} -tub VREG -well VSS -width 0.415}
    name    {-box {0 0 20 10} -tub VREG -well {V SS}}
    missing {-box {0 0 20 10} -tub VREG}
} {
    test dnw_ring-empty-$label "dnw_ring $arguments fails and draws nothing" -body {
        fresh
        set failed [catch {apuring::dnw_ring {*}$arguments}]
        list $failed [is_empty]
    } -result {1 1}
}

# Substrate terminals of the devices in an extracted cell
proc body_nets {name} {
    set handle [open $name.ext]
    set text [read $handle]
    close $handle
    set result {}
    foreach {- model body} [regexp -all -inline -line \
            {^device msubckt (\S+) [^"]* "([^"]+)"} $text] {
        lappend result $model $body
    }
    return $result
}

# An nfet in the tub, and the tub in a p-tap ring on the substrate
proc tub_with_nfet {} {
    set name [fresh]
    apuring::mos -type n -w 1.0 -l 0.5
    set outer [apuring::dnw_ring -box {-1 -1 3 3} -tub VREG -well VSS]
    apuring::tap_ring -type p -box [apuring::grow_box $outer 4.1] -port SUB
    return $name
}

# Magic's sky130A extraction shields the substrate under dnwell, so the
# p-well inside the tub becomes a node of its own
test dnw_ring-extract "tub, isolated p-well and substrate extract apart" -body {
    set name [tub_with_nfet]
    save $name.mag
    set nodes [extracted_nodes $name]
    list [lsort [lsearch -all -inline -not -glob [lindex $nodes 0] a_*]] \
        [lindex $nodes 1] [lsort [lindex $nodes 2]] [body_nets $name]
} -result {{D G S VREG VSS} SUB {D G S SUB VREG VSS} {sky130_fd_pr__nfet_01v8_lvt VSS}}

test dnw_ring-extract-no-tub "without the deep n-well, VSS is the substrate" -body {
    set name [tub_with_nfet]
    box values -20um -20um 30um 30um
    erase dnwell
    save $name.mag
    set nodes [extracted_nodes $name]
    list [lsort [lsearch -all -inline -not -glob [lindex $nodes 0] a_*]] \
        [lindex $nodes 1] [body_nets $name]
} -result {{D G S VREG} SUB {sky130_fd_pr__nfet_01v8_lvt SUB}}

# ---------------------------------------------------------------------------
# Ring row in its tub
# ---------------------------------------------------------------------------

test isolated_ring-outline "the fixture returns its guard ring's outer box" -body {
    fresh
    set outer [isolated_ring -stages 3 -nand $nand_sizes -inverter $inverter_sizes -width 0.41]
    expr {$outer eq [bbox_um]}
} -result 1

# A refused width leaves the finished ring row behind as a cell of its
# own, and refused stage sizes leave no cell
foreach {label arguments} {
    width {-stages 3 -width 0.415}
    sizes {-stages 11 -width 0.41 -inverter {-wn 1.0 -wp 2.0 -ln 0.5 -lp 0.3}}
} {
    test isolated_ring-empty-$label "isolated_ring $arguments fails and draws nothing" -body {
        set name [fresh]
        set options [dict merge [list -nand $nand_sizes -inverter $inverter_sizes] $arguments]
        set failed [catch {isolated_ring {*}$options}]
        set ring [apuring::ring_name {*}[dict remove $options -width]]
        list $failed [expr {[cellname list window] eq $name}] [is_empty] \
            [expr {[cellname list exists $ring] ne "0"}]
    } -result [list 1 1 1 [expr {$label eq "width"}]]
}

# ---------------------------------------------------------------------------
# MOS capacitor array
# ---------------------------------------------------------------------------

set moscap {-rows 4 -columns 4 -w 6 -l 2.5}

test moscap-drawn "the sign-off array's outline, ports and nominal" -body {
    set name [fresh]
    set nominal [apuring::moscap_array {*}$moscap]
    save $name.mag
    list [bbox_um] [lmap port [ports $name] {lrange $port 0 1}] \
        [expr {$nominal == [apuring::moscap_nominal {*}$moscap]}]
} -result {{-0.680 -0.680 12.090 25.885} {{TOP metal2} {BOT metal1}} 1}

foreach {label arguments} {
    rows     {-rows 0 -columns 4 -w 6 -l 2.5}
    length   {-rows 4 -columns 4 -w 6 -l 0.1}
    run      {-rows 9 -columns 4 -w 6.4 -l 2.5}
    missing  {-rows 4 -columns 4 -w 6}
} {
    test moscap-empty-$label "moscap_array $arguments fails and draws nothing" -body {
        fresh
        set failed [catch {apuring::moscap_array {*}$arguments}]
        list $failed [is_empty]
    } -result {1 1}
}

# Every gate over every row is one device, gate on TOP and the rest on BOT
test moscap-extract "a 2 by 3 array extracts as six nfet_01v8 on TOP and BOT" -body {
    set name [fresh]
    apuring::moscap_array -rows 2 -columns 3 -w 1.0 -l 0.5
    save $name.mag
    extract all
    ext2spice lvs
    ext2spice -o $name.spice
    set handle [open $name.spice]
    set text [read $handle]
    close $handle
    regexp -all -line {^X\S+ BOT TOP BOT BOT sky130_fd_pr__nfet_01v8 .*w=1 l=0.5$} $text
} -result 6

cleanupTests
