v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tap_ring_n1_pfet_2x1.sch  Sign-off schematic, written by wrappers.tcl
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=D}
C {ipin.sym} -200 40 0 0 {name=p2 lab=G}
C {iopin.sym} -200 80 0 0 {name=p3 lab=S}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VREG}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=2.0 L=1.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VREG}
