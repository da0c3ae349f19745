v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tap_ring.sym  p-tap or n-tap guard ring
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
L 4 -30 -20 30 -20 {}
L 4 30 -20 30 20 {}
L 4 30 20 -30 20 {}
L 4 -30 20 -30 -20 {}
L 4 -20 -10 20 -10 {}
L 4 20 -10 20 10 {}
L 4 20 10 -20 10 {}
L 4 -20 10 -20 -10 {}
L 4 -60 0 -30 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=TAP dir=inout}
T {TAP} -55 -15 0 0 0.2 0.2 {}
T {@symname} -30 25 0 0 0.2 0.2 {}
T {@name} -30 -35 0 0 0.2 0.2 {}
