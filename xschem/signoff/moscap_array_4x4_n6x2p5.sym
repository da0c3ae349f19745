v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* moscap_array_4x4_n6x2p5.sym  Sign-off wrapper, written by wrappers.tcl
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
L 4 40 -20 40 20 {}
L 4 40 20 -40 20 {}
L 4 -40 20 -40 -20 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=TOP dir=inout}
T {TOP} -35 -7.5 0 0 0.15 0.15 {}
L 4 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=BOT dir=inout}
T {BOT} -35 12.5 0 0 0.15 0.15 {}
T {@symname} -40 25 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
