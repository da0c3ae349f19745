v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* mirror_nfet_01v8_1to1_u2_w1p08_l0p355.sch  Sign-off schematic, written by wrappers.tcl
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 40 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 80 0 0 {name=p3 lab=S}
C {iopin.sym} -200 120 0 0 {name=p4 lab=B}
C {apuring/mirror.tcl(nfet_01v8,1,2)} 0 0 0 0 {name=x1 w=1.08 l=0.355}
C {lab_pin.sym} 80 0 0 1 {name=l1 lab=IN}
C {lab_pin.sym} 80 20 0 1 {name=l2 lab=OUT}
C {lab_pin.sym} 80 40 0 1 {name=l3 lab=S}
C {lab_pin.sym} 80 60 0 1 {name=l4 lab=B}
