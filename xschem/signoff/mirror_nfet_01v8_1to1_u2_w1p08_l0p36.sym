v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* mirror_nfet_01v8_1to1_u2_w1p08_l0p36.sym  Sign-off wrapper, written by wrappers.tcl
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
L 4 40 -20 40 60 {}
L 4 40 60 -40 60 {}
L 4 -40 60 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=inout}
T {IN} -35 -7.5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=OUT dir=inout}
T {OUT} -35 12.5 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=S dir=inout}
T {S} -35 32.5 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=B dir=inout}
T {B} -35 52.5 0 0 0.15 0.15 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
