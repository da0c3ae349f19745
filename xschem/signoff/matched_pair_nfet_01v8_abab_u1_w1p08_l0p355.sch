v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* matched_pair_nfet_01v8_abab_u1_w1p08_l0p355.sch  Sign-off schematic, written by wrappers.tcl
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=DA}
C {iopin.sym} -200 40 0 0 {name=p2 lab=DB}
C {ipin.sym} -200 80 0 0 {name=p3 lab=GA}
C {ipin.sym} -200 120 0 0 {name=p4 lab=GB}
C {iopin.sym} -200 160 0 0 {name=p5 lab=S}
C {iopin.sym} -200 200 0 0 {name=p6 lab=B}
C {apuring/matched_pair.tcl(nfet_01v8,1,abab)} 0 0 0 0 {name=x1 w=1.08 l=0.355}
C {lab_pin.sym} 80 0 0 1 {name=l1 lab=DA}
C {lab_pin.sym} 80 20 0 1 {name=l2 lab=DB}
C {lab_pin.sym} -80 0 0 0 {name=l3 lab=GA}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=GB}
C {lab_pin.sym} 80 40 0 1 {name=l5 lab=S}
C {lab_pin.sym} 80 60 0 1 {name=l6 lab=B}
