v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* idle_sink.sch  Drive-device sink and bleed, idle load of VREG
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Five ring nfets in series, gates on VREG, scaled by
idle_sink_count to the ring's average current.} -440 420 0 0 0.2 0.2 {}
C {iopin.sym} -880 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -880 -390 0 1 {name=p2 lab=VSS}
C {ipin.sym} -880 -360 0 0 {name=p3 lab=START}
C {ipin.sym} -880 -330 0 0 {name=p4 lab=NBIAS}
C {ipin.sym} -880 -300 0 0 {name=p5 lab=NCASC}
C {iopin.sym} -880 -270 0 1 {name=p6 lab=VREG}
T {START inverted on VDD} -740 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -700 -200 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -720 -200 0 0 {name=l2 lab=START}
C {lab_pin.sym} -680 -170 0 1 {name=l3 lab=start_b}
C {lab_pin.sym} -680 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 -60 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -90 0 1 {name=l5 lab=start_b}
C {lab_pin.sym} -720 -60 0 0 {name=l6 lab=START}
C {lab_pin.sym} -680 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -680 -60 0 1 {name=l8 lab=VSS}
T {DC sink, off while START is high} -440 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -200 0 0 {name=M5 W=tcleval($sizes(ring_wn)) L=tcleval($sizes(ring_length)) nf=1 mult=tcleval($sizes(idle_sink_count))
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -230 0 1 {name=l9 lab=VREG}
C {lab_pin.sym} -420 -200 0 0 {name=l10 lab=VREG}
C {lab_pin.sym} -380 -170 0 1 {name=l11 lab=sink_1}
C {lab_pin.sym} -380 -200 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 -80 0 0 {name=M6 W=tcleval($sizes(ring_wn)) L=tcleval($sizes(ring_length)) nf=1 mult=tcleval($sizes(idle_sink_count))
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 -110 0 1 {name=l13 lab=sink_1}
C {lab_pin.sym} -420 -80 0 0 {name=l14 lab=VREG}
C {lab_pin.sym} -380 -50 0 1 {name=l15 lab=sink_2}
C {lab_pin.sym} -380 -80 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 40 0 0 {name=M7 W=tcleval($sizes(ring_wn)) L=tcleval($sizes(ring_length)) nf=1 mult=tcleval($sizes(idle_sink_count))
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 10 0 1 {name=l17 lab=sink_2}
C {lab_pin.sym} -420 40 0 0 {name=l18 lab=VREG}
C {lab_pin.sym} -380 70 0 1 {name=l19 lab=sink_3}
C {lab_pin.sym} -380 40 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 160 0 0 {name=M8 W=tcleval($sizes(ring_wn)) L=tcleval($sizes(ring_length)) nf=1 mult=tcleval($sizes(idle_sink_count))
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 130 0 1 {name=l21 lab=sink_3}
C {lab_pin.sym} -420 160 0 0 {name=l22 lab=VREG}
C {lab_pin.sym} -380 190 0 1 {name=l23 lab=sink_4}
C {lab_pin.sym} -380 160 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -400 280 0 0 {name=M9 W=tcleval($sizes(ring_wn)) L=tcleval($sizes(ring_length)) nf=1 mult=tcleval($sizes(idle_sink_count))
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -380 250 0 1 {name=l25 lab=sink_4}
C {lab_pin.sym} -420 280 0 0 {name=l26 lab=VREG}
C {lab_pin.sym} -380 310 0 1 {name=l27 lab=sink_foot}
C {lab_pin.sym} -380 280 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l29 lab=sink_foot}
C {lab_pin.sym} -420 400 0 0 {name=l30 lab=start_b}
C {lab_pin.sym} -380 430 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -380 400 0 1 {name=l32 lab=VSS}
T {bleed, copies of the reference's unit nfet} 60 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M3 W=1 L=0.5 nf=1 mult=tcleval($sizes(idle_bleed_count))
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l33 lab=VREG}
C {lab_pin.sym} 80 -200 0 0 {name=l34 lab=NCASC}
C {lab_pin.sym} 120 -170 0 1 {name=l35 lab=bleed_mid}
C {lab_pin.sym} 120 -200 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=M4 W=2 L=1 nf=4 mult=tcleval($sizes(idle_bleed_count))
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l37 lab=bleed_mid}
C {lab_pin.sym} 80 -60 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} 120 -30 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 120 -60 0 1 {name=l40 lab=VSS}
