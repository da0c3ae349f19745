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
C {apuring/ring.tcl(3,vss)} 0 0 0 0 {name=x1 nand_wn=0.42 nand_wp=0.42 nand_lnfet=0.15 nand_lpfet=0.355 inv_wn=0.42 inv_wp=0.42 inv_lnfet=0.15 inv_lpfet=0.355}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=START}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 80 20 0 1 {name=l3 lab=VREG}
C {lab_pin.sym} 80 40 0 1 {name=l4 lab=VSS}
