# ===========================================================================
# draw.test  Drawn cells of the apuring procedures, run in Magic
# ===========================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require apuring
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

proc drc_errors {} {
    drc style drc(full)
    box values -100000 -100000 100000 100000
    drc check
    drc catchup
    set found {}
    foreach {why boxes} [drc listall why] {
        lappend found "$why ([llength $boxes])"
    }
    set count [drc list count total]
    if {$found eq "" && $count != 0} {
        lappend found "$count errors with no reason listed"
    }
    return $found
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

test helper-drc "drc_errors reports a poly sliver" -body {
    fresh
    apuring::rect poly 0 0 0.1 1
    expr {[llength [drc_errors]] > 0}
} -result 1

# ---------------------------------------------------------------------------
# Sign-off instances
# ---------------------------------------------------------------------------

set expected {
    inv_stage_n0p42x1p8_p1x1p8   {{A Y VREG VSS}        {0.000 0.000 2.730 5.900}}
    nand_stage_n0p84x1p8_p0p84x1p8  {{A START Y VREG VSS}  {0.000 0.000 4.810 5.900}}
    tap_ring_p_20x10                {{VSS}                 {0.000 0.000 20.820 10.820}}
    tap_ring_n_20x10                {{VREG}                {0.000 0.000 21.680 11.680}}
}

foreach {cell procedure arguments} $apuring_instances {
    set name [fresh]
    apuring::$procedure {*}$arguments
    save $name.mag
    set want [dict get $expected $cell]

    test instance-$cell-ports "$cell ports" -body {
        port_names $name
    } -result [lindex $want 0]

    test instance-$cell-bbox "$cell bounding box" -body {
        bbox_um
    } -result [lindex $want 1]

    test instance-$cell-drc "$cell is clean in Magic's full rules" -body {
        drc_errors
    } -result {}

    test instance-$cell-metal "$cell ports are on metal1" -body {
        set layers {}
        foreach port [ports $name] {
            lappend layers [lindex $port 1]
        }
        lsort -unique $layers
    } -result metal1
}

# ---------------------------------------------------------------------------
# Tap rings extracted
# ---------------------------------------------------------------------------

# signoff's lvs takes no schematic without a device, so this stands in for
# the tap rings: Magic must extract each ring as one net on its port.  A
# p-tap ring is the substrate node itself; an n-tap ring leaves the
# substrate unnamed (VSUBS).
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

foreach {cell procedure arguments} $apuring_instances {
    if {$procedure ne "tap_ring"} {
        continue
    }
    test extract-$cell "$cell extracts as one net on its port" -body {
        set name [fresh]
        apuring::tap_ring {*}$arguments
        save $name.mag
        extracted_nodes $name
    } -result [expr {[dict get $arguments -type] eq "p" ?
        {{} VSS VSS} : {VREG VSUBS VREG}}]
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
# Limits drawn
# ---------------------------------------------------------------------------

foreach {label procedure arguments} {
    lp-0.35    inv_stage  {-wn 0.42 -wp 0.42 -ln 0.35 -lp 0.35}
    ln-0.15    inv_stage  {-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.35}
    widest     inv_stage  {-wn 1.5 -wp 2.0 -ln 0.5 -lp 0.5}
    ln-longer  inv_stage  {-wn 0.42 -wp 0.84 -ln 1.0 -lp 0.5}
    lp-longer  inv_stage  {-wn 0.42 -wp 0.84 -ln 0.5 -lp 1.0}
    lp-0.35    nand_stage {-wn 0.42 -wp 0.42 -ln 0.35 -lp 0.35}
    ln-0.15    nand_stage {-wn 0.42 -wp 0.42 -ln 0.15 -lp 0.35}
    widest     nand_stage {-wn 1.5 -wp 2.0 -ln 0.5 -lp 0.5}
    ln-longer  nand_stage {-wn 0.84 -wp 0.84 -ln 1.0 -lp 0.5}
    lp-longer  nand_stage {-wn 0.84 -wp 0.84 -ln 0.5 -lp 1.0}
    narrow-p   tap_ring   {-type p -box {0 0 1 1} -port VSS -width 0.25}
    narrow-n   tap_ring   {-type n -box {0 0 1.27 1.27} -port VREG -width 0.25}
    wide-n     tap_ring   {-type n -box {0 0 3 2} -port VREG -width 1.0}
} {
    set name [fresh]
    set widths($procedure-$label) [apuring::$procedure {*}$arguments]
    test limit-$procedure-$label "$procedure $arguments draws clean" -body {
        drc_errors
    } -result {}
}

# The drain column follows the longer gate, whichever device has it
foreach procedure {inv_stage nand_stage} {
    test order-$procedure "unequal lengths give the same width in both orders" -body {
        expr {$widths($procedure-ln-longer) == $widths($procedure-lp-longer)}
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
    missing   nand_stage {-wn 0.42 -wp 0.84 -ln 1.8}
    type      tap_ring   {-type x -box {0 0 20 10} -port VSS}
} {
    test empty-$label "$procedure $arguments fails and draws nothing" -body {
        fresh
        set failed [catch {apuring::$procedure {*}$arguments}]
        list $failed [is_empty]
    } -result {1 1}
}

# ---------------------------------------------------------------------------
# A row of abutted stages
# ---------------------------------------------------------------------------

test row-abut "NAND and two inverters of other sizes abut clean, Y on A" -body {
    set parts {}
    foreach {procedure arguments} {
        nand_stage {-wn 0.84 -wp 0.84 -ln 1.8 -lp 1.8}
        inv_stage  {-wn 0.42 -wp 0.84 -ln 1.8 -lp 1.8}
        inv_stage  {-wn 1.0 -wp 2.0 -ln 0.5 -lp 0.5}
    } {
        set name [fresh]
        lappend parts $name [apuring::$procedure {*}$arguments]
        save $name.mag
    }
    set row [fresh]
    set x 0.0
    set touching {}
    set previous {}
    foreach {name width} $parts {
        box values ${x}um 0um ${x}um 0um
        getcell $name
        set pins [ports $name]
        if {$previous ne ""} {
            # Y of the cell before and A of this one, in row coordinates
            set y [lsearch -inline -index 0 $previous Y]
            set a [lsearch -inline -index 0 $pins A]
            lappend touching [expr {
                abs([lindex $y 4] - $x) < 1e-6 && [lindex $a 2] == 0.0 &&
                [lindex $y 3] == [lindex $a 3] && [lindex $y 5] == [lindex $a 5]}]
        }
        set previous [lmap pin $pins {
            lreplace $pin 4 4 [expr {[lindex $pin 4] + $x}]
        }]
        set x [expr {$x + $width}]
    }
    load $row
    list $touching [drc_errors]
} -result {{1 1} {}}

cleanupTests
