v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* moscap_array_4x4_n6x2p5.sch  Sign-off schematic, written by wrappers.tcl
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -200 40 0 0 {name=p2 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BOT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TOP}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BOT}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=BOT}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=TOP}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=BOT}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=BOT}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=TOP}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=BOT}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=BOT}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=TOP}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=BOT}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M5 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=BOT}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=TOP}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=BOT}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M6 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l21 lab=BOT}
C {lab_pin.sym} 980 0 0 0 {name=l22 lab=TOP}
C {lab_pin.sym} 1020 30 0 1 {name=l23 lab=BOT}
C {lab_pin.sym} 1020 0 0 1 {name=l24 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M7 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l25 lab=BOT}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=TOP}
C {lab_pin.sym} 1220 30 0 1 {name=l27 lab=BOT}
C {lab_pin.sym} 1220 0 0 1 {name=l28 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M8 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=BOT}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=TOP}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=BOT}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M9 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=BOT}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=TOP}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=BOT}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M10 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 lab=BOT}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=TOP}
C {lab_pin.sym} 1820 30 0 1 {name=l39 lab=BOT}
C {lab_pin.sym} 1820 0 0 1 {name=l40 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M11 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=BOT}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=TOP}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=BOT}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M12 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l45 lab=BOT}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=TOP}
C {lab_pin.sym} 2220 30 0 1 {name=l47 lab=BOT}
C {lab_pin.sym} 2220 0 0 1 {name=l48 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M13 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l49 lab=BOT}
C {lab_pin.sym} 2380 0 0 0 {name=l50 lab=TOP}
C {lab_pin.sym} 2420 30 0 1 {name=l51 lab=BOT}
C {lab_pin.sym} 2420 0 0 1 {name=l52 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M14 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l53 lab=BOT}
C {lab_pin.sym} 2580 0 0 0 {name=l54 lab=TOP}
C {lab_pin.sym} 2620 30 0 1 {name=l55 lab=BOT}
C {lab_pin.sym} 2620 0 0 1 {name=l56 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M15 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 1 {name=l57 lab=BOT}
C {lab_pin.sym} 2780 0 0 0 {name=l58 lab=TOP}
C {lab_pin.sym} 2820 30 0 1 {name=l59 lab=BOT}
C {lab_pin.sym} 2820 0 0 1 {name=l60 lab=BOT}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M16 W=6 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l61 lab=BOT}
C {lab_pin.sym} 2980 0 0 0 {name=l62 lab=TOP}
C {lab_pin.sym} 3020 30 0 1 {name=l63 lab=BOT}
C {lab_pin.sym} 3020 0 0 1 {name=l64 lab=BOT}
