v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* matched_pair_nfet_01v8_abab_u1_w1p08_l0p355.sym  Sign-off wrapper, written by wrappers.tcl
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
L 4 40 -20 40 100 {}
L 4 40 100 -40 100 {}
L 4 -40 100 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=DA dir=inout}
T {DA} -35 -7.5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=DB dir=inout}
T {DB} -35 12.5 0 0 0.15 0.15 {}
L 4 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=GA dir=in}
T {GA} -35 32.5 0 0 0.15 0.15 {}
L 4 -60 60 -40 60 {}
B 5 -62.5 57.5 -57.5 62.5 {name=GB dir=in}
T {GB} -35 52.5 0 0 0.15 0.15 {}
L 4 -60 80 -40 80 {}
B 5 -62.5 77.5 -57.5 82.5 {name=S dir=inout}
T {S} -35 72.5 0 0 0.15 0.15 {}
L 4 -60 100 -40 100 {}
B 5 -62.5 97.5 -57.5 102.5 {name=B dir=inout}
T {B} -35 92.5 0 0 0.15 0.15 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
