v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* nand_stage_n0p42x0p36_p0p42x0p35_y.sym  Sign-off wrapper, written by wrappers.tcl
* ===========================================================================
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -20 40 -20 {}
L 4 40 -20 40 80 {}
L 4 40 80 -40 80 {}
L 4 -40 80 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
T {A} -35 -7.5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=START dir=in}
T {START} -35 12.5 0 0 0.15 0.15 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
T {Y} 35 -7.5 0 1 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=VREG dir=inout}
T {VREG} -35 32.5 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=VSS dir=inout}
T {VSS} -35 52.5 0 0 0.15 0.15 {}
T {@symname} -40 85 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
