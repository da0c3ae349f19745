v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* dnw_ring.sym  Deep n-well tub with its tap rings
* ===========================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 -20 -20 20 -20 {}
L 4 20 -20 20 20 {}
L 4 20 20 -20 20 {}
L 4 -20 20 -20 -20 {}
L 4 -60 -10 -30 -10 {}
L 4 -60 10 -30 10 {}
B 5 -62.5 -12.5 -57.5 -7.5 {name=TUB dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=WELL dir=inout}
T {TUB} -55 -25 0 0 0.2 0.2 {}
T {WELL} -55 -5 0 0 0.2 0.2 {}
T {@symname} -30 35 0 0 0.2 0.2 {}
T {@name} -30 -45 0 0 0.2 0.2 {}
