v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* mirror_nfet_01v8_lvt_1to3_u2_w1p08_l0p25.sch  Sign-off schematic, written by wrappers.tcl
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=S}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=S}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=S}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=OUT}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=S}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=IN}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=S}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M4 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=IN}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=IN}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=S}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M5 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=IN}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=IN}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=S}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M6 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=IN}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=S}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M7 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=OUT}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=IN}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=S}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=M8 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=OUT}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=IN}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=S}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 0 0 0 {name=M9 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=OUT}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=IN}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=S}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=M10 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 lab=OUT}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=IN}
C {lab_pin.sym} 1820 30 0 1 {name=l39 lab=S}
C {lab_pin.sym} 1820 0 0 1 {name=l40 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M11 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=OUT}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=IN}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=S}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 0 0 0 {name=M12 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=IN}
C {lab_pin.sym} 2220 30 0 1 {name=l47 lab=S}
C {lab_pin.sym} 2220 0 0 1 {name=l48 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=M13 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 lab=OUT}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=IN}
C {lab_pin.sym} 2420 30 0 1 {name=l51 lab=S}
C {lab_pin.sym} 2420 0 0 1 {name=l52 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=M14 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l53 lab=IN}
C {lab_pin.sym} 2580 0 0 0 {name=l54 lab=IN}
C {lab_pin.sym} 2620 30 0 1 {name=l55 lab=S}
C {lab_pin.sym} 2620 0 0 1 {name=l56 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 0 0 0 {name=M15 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l57 lab=IN}
C {lab_pin.sym} 2780 0 0 0 {name=l58 lab=IN}
C {lab_pin.sym} 2820 30 0 1 {name=l59 lab=S}
C {lab_pin.sym} 2820 0 0 1 {name=l60 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M16 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} 2980 0 0 0 {name=l62 lab=IN}
C {lab_pin.sym} 3020 30 0 1 {name=l63 lab=S}
C {lab_pin.sym} 3020 0 0 1 {name=l64 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=M17 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 -30 0 1 {name=l65 lab=OUT}
C {lab_pin.sym} 3180 0 0 0 {name=l66 lab=IN}
C {lab_pin.sym} 3220 30 0 1 {name=l67 lab=S}
C {lab_pin.sym} 3220 0 0 1 {name=l68 lab=B}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 0 0 0 {name=M18 W=1.08 L=0.25 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=l69 lab=S}
C {lab_pin.sym} 3380 0 0 0 {name=l70 lab=S}
C {lab_pin.sym} 3420 30 0 1 {name=l71 lab=S}
C {lab_pin.sym} 3420 0 0 1 {name=l72 lab=B}
