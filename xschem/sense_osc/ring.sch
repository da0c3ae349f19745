v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* ring.sch  Sensing oscillator ring (generated)
* ===========================================================================
* Written by xschem/sense_osc/ring.tcl for 5 stages; rerun it after
* make size rather than edit.
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=START}
C {opin.sym} -200 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VREG}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {apuring/nand_stage_y.sym} 0 0 0 0 {name=x1 wn=tcleval($sizes(ring_nand_wn)) wp=tcleval($sizes(ring_nand_wp)) lnfet=tcleval($sizes(ring_length)) lpfet=tcleval($sizes(ring_length))}
C {lab_pin.sym} -60 -20 0 0 {name=l1 lab=Y}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=START}
C {lab_pin.sym} 60 0 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 0 -40 0 1 {name=l4 lab=VREG}
C {lab_pin.sym} 0 40 0 1 {name=l5 lab=VSS}
C {apuring/inv_stage.sym} 200 0 0 0 {name=x2 wn=tcleval($sizes(ring_wn)) wp=tcleval($sizes(ring_wp)) lnfet=tcleval($sizes(ring_length)) lpfet=tcleval($sizes(ring_length))}
C {lab_pin.sym} 140 0 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 260 0 0 1 {name=l7 lab=n2}
C {lab_pin.sym} 200 -40 0 1 {name=l8 lab=VREG}
C {lab_pin.sym} 200 40 0 1 {name=l9 lab=VSS}
C {apuring/inv_stage.sym} 400 0 0 0 {name=x3 wn=tcleval($sizes(ring_wn)) wp=tcleval($sizes(ring_wp)) lnfet=tcleval($sizes(ring_length)) lpfet=tcleval($sizes(ring_length))}
C {lab_pin.sym} 340 0 0 0 {name=l10 lab=n2}
C {lab_pin.sym} 460 0 0 1 {name=l11 lab=n3}
C {lab_pin.sym} 400 -40 0 1 {name=l12 lab=VREG}
C {lab_pin.sym} 400 40 0 1 {name=l13 lab=VSS}
C {apuring/inv_stage.sym} 600 0 0 0 {name=x4 wn=tcleval($sizes(ring_wn)) wp=tcleval($sizes(ring_wp)) lnfet=tcleval($sizes(ring_length)) lpfet=tcleval($sizes(ring_length))}
C {lab_pin.sym} 540 0 0 0 {name=l14 lab=n3}
C {lab_pin.sym} 660 0 0 1 {name=l15 lab=n4}
C {lab_pin.sym} 600 -40 0 1 {name=l16 lab=VREG}
C {lab_pin.sym} 600 40 0 1 {name=l17 lab=VSS}
C {apuring/inv_stage.sym} 800 0 0 0 {name=x5 wn=tcleval($sizes(ring_wn)) wp=tcleval($sizes(ring_wp)) lnfet=tcleval($sizes(ring_length)) lpfet=tcleval($sizes(ring_length))}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=n4}
C {lab_pin.sym} 860 0 0 1 {name=l19 lab=Y}
C {lab_pin.sym} 800 -40 0 1 {name=l20 lab=VREG}
C {lab_pin.sym} 800 40 0 1 {name=l21 lab=VSS}
