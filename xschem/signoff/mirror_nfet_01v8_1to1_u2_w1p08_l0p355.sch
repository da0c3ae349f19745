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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=1.08 L=0.355 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=S}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=1.08 L=0.355 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=S}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=1.08 L=0.355 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=IN}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=S}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=1.08 L=0.355 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=S}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 W=1.08 L=0.355 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=S}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 W=1.08 L=0.355 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=S}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7 W=1.08 L=0.355 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=IN}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=S}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 W=1.08 L=0.355 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=IN}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=S}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M9 W=1.08 L=0.355 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=IN}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=IN}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=S}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M10 W=1.08 L=0.355 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 lab=S}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=S}
C {lab_pin.sym} 1820 30 0 1 {name=l39 lab=S}
C {lab_pin.sym} 1820 0 0 1 {name=l40 lab=B}
