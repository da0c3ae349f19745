v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* ring.sch  Sensing oscillator ring
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The stage count, NAND order and sizes come from sizing/sizes.tcl.
START comes from 1.8 V logic and passes two inverters on VREG, so that
the NAND's START input swings between VSS and VREG and its series
nfet's drive does not follow VDD. The buffer's L of 1 um keeps its
leakage with START low to about 0.02 uA at ff, 125 C on a 1.0 V rail;
at L 0.35 um it leaked 0.56 uA there.} -200 -160 0 0 0.2 0.2 {}
T {START buffer} -160 140 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=START}
C {opin.sym} -200 40 0 0 {name=p2 lab=Y}
C {iopin.sym} -200 80 0 0 {name=p3 lab=VREG}
C {iopin.sym} -200 120 0 0 {name=p4 lab=VSS}
C {tcleval(apuring/ring.tcl($sizes(ring_stages),$sizes(ring_nand_order)))} 100 0 0 0 {name=x1
nand_wn=tcleval($sizes(ring_nand_wn)) nand_wp=tcleval($sizes(ring_nand_wp))
nand_lnfet=tcleval($sizes(ring_length)) nand_lpfet=tcleval($sizes(ring_length))
inv_wn=tcleval($sizes(ring_wn)) inv_wp=tcleval($sizes(ring_wp))
inv_lnfet=tcleval($sizes(ring_length)) inv_lpfet=tcleval($sizes(ring_length))}
C {lab_pin.sym} 20 0 0 0 {name=l1 lab=start_buf}
C {lab_pin.sym} 180 0 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 180 20 0 1 {name=l3 lab=VREG}
C {lab_pin.sym} 180 40 0 1 {name=l4 lab=VSS}
C {apuring/inv_stage.sym} -100 240 0 0 {name=x2 wn=0.42 wp=0.84 lnfet=1 lpfet=1}
C {lab_pin.sym} -160 240 0 0 {name=l5 lab=START}
C {lab_pin.sym} -40 240 0 1 {name=l6 lab=start_b}
C {lab_pin.sym} -100 200 0 1 {name=l7 lab=VREG}
C {lab_pin.sym} -100 280 0 1 {name=l8 lab=VSS}
C {apuring/inv_stage.sym} 100 240 0 0 {name=x3 wn=0.42 wp=0.84 lnfet=1 lpfet=1}
C {lab_pin.sym} 40 240 0 0 {name=l9 lab=start_b}
C {lab_pin.sym} 160 240 0 1 {name=l10 lab=start_buf}
C {lab_pin.sym} 100 200 0 1 {name=l11 lab=VREG}
C {lab_pin.sym} 100 280 0 1 {name=l12 lab=VSS}
