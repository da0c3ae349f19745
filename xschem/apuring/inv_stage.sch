v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* inv_stage.sch  Inverter ring stage, lvt
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
N 120 -50 120 0 {lab=Y}
N 120 0 120 50 {lab=Y}
N 120 0 220 0 {lab=Y}
N 80 -80 40 -80 {lab=A}
N 40 -80 40 0 {lab=A}
N 40 0 40 80 {lab=A}
N 40 80 80 80 {lab=A}
N -40 0 40 0 {lab=A}
N 120 -140 120 -110 {lab=VREG}
N 120 -140 160 -140 {lab=VREG}
N 160 -140 160 -80 {lab=VREG}
N 120 -80 160 -80 {lab=VREG}
N 60 -140 120 -140 {lab=VREG}
N 120 110 120 140 {lab=VSS}
N 120 140 160 140 {lab=VSS}
N 160 80 160 140 {lab=VSS}
N 120 80 160 80 {lab=VSS}
N 60 140 120 140 {lab=VSS}
C {ipin.sym} -40 0 0 0 {name=p1 lab=A}
C {opin.sym} 220 0 0 0 {name=p2 lab=Y}
C {iopin.sym} 60 -140 0 1 {name=p3 lab=VREG}
C {iopin.sym} 60 140 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 80 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -80 0 0 {name=M2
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
