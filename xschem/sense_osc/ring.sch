v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* ring.sch  Sensing oscillator ring
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The stage count, NAND order and sizes come from sizing/sizes.tcl.} -200 -120 0 0 0.2 0.2 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=START}
C {opin.sym} -200 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VREG}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {tcleval(apuring/ring.tcl($sizes(ring_stages),$sizes(ring_nand_order)))} 100 0 0 0 {name=x1
nand_wn=tcleval($sizes(ring_nand_wn)) nand_wp=tcleval($sizes(ring_nand_wp))
nand_lnfet=tcleval($sizes(ring_length)) nand_lpfet=tcleval($sizes(ring_length))
inv_wn=tcleval($sizes(ring_wn)) inv_wp=tcleval($sizes(ring_wp))
inv_lnfet=tcleval($sizes(ring_length)) inv_lpfet=tcleval($sizes(ring_length))}
C {lab_pin.sym} 20 0 0 0 {name=l1 lab=START}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 180 20 0 1 {name=l3 lab=VREG}
C {lab_pin.sym} 180 40 0 1 {name=l4 lab=VSS}
