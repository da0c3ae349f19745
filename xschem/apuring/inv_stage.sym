v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* inv_stage.sym  Inverter ring stage, lvt
* ===========================================================================
* The lengths are lnfet and lpfet, not ln and lp as in the layout
* procedures: ngspice reads ln as its natural logarithm.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp lnfet=@lnfet lpfet=@lpfet"
template="name=x1 wn=0.42 wp=1.0 lnfet=1.8 lpfet=1.8"
}
V {}
S {}
E {}
L 4 -60 0 -30 0 {}
L 4 40 0 60 0 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 30 0 {}
L 4 -30 30 30 0 {}
L 4 0 -40 0 -15 {}
L 4 0 15 0 40 {}
A 4 35 0 5 180 360 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=A dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VREG dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {A} -55 -15 0 0 0.2 0.2 {}
T {Y} 55 -15 0 1 0.2 0.2 {}
T {VREG} 5 -40 0 0 0.15 0.15 {}
T {VSS} 5 27.5 0 0 0.15 0.15 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} -30 -55 0 0 0.2 0.2 {}
T {n @wn / @lnfet  p @wp / @lpfet} -30 62.5 0 0 0.15 0.15 {layer=13}
