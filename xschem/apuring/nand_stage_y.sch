v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* nand_stage_y.sch  NAND2 ring stage, A next to Y, lvt
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
N 120 -50 120 0 {lab=Y}
N 400 -50 400 0 {lab=Y}
N 120 0 200 0 {lab=Y}
N 200 0 400 0 {lab=Y}
N 200 0 200 30 {lab=Y}
N 400 0 480 0 {lab=Y}
N 200 90 200 130 {lab=stack}
N 60 -80 80 -80 {lab=A}
N 140 160 160 160 {lab=START}
N 340 -80 360 -80 {lab=START}
N 140 60 160 60 {lab=A}
N 120 -140 120 -110 {lab=VREG}
N 400 -140 400 -110 {lab=VREG}
N 60 -140 120 -140 {lab=VREG}
N 120 -140 400 -140 {lab=VREG}
N 120 -80 160 -80 {lab=VREG}
N 400 -80 440 -80 {lab=VREG}
N 200 190 200 220 {lab=VSS}
N 140 220 200 220 {lab=VSS}
N 200 60 240 60 {lab=VSS}
N 200 160 240 160 {lab=VSS}
C {ipin.sym} -40 -40 0 0 {name=p1 lab=A}
C {ipin.sym} -40 -10 0 0 {name=p2 lab=START}
C {opin.sym} 480 0 0 0 {name=p3 lab=Y}
C {iopin.sym} 60 -140 0 1 {name=p4 lab=VREG}
C {iopin.sym} 140 220 0 1 {name=p5 lab=VSS}
C {lab_pin.sym} 60 -80 0 0 {name=l1 lab=A}
C {lab_pin.sym} 140 160 0 0 {name=l2 lab=START}
C {lab_pin.sym} 340 -80 0 0 {name=l3 lab=START}
C {lab_pin.sym} 140 60 0 0 {name=l4 lab=A}
C {lab_pin.sym} 160 -80 2 0 {name=l5 lab=VREG}
C {lab_pin.sym} 440 -80 2 0 {name=l6 lab=VREG}
C {lab_pin.sym} 240 60 2 0 {name=l7 lab=VSS}
C {lab_pin.sym} 240 160 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 200 110 2 0 {name=l9 lab=stack}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 160 0 0 {name=M1
W=wn
L=lnfet
nf=1
mult=1
ad="'wn*0.29'"
pd="'2*(wn+0.29)'"
as="'wn*0.29'"
ps="'2*(wn+0.29)'"
nrd="'0.29/wn'"
nrs="'0.29/wn'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 60 0 0 {name=M2
W=wn
L=lnfet
nf=1
mult=1
ad="'wn*0.29'"
pd="'2*(wn+0.29)'"
as="'wn*0.29'"
ps="'2*(wn+0.29)'"
nrd="'0.29/wn'"
nrs="'0.29/wn'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -80 0 0 {name=M3
W=wp
L=lpfet
nf=1
mult=1
ad="'wp*0.29'"
pd="'2*(wp+0.29)'"
as="'wp*0.29'"
ps="'2*(wp+0.29)'"
nrd="'0.29/wp'"
nrs="'0.29/wp'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -80 0 0 {name=M4
W=wp
L=lpfet
nf=1
mult=1
ad="'wp*0.29'"
pd="'2*(wp+0.29)'"
as="'wp*0.29'"
ps="'2*(wp+0.29)'"
nrd="'0.29/wp'"
nrs="'0.29/wp'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
