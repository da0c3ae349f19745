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
T {Start-up mode. EN starts two RC timer stages (R4 with xtm1, then R5
with xtm2), reset while EN is low, that draw nothing once discharged.
First phase, t1 low: the filter array xfilt (node cf) is precharged
from VREG, the OTA reads VREF through R3 alone, M50 precharges the
follower gate to a threshold below VREF, M52 adds a tail current
gated by VREF, and R6 bypasses R2 so that the compensation array
charges with the gate.
Second phase, t1 high and t2 low: cf leaves VREG and joins the filter
node, and M46 and M47 short R3, so that VREF removes the OTA's offset
from cf. The R2 bypass opens at t1, so that the compensation settles
while R3 is still shorted. The boost fades over about a microsecond as
M55 discharges its gate.
End, t2 high: the short across R3 opens. M47 is narrow because its
channel charge, not its resistance, sets the step on the filter node.} 1400 820 0 0 0.2 0.2 {}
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
C {lab_pin.sym} -540 400 0 1 {name=l94 lab=cf}
C {lab_pin.sym} -540 420 0 1 {name=l95 lab=VSS}
T {start-up timer: two RC stages, reset while EN is low} 1400 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 1420 -170 0 1 {name=l201 lab=tm1}
C {lab_pin.sym} 1380 -200 0 0 {name=l202 lab=EN}
C {lab_pin.sym} 1420 -200 0 1 {name=l203 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -60 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -90 0 1 {name=l204 lab=ra}
C {lab_pin.sym} 1420 -30 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1380 -60 0 0 {name=l206 lab=EN}
C {lab_pin.sym} 1420 -60 0 1 {name=l207 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 -130 0 0 {name=R4 L="tcleval($sizes(regulator_timer1_length))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -160 0 1 {name=l208 lab=tm1}
C {lab_pin.sym} 1560 -100 0 1 {name=l209 lab=ra}
C {lab_pin.sym} 1540 -130 0 0 {name=l210 lab=VSS}
C {apuring/moscap_array.tcl(2,5)} 1500 60 0 0 {name=xtm1 w=6 l=2.5}
C {lab_pin.sym} 1580 60 0 1 {name=l211 lab=tm1}
C {lab_pin.sym} 1580 80 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=M22 W=1.26 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -230 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 1720 -170 0 1 {name=l214 lab=t1a}
C {lab_pin.sym} 1680 -200 0 0 {name=l215 lab=tm1}
C {lab_pin.sym} 1720 -200 0 1 {name=l216 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -60 0 0 {name=M23 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -90 0 1 {name=l217 lab=t1a}
C {lab_pin.sym} 1720 -30 0 1 {name=l218 lab=VSS}
C {lab_pin.sym} 1680 -60 0 0 {name=l219 lab=tm1}
C {lab_pin.sym} 1720 -60 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -200 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -230 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 1860 -170 0 1 {name=l222 lab=t1_b}
C {lab_pin.sym} 1820 -200 0 0 {name=l223 lab=t1a}
C {lab_pin.sym} 1860 -200 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -60 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 -90 0 1 {name=l225 lab=t1_b}
C {lab_pin.sym} 1860 -30 0 1 {name=l226 lab=VSS}
C {lab_pin.sym} 1820 -60 0 0 {name=l227 lab=t1a}
C {lab_pin.sym} 1860 -60 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -200 0 0 {name=M26 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -230 0 1 {name=l229 lab=VDD}
C {lab_pin.sym} 2000 -170 0 1 {name=l230 lab=t1}
C {lab_pin.sym} 1960 -200 0 0 {name=l231 lab=t1_b}
C {lab_pin.sym} 2000 -200 0 1 {name=l232 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -60 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 -90 0 1 {name=l233 lab=t1}
C {lab_pin.sym} 2000 -30 0 1 {name=l234 lab=VSS}
C {lab_pin.sym} 1960 -60 0 0 {name=l235 lab=t1_b}
C {lab_pin.sym} 2000 -60 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M28 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 1 {name=l237 lab=VDD}
C {lab_pin.sym} 1420 330 0 1 {name=l238 lab=tm2}
C {lab_pin.sym} 1380 300 0 0 {name=l239 lab=t1}
C {lab_pin.sym} 1420 300 0 1 {name=l240 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1400 440 0 0 {name=M29 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 410 0 1 {name=l241 lab=rb}
C {lab_pin.sym} 1420 470 0 1 {name=l242 lab=VSS}
C {lab_pin.sym} 1380 440 0 0 {name=l243 lab=t1}
C {lab_pin.sym} 1420 440 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1560 370 0 0 {name=R5 L="tcleval($sizes(regulator_timer2_length))" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 340 0 1 {name=l245 lab=tm2}
C {lab_pin.sym} 1560 400 0 1 {name=l246 lab=rb}
C {lab_pin.sym} 1540 370 0 0 {name=l247 lab=VSS}
C {apuring/moscap_array.tcl(2,3)} 1500 560 0 0 {name=xtm2 w=6 l=2.5}
C {lab_pin.sym} 1580 560 0 1 {name=l248 lab=tm2}
C {lab_pin.sym} 1580 580 0 1 {name=l249 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 300 0 0 {name=M30 W=1.26 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 1720 330 0 1 {name=l251 lab=t2a}
C {lab_pin.sym} 1680 300 0 0 {name=l252 lab=tm2}
C {lab_pin.sym} 1720 300 0 1 {name=l253 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1700 440 0 0 {name=M31 W=0.42 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 410 0 1 {name=l254 lab=t2a}
C {lab_pin.sym} 1720 470 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 1680 440 0 0 {name=l256 lab=tm2}
C {lab_pin.sym} 1720 440 0 1 {name=l257 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1840 300 0 0 {name=M32 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 270 0 1 {name=l258 lab=VDD}
C {lab_pin.sym} 1860 330 0 1 {name=l259 lab=t2_b}
C {lab_pin.sym} 1820 300 0 0 {name=l260 lab=t2a}
C {lab_pin.sym} 1860 300 0 1 {name=l261 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1840 440 0 0 {name=M33 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1860 410 0 1 {name=l262 lab=t2_b}
C {lab_pin.sym} 1860 470 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 1820 440 0 0 {name=l264 lab=t2a}
C {lab_pin.sym} 1860 440 0 1 {name=l265 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1980 300 0 0 {name=M34 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l266 lab=VDD}
C {lab_pin.sym} 2000 330 0 1 {name=l267 lab=t2}
C {lab_pin.sym} 1960 300 0 0 {name=l268 lab=t2_b}
C {lab_pin.sym} 2000 300 0 1 {name=l269 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1980 440 0 0 {name=M35 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2000 410 0 1 {name=l270 lab=t2}
C {lab_pin.sym} 2000 470 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 1960 440 0 0 {name=l272 lab=t2_b}
C {lab_pin.sym} 2000 440 0 1 {name=l273 lab=VSS}
T {second phase: t1 high, t2 low} 2200 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M36 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -230 0 1 {name=l274 lab=VDD}
C {lab_pin.sym} 2220 -170 0 1 {name=l275 lab=p2_b}
C {lab_pin.sym} 2180 -200 0 0 {name=l276 lab=t1}
C {lab_pin.sym} 2220 -200 0 1 {name=l277 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -200 0 0 {name=M37 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 -230 0 1 {name=l278 lab=VDD}
C {lab_pin.sym} 2360 -170 0 1 {name=l279 lab=p2_b}
C {lab_pin.sym} 2320 -200 0 0 {name=l280 lab=t2_b}
C {lab_pin.sym} 2360 -200 0 1 {name=l281 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -60 0 0 {name=M38 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -90 0 1 {name=l282 lab=p2_b}
C {lab_pin.sym} 2220 -30 0 1 {name=l283 lab=p2_mid}
C {lab_pin.sym} 2180 -60 0 0 {name=l284 lab=t1}
C {lab_pin.sym} 2220 -60 0 1 {name=l285 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 80 0 0 {name=M39 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 50 0 1 {name=l286 lab=p2_mid}
C {lab_pin.sym} 2220 110 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 2180 80 0 0 {name=l288 lab=t2_b}
C {lab_pin.sym} 2220 80 0 1 {name=l289 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -200 0 0 {name=M40 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -230 0 1 {name=l290 lab=VDD}
C {lab_pin.sym} 2500 -170 0 1 {name=l291 lab=p2}
C {lab_pin.sym} 2460 -200 0 0 {name=l292 lab=p2_b}
C {lab_pin.sym} 2500 -200 0 1 {name=l293 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -60 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -90 0 1 {name=l294 lab=p2}
C {lab_pin.sym} 2500 -30 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 2460 -60 0 0 {name=l296 lab=p2_b}
C {lab_pin.sym} 2500 -60 0 1 {name=l297 lab=VSS}
T {filter switches} 2700 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -200 0 0 {name=M42 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -230 0 1 {name=l298 lab=cf}
C {lab_pin.sym} 2720 -170 0 1 {name=l299 lab=VREG}
C {lab_pin.sym} 2680 -200 0 0 {name=l300 lab=t1_b}
C {lab_pin.sym} 2720 -200 0 1 {name=l301 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 -200 0 0 {name=M43 W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2860 -230 0 1 {name=l302 lab=VREG}
C {lab_pin.sym} 2860 -170 0 1 {name=l303 lab=cf}
C {lab_pin.sym} 2820 -200 0 0 {name=l304 lab=t1}
C {lab_pin.sym} 2860 -200 0 1 {name=l305 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -60 0 0 {name=M44 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -90 0 1 {name=l306 lab=vfilt}
C {lab_pin.sym} 2720 -30 0 1 {name=l307 lab=cf}
C {lab_pin.sym} 2680 -60 0 0 {name=l308 lab=t1}
C {lab_pin.sym} 2720 -60 0 1 {name=l309 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 -60 0 0 {name=M45 W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2860 -90 0 1 {name=l310 lab=cf}
C {lab_pin.sym} 2860 -30 0 1 {name=l311 lab=vfilt}
C {lab_pin.sym} 2820 -60 0 0 {name=l312 lab=t1_b}
C {lab_pin.sym} 2860 -60 0 1 {name=l313 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2700 80 0 0 {name=M46 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 50 0 1 {name=l314 lab=vfilt}
C {lab_pin.sym} 2720 110 0 1 {name=l315 lab=VREF}
C {lab_pin.sym} 2680 80 0 0 {name=l316 lab=p2}
C {lab_pin.sym} 2720 80 0 1 {name=l317 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2840 80 0 0 {name=M47 W=0.42 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2860 50 0 1 {name=l318 lab=VREF}
C {lab_pin.sym} 2860 110 0 1 {name=l319 lab=vfilt}
C {lab_pin.sym} 2820 80 0 0 {name=l320 lab=p2_b}
C {lab_pin.sym} 2860 80 0 1 {name=l321 lab=VDD}
T {follower-gate precharge, tail boost and R2 bypass} 3100 -290 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=M48 W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -230 0 1 {name=l322 lab=VDD}
C {lab_pin.sym} 3120 -170 0 1 {name=l323 lab=pre_a}
C {lab_pin.sym} 3080 -200 0 0 {name=l324 lab=en_b}
C {lab_pin.sym} 3120 -200 0 1 {name=l325 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -60 0 0 {name=M49 W=0.84 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -90 0 1 {name=l326 lab=pre_a}
C {lab_pin.sym} 3120 -30 0 1 {name=l327 lab=pre_b}
C {lab_pin.sym} 3080 -60 0 0 {name=l328 lab=t1}
C {lab_pin.sym} 3120 -60 0 1 {name=l329 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 80 0 0 {name=M50 W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 50 0 1 {name=l330 lab=pre_b}
C {lab_pin.sym} 3120 110 0 1 {name=l331 lab=gate}
C {lab_pin.sym} 3080 80 0 0 {name=l332 lab=VREF}
C {lab_pin.sym} 3120 80 0 1 {name=l333 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -200 0 0 {name=M51 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -230 0 1 {name=l334 lab=tail}
C {lab_pin.sym} 3320 -170 0 1 {name=l335 lab=boost_mid}
C {lab_pin.sym} 3280 -200 0 0 {name=l336 lab=boost}
C {lab_pin.sym} 3320 -200 0 1 {name=l337 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -60 0 0 {name=M52 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -90 0 1 {name=l338 lab=boost_mid}
C {lab_pin.sym} 3320 -30 0 1 {name=l339 lab=VSS}
C {lab_pin.sym} 3280 -60 0 0 {name=l340 lab=VREF}
C {lab_pin.sym} 3320 -60 0 1 {name=l341 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=M53 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -230 0 1 {name=l342 lab=VDD}
C {lab_pin.sym} 3520 -170 0 1 {name=l343 lab=boost}
C {lab_pin.sym} 3480 -200 0 0 {name=l344 lab=t1}
C {lab_pin.sym} 3520 -200 0 1 {name=l345 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -60 0 0 {name=M54 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -90 0 1 {name=l346 lab=boost}
C {lab_pin.sym} 3520 -30 0 1 {name=l347 lab=fade}
C {lab_pin.sym} 3480 -60 0 0 {name=l348 lab=t1}
C {lab_pin.sym} 3520 -60 0 1 {name=l349 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 80 0 0 {name=M55 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 50 0 1 {name=l350 lab=fade}
C {lab_pin.sym} 3520 110 0 1 {name=l351 lab=VSS}
C {lab_pin.sym} 3480 80 0 0 {name=l352 lab=NBIAS}
C {lab_pin.sym} 3520 80 0 1 {name=l353 lab=VSS}
C {apuring/moscap_array.tcl(1,1)} 3400 220 0 0 {name=xboost w=6 l=2.5}
C {lab_pin.sym} 3480 220 0 1 {name=l354 lab=boost}
C {lab_pin.sym} 3480 240 0 1 {name=l355 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3700 -130 0 0 {name=R6 L="13.5" model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3700 -160 0 1 {name=l356 lab=gate}
C {lab_pin.sym} 3700 -100 0 1 {name=l357 lab=bypass}
C {lab_pin.sym} 3680 -130 0 0 {name=l358 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -60 0 0 {name=M56 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -90 0 1 {name=l359 lab=comp}
C {lab_pin.sym} 3820 -30 0 1 {name=l360 lab=bypass}
C {lab_pin.sym} 3780 -60 0 0 {name=l361 lab=t1_b}
C {lab_pin.sym} 3820 -60 0 1 {name=l362 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3940 -60 0 0 {name=M57 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3960 -90 0 1 {name=l363 lab=bypass}
C {lab_pin.sym} 3960 -30 0 1 {name=l364 lab=comp}
C {lab_pin.sym} 3920 -60 0 0 {name=l365 lab=t1}
C {lab_pin.sym} 3960 -60 0 1 {name=l366 lab=VDD}
