v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* dnw_ring_0p25_ring_k3_nand_stage_n0p84x1p8_p0p84x1p8_inv_stage_n0p42x1p8_p1x1p8.sch  Sign-off schematic, written by wrappers.tcl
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
C {iopin.sym} -200 160 0 0 {name=p5 lab=SUB}
C {apuring/ring.tcl(3,vss)} 0 0 0 0 {name=x1 nand_wn=0.84 nand_wp=0.84 nand_lnfet=1.8 nand_lpfet=1.8 inv_wn=0.42 inv_wp=1.0 inv_lnfet=1.8 inv_lpfet=1.8}
C {lab_pin.sym} -80 0 0 0 {name=l1 lab=START}
C {lab_pin.sym} 80 0 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 80 20 0 1 {name=l3 lab=VREG}
C {lab_pin.sym} 80 40 0 1 {name=l4 lab=VSS}
