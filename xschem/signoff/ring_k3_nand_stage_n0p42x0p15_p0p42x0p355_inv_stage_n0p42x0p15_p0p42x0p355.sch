v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* ring_k3_nand_stage_n0p42x0p15_p0p42x0p355_inv_stage_n0p42x0p15_p0p42x0p355.sch  Sign-off schematic, written by wrappers.tcl
* ===========================================================================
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
C {apuring/nand_stage.sym} 0 0 0 0 {name=x1 wn=0.42 wp=0.42 lnfet=0.15 lpfet=0.355}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=START}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 0 -40 0 1 {name=l4 lab=VREG}
C {lab_pin.sym} 0 40 0 1 {name=l5 lab=VSS}
C {apuring/inv_stage.sym} 200 0 0 0 {name=x2 wn=0.42 wp=0.42 lnfet=0.15 lpfet=0.355}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 260 0 0 1 {name=l7 lab=n2}
C {lab_pin.sym} 200 -40 0 1 {name=l8 lab=VREG}
C {lab_pin.sym} 200 40 0 1 {name=l9 lab=VSS}
C {apuring/inv_stage.sym} 400 0 0 0 {name=x3 wn=0.42 wp=0.42 lnfet=0.15 lpfet=0.355}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 460 0 0 1 {name=l11 lab=Y}
C {lab_pin.sym} 400 -40 0 1 {name=l12 lab=VREG}
C {lab_pin.sym} 400 40 0 1 {name=l13 lab=VSS}
