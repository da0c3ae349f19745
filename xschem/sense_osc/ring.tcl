# ===========================================================================
# ring.tcl  Types out the sensing oscillator's ring schematic
# ===========================================================================

# Usage: tclsh xschem/sense_osc/ring.tcl, after make size. The stage
# count and NAND order come from sizing/sizes.tcl when this runs, and the
# stage sizes stay tcleval() references into the same file, which xschem
# reads when it netlists.

set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] sizing sizes.tcl]

foreach key {ring_stages ring_nand_order} {
    if {![info exists sizes($key)]} {
        error "sizing/sizes.tcl has no $key: run make size"
    }
}
set stages $sizes(ring_stages)
if {![string is integer -strict $stages] || $stages < 3 || $stages % 2 == 0} {
    error "ring_stages must be odd and 3 or more, not $stages"
}
switch -- $sizes(ring_nand_order) {
    y       {set nand apuring/nand_stage_y.sym}
    vss     {set nand apuring/nand_stage.sym}
    default {error "ring_nand_order must be y or vss, not $sizes(ring_nand_order)"}
}

# Stage settings
set inverter [list wn=tcleval(\$sizes(ring_wn)) wp=tcleval(\$sizes(ring_wp)) \
    lnfet=tcleval(\$sizes(ring_length)) lpfet=tcleval(\$sizes(ring_length))]
set gate [list wn=tcleval(\$sizes(ring_nand_wn)) wp=tcleval(\$sizes(ring_nand_wp)) \
    lnfet=tcleval(\$sizes(ring_length)) lpfet=tcleval(\$sizes(ring_length))]

set text "v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* ring.sch  Sensing oscillator ring (generated)
* ===========================================================================
* Written by xschem/sense_osc/ring.tcl for $stages stages; rerun it after
* make size rather than edit.
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=START}
C {opin.sym} -200 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VREG}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
"

# Ports and stages
set label 0
proc label {x y flip net} {
    global label
    return "C {lab_pin.sym} $x $y 0 $flip {name=l[incr label] lab=$net}\n"
}
append text "C {$nand} 0 0 0 0 {name=x1 [join $gate]}\n"
append text [label -60 -20 0 Y] [label -60 20 0 START] [label 60 0 1 n1]
append text [label 0 -40 1 VREG] [label 0 40 1 VSS]
for {set index 2} {$index <= $stages} {incr index} {
    set x [expr {200 * ($index - 1)}]
    set input n[expr {$index - 1}]
    set output [expr {$index == $stages ? "Y" : "n$index"}]
    append text "C {apuring/inv_stage.sym} $x 0 0 0 {name=x$index [join $inverter]}\n"
    append text [label [expr {$x - 60}] 0 0 $input] [label [expr {$x + 60}] 0 1 $output]
    append text [label $x -40 1 VREG] [label $x 40 1 VSS]
}

set handle [open [file join $here ring.sch] w]
puts -nonewline $handle $text
close $handle
