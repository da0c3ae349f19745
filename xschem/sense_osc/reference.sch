v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* reference.sch  PTAT bias and CTAT-plus-PTAT rail reference
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {enable} -740 -290 0 0 0.3 0.3 {}
T {K = 8 PTAT core, self-biased cascodes} -40 -290 0 0 0.3 0.3 {}
T {start-up} 560 -290 0 0 0.3 0.3 {}
T {feed} 860 -290 0 0 0.3 0.3 {}
T {VGS multiplier} 1060 -40 0 0 0.3 0.3 {}
T {PTAT sink} 1360 20 0 0 0.3 0.3 {}
T {Both start-up pfets keep their bodies on VDD. A body on the source
forward-biases the drain into NCASC at low VDD and cold.
M16 is lvt so that it pulls the cascode gate low enough at ss, -40 C,
and its source is pcasc rather than pgate so that it stays off
at VDD 1.98 V and 125 C.} 540 180 0 0 0.2 0.2 {}
T {R4 and R5 are the two knobs: sizing/reference.tcl chooses them.
R3 to R5 are res_high_po, whose temperature coefficient ngspice
applies, because the core current and the PTAT drop follow them.
R1 and R2 only set cascode gates and stay res_xhigh_po.} 1040 290 0 0 0.2 0.2 {}
T {M15 is wide so that the kick still pulls pgate down at sf, -40 C,
where its VSG is near the threshold; VREF above pgate turns it off.
C4 across R4 makes the VGS multiplier's divider a compensated one:
R4 C4 equals R5 times M20's gate capacitance, so that the tap follows
VREF at once during start-up and VREF does not overshoot toward VDD
while M20's gate charges through R4 and R5.
M23 discharges VREF while EN is low, so that a new EN finds the
kick's gate at VSS, as at the first start.} 540 360 0 0 0.2 0.2 {}
C {iopin.sym} -880 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -880 -390 0 1 {name=p2 lab=VSS}
C {ipin.sym} -880 -360 0 0 {name=p3 lab=EN}
C {opin.sym} -880 -330 0 0 {name=p4 lab=VREF}
C {opin.sym} -880 -300 0 0 {name=p5 lab=NBIAS}
C {opin.sym} -880 -270 0 0 {name=p6 lab=NCASC}
C {sky130_fd_pr/pfet_01v8.sym} -700 -200 0 0 {name=M1 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -720 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} -680 -170 0 1 {name=l3 lab=en_b}
C {lab_pin.sym} -680 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -700 -60 0 0 {name=M2 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -90 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} -720 -60 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -680 -30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -680 -60 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=M3 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -520 -200 0 0 {name=l10 lab=EN}
C {lab_pin.sym} -480 -170 0 1 {name=l11 lab=pgate}
C {lab_pin.sym} -480 -200 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -500 -60 0 0 {name=M4 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 -90 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -520 -60 0 0 {name=l14 lab=EN}
C {lab_pin.sym} -480 -30 0 1 {name=l15 lab=pcasc}
C {lab_pin.sym} -480 -60 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -500 100 0 0 {name=M5 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 70 0 1 {name=l17 lab=NCASC}
C {lab_pin.sym} -520 100 0 0 {name=l18 lab=en_b}
C {lab_pin.sym} -480 130 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -480 100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -500 240 0 0 {name=M6 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -480 210 0 1 {name=l21 lab=NBIAS}
C {lab_pin.sym} -520 240 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} -480 270 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} -480 240 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M7 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 20 -170 0 1 {name=l27 lab=mirror_left}
C {lab_pin.sym} 20 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=M8 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l29 lab=mirror_left}
C {lab_pin.sym} -20 -80 0 0 {name=l30 lab=pcasc}
C {lab_pin.sym} 20 -50 0 1 {name=l31 lab=NCASC}
C {lab_pin.sym} 20 -80 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 120 20 0 0 {name=R1 L=160 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 120 -10 0 1 {name=l33 lab=NCASC}
C {lab_pin.sym} 120 50 0 1 {name=l34 lab=NBIAS}
C {lab_pin.sym} 100 20 0 0 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l36 lab=NBIAS}
C {lab_pin.sym} -20 120 0 0 {name=l37 lab=NCASC}
C {lab_pin.sym} 20 150 0 1 {name=l38 lab=core_left}
C {lab_pin.sym} 20 120 0 1 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M10 W=2 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l40 lab=core_left}
C {lab_pin.sym} -20 240 0 0 {name=l41 lab=NBIAS}
C {lab_pin.sym} 20 270 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 20 240 0 1 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M11 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l45 lab=pgate}
C {lab_pin.sym} 320 -170 0 1 {name=l46 lab=mirror_right}
C {lab_pin.sym} 320 -200 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -80 0 0 {name=M12 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -110 0 1 {name=l48 lab=mirror_right}
C {lab_pin.sym} 280 -80 0 0 {name=l49 lab=pcasc}
C {lab_pin.sym} 320 -50 0 1 {name=l50 lab=pgate}
C {lab_pin.sym} 320 -80 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 420 20 0 0 {name=R2 L=216 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -10 0 1 {name=l52 lab=pgate}
C {lab_pin.sym} 420 50 0 1 {name=l53 lab=pcasc}
C {lab_pin.sym} 400 20 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 120 0 0 {name=M13 W=8 L=0.5 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 90 0 1 {name=l55 lab=pcasc}
C {lab_pin.sym} 280 120 0 0 {name=l56 lab=NCASC}
C {lab_pin.sym} 320 150 0 1 {name=l57 lab=core_right}
C {lab_pin.sym} 320 120 0 1 {name=l58 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M14 W=2 L=1 nf=4 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l59 lab=core_right}
C {lab_pin.sym} 280 240 0 0 {name=l60 lab=NBIAS}
C {lab_pin.sym} 320 270 0 1 {name=l61 lab=degen}
C {lab_pin.sym} 320 240 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 360 0 0 {name=R3 L=473 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 320 330 0 1 {name=l63 lab=degen}
C {lab_pin.sym} 320 390 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 300 360 0 0 {name=l65 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M15 W=8 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l66 lab=pgate}
C {lab_pin.sym} 580 -200 0 0 {name=l67 lab=VREF}
C {lab_pin.sym} 620 -170 0 1 {name=l68 lab=kick}
C {lab_pin.sym} 620 -200 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -60 0 0 {name=M16 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l70 lab=pcasc}
C {lab_pin.sym} 580 -60 0 0 {name=l71 lab=VREF}
C {lab_pin.sym} 620 -30 0 1 {name=l72 lab=kick}
C {lab_pin.sym} 620 -60 0 1 {name=l73 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M17 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l74 lab=kick}
C {lab_pin.sym} 580 100 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 620 130 0 1 {name=l76 lab=NCASC}
C {lab_pin.sym} 620 100 0 1 {name=l77 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M18 W=4 L=1 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l79 lab=pgate}
C {lab_pin.sym} 920 -170 0 1 {name=l80 lab=feed_mid}
C {lab_pin.sym} 920 -200 0 1 {name=l81 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=M19 W=2 L=0.5 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l82 lab=feed_mid}
C {lab_pin.sym} 880 -80 0 0 {name=l83 lab=pcasc}
C {lab_pin.sym} 920 -50 0 1 {name=l84 lab=VREF}
C {lab_pin.sym} 920 -80 0 1 {name=l85 lab=VDD}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 60 0 0 {name=R4 L="tcleval($sizes(reference_r2_length))" model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 30 0 1 {name=l86 lab=VREF}
C {lab_pin.sym} 1100 90 0 1 {name=l87 lab=tap}
C {lab_pin.sym} 1080 60 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 200 0 0 {name=R5 L="tcleval($sizes(reference_r1_length))" model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 170 0 1 {name=l89 lab=tap}
C {lab_pin.sym} 1100 230 0 1 {name=l90 lab=VSS}
C {lab_pin.sym} 1080 200 0 0 {name=l91 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 60 0 0 {name=M20 W=16 L=1 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l92 lab=VREF}
C {lab_pin.sym} 1180 60 0 0 {name=l93 lab=tap}
C {lab_pin.sym} 1220 90 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 1220 60 0 1 {name=l95 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 120 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 90 0 1 {name=l96 lab=tap}
C {lab_pin.sym} 1380 120 0 0 {name=l97 lab=NCASC}
C {lab_pin.sym} 1420 150 0 1 {name=l98 lab=sink_mid}
C {lab_pin.sym} 1420 120 0 1 {name=l99 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 240 0 0 {name=M22 W=0.5 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 210 0 1 {name=l100 lab=sink_mid}
C {lab_pin.sym} 1380 240 0 0 {name=l101 lab=NBIAS}
C {lab_pin.sym} 1420 270 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1420 240 0 1 {name=l103 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 980 60 0 0 {name=C4 model=cap_mim_m3_1 W=7.7 L=7.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 980 30 0 1 {name=l120 lab=VREF}
C {lab_pin.sym} 980 90 0 1 {name=l121 lab=tap}
C {sky130_fd_pr/nfet_01v8.sym} 860 60 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 30 0 1 {name=l122 lab=VREF}
C {lab_pin.sym} 840 60 0 0 {name=l123 lab=en_b}
C {lab_pin.sym} 880 90 0 1 {name=l124 lab=VSS}
C {lab_pin.sym} 880 60 0 1 {name=l125 lab=VSS}
