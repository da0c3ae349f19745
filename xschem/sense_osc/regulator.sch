v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* regulator.sch  Native follower rail regulator with cascode
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {enable} -740 -290 0 0 0.3 0.3 {}
T {VREF filter} -740 170 0 0 0.3 0.3 {}
T {OTA} -420 -290 0 0 0.3 0.3 {}
T {cascode gate bias} 80 -290 0 0 0.3 0.3 {}
T {follower and cascode} 580 -290 0 0 0.3 0.3 {}
T {compensation and COUT} 780 170 0 0 0.3 0.3 {}
T {The load is an lvt pfet because a standard pfet's VSG at fs, -40 C
leaves the VREF input device in triode at VDD 1.62 V.
M18 and M19 sink the cascode bias that M15 returns into the gate node,
so that the OTA does not carry it as an offset.
R1 adds a PTAT step to the nvt diode, which is near zero volts at
ff, 125 C, to keep the follower out of triode.
The tail is kept small: a tail of 2 uA or more mirrored from NBIAS
stalls the reference's start-up at ss, -40 C.
The pair, the load and the capacitor arrays are twins of the layout
procedures; the arrays' rows and columns come from sizing/sizes.tcl.
R3 and the filter array low-pass VREF into the OTA, so that VREF's
own supply ripple does not reach VREG below the loop's crossover.
The pair's length comes from sizing/sizes.tcl: a longer pair lowers
the OTA offset's change with VDD, which sets the rail's DC line.} -740 520 0 0 0.2 0.2 {}
C {iopin.sym} -880 -420 0 1 {name=p1 lab=VDD}
C {iopin.sym} -880 -390 0 1 {name=p2 lab=VSS}
C {ipin.sym} -880 -360 0 0 {name=p3 lab=EN}
C {ipin.sym} -880 -330 0 0 {name=p4 lab=VREF}
C {ipin.sym} -880 -300 0 0 {name=p5 lab=NBIAS}
C {ipin.sym} -880 -270 0 0 {name=p6 lab=NCASC}
C {opin.sym} -880 -240 0 0 {name=p7 lab=VREG}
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
C {sky130_fd_pr/nfet_01v8.sym} -700 100 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 70 0 1 {name=l9 lab=gate}
C {lab_pin.sym} -720 100 0 0 {name=l10 lab=en_b}
C {lab_pin.sym} -680 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -680 100 0 1 {name=l12 lab=VSS}
C {apuring/mirror.tcl(pfet_01v8_lvt,1,2)} -300 -240 0 0 {name=xload w=2 l=4}
C {lab_pin.sym} -220 -240 0 1 {name=l13 lab=fold}
C {lab_pin.sym} -220 -220 0 1 {name=l14 lab=gate}
C {lab_pin.sym} -220 -200 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} -220 -180 0 1 {name=l16 lab=VDD}
C {apuring/matched_pair.tcl(nfet_01v8,1,abab)} -300 -60 0 0 {name=xpair w=2 l=tcleval($sizes(regulator_pair_length))}
C {lab_pin.sym} -380 -60 0 0 {name=l21 lab=vfilt}
C {lab_pin.sym} -380 -40 0 0 {name=l22 lab=VREG}
C {lab_pin.sym} -220 -60 0 1 {name=l23 lab=fold}
C {lab_pin.sym} -220 -40 0 1 {name=l24 lab=gate}
C {lab_pin.sym} -220 -20 0 1 {name=l25 lab=tail}
C {lab_pin.sym} -220 0 0 1 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 100 0 0 {name=M4 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 70 0 1 {name=l29 lab=tail}
C {lab_pin.sym} -320 100 0 0 {name=l30 lab=EN}
C {lab_pin.sym} -280 130 0 1 {name=l31 lab=tail_sw}
C {lab_pin.sym} -280 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 240 0 0 {name=M5 W="tcleval([expr 0.25*$sizes(regulator_tail_fingers)])" L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 210 0 1 {name=l33 lab=tail_sw}
C {lab_pin.sym} -320 240 0 0 {name=l34 lab=NCASC}
C {lab_pin.sym} -280 270 0 1 {name=l35 lab=tail_mid}
C {lab_pin.sym} -280 240 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 380 0 0 {name=M6 W="tcleval([expr 0.5*$sizes(regulator_tail_fingers)])" L=1 nf="tcleval($sizes(regulator_tail_fingers))" mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 350 0 1 {name=l37 lab=tail_mid}
C {lab_pin.sym} -320 380 0 0 {name=l38 lab=NBIAS}
C {lab_pin.sym} -280 410 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} -280 380 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M13 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 80 -200 0 0 {name=l42 lab=pbias}
C {lab_pin.sym} 120 -170 0 1 {name=l43 lab=pbias}
C {lab_pin.sym} 120 -200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=M12 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -90 0 1 {name=l45 lab=pbias}
C {lab_pin.sym} 80 -60 0 0 {name=l46 lab=NCASC}
C {lab_pin.sym} 120 -30 0 1 {name=l47 lab=bias_mid}
C {lab_pin.sym} 120 -60 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M11 W=1 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l49 lab=bias_mid}
C {lab_pin.sym} 80 100 0 0 {name=l50 lab=NBIAS}
C {lab_pin.sym} 120 130 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 120 100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M14 W=0.42 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l54 lab=pbias}
C {lab_pin.sym} 320 -170 0 1 {name=l55 lab=cg}
C {lab_pin.sym} 320 -200 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 300 100 0 0 {name=M15 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l57 lab=dtop}
C {lab_pin.sym} 280 100 0 0 {name=l58 lab=dtop}
C {lab_pin.sym} 320 130 0 1 {name=l59 lab=gate}
C {lab_pin.sym} 320 100 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 240 0 0 {name=M19 W=0.5 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l61 lab=gate}
C {lab_pin.sym} 280 240 0 0 {name=l62 lab=NCASC}
C {lab_pin.sym} 320 270 0 1 {name=l63 lab=sink_mid}
C {lab_pin.sym} 320 240 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 380 0 0 {name=M18 W=1 L=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 350 0 1 {name=l65 lab=sink_mid}
C {lab_pin.sym} 280 380 0 0 {name=l66 lab=NBIAS}
C {lab_pin.sym} 320 410 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 320 380 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 -200 0 0 {name=M16 W=10 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l70 lab=cg}
C {lab_pin.sym} 620 -170 0 1 {name=l71 lab=mid}
C {lab_pin.sym} 620 -200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 600 -60 0 0 {name=M17 W=4 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 620 -90 0 1 {name=l73 lab=mid}
C {lab_pin.sym} 580 -60 0 0 {name=l74 lab=gate}
C {lab_pin.sym} 620 -30 0 1 {name=l75 lab=VREG}
C {lab_pin.sym} 620 -60 0 1 {name=l76 lab=VSS}
C {tcleval(apuring/moscap_array.tcl($sizes(regulator_comp_rows),$sizes(regulator_comp_columns)))} 800 260 0 0 {name=xcomp w=6 l=2.5}
C {lab_pin.sym} 880 260 0 1 {name=l77 lab=comp}
C {lab_pin.sym} 880 280 0 1 {name=l78 lab=VSS}
C {tcleval(apuring/moscap_array.tcl($sizes(regulator_cout_rows),$sizes(regulator_cout_columns)))} 1000 260 0 0 {name=xcout w=6 l=2.5}
C {lab_pin.sym} 1080 260 0 1 {name=l81 lab=VREG}
C {lab_pin.sym} 1080 280 0 1 {name=l82 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -60 0 0 {name=R1 L="tcleval($sizes(regulator_shift_length))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -90 0 1 {name=l85 lab=cg}
C {lab_pin.sym} 300 -30 0 1 {name=l86 lab=dtop}
C {lab_pin.sym} 280 -60 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 100 0 0 {name=R2 L="tcleval($sizes(regulator_zero_length))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 70 0 1 {name=l88 lab=gate}
C {lab_pin.sym} 800 130 0 1 {name=l89 lab=comp}
C {lab_pin.sym} 780 100 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -560 240 0 0 {name=R3 L="tcleval($sizes(regulator_filter_length))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -560 210 0 1 {name=l91 lab=VREF}
C {lab_pin.sym} -560 270 0 1 {name=l92 lab=vfilt}
C {lab_pin.sym} -580 240 0 0 {name=l93 lab=VSS}
C {tcleval(apuring/moscap_array.tcl($sizes(regulator_filter_rows),$sizes(regulator_filter_columns)))} -620 400 0 0 {name=xfilt w=6 l=2.5}
C {lab_pin.sym} -540 400 0 1 {name=l94 lab=vfilt}
C {lab_pin.sym} -540 420 0 1 {name=l95 lab=VSS}
