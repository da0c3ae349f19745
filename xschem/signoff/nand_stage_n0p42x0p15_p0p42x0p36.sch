v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* nand_stage_n0p42x0p15_p0p42x0p36.sch  Sign-off wrapper, written by wrappers.tcl
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {apuring/nand_stage.sym} 0 0 0 0 {name=x1 wn=0.42 wp=0.42 lnfet=0.15 lpfet=0.36}
N -60 -20 -100 -20 {lab=A}
C {ipin.sym} -100 -20 0 0 {name=p1 lab=A}
N -60 20 -100 20 {lab=START}
C {ipin.sym} -100 20 0 0 {name=p2 lab=START}
N 60 0 100 0 {lab=Y}
C {opin.sym} 100 0 0 0 {name=p3 lab=Y}
N 0 -40 0 -60 {lab=VREG}
N 0 -60 -40 -60 {lab=VREG}
C {iopin.sym} -40 -60 0 1 {name=p4 lab=VREG}
N 0 40 0 60 {lab=VSS}
N 0 60 -40 60 {lab=VSS}
C {iopin.sym} -40 60 0 1 {name=p5 lab=VSS}
