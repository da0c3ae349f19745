v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* nand_stage_y.sym  NAND2 ring stage, A next to Y, lvt
* ===========================================================================
* The lengths are lnfet and lpfet, not ln and lp as in the layout
* procedures: ngspice reads ln as its natural logarithm.
}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp lnfet=@lnfet lpfet=@lpfet"
template="name=x1 wn=0.84 wp=0.84 lnfet=1.8 lpfet=1.8"
}
V {}
S {}
E {}
L 4 -60 -20 -30 -20 {}
L 4 -60 20 -30 20 {}
L 4 50 0 60 0 {}
L 4 -30 -30 -30 30 {}
L 4 -30 -30 10 -30 {}
L 4 -30 30 10 30 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
A 4 10 0 30 270 180 {}
A 4 45 0 5 180 360 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=START dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=Y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=VREG dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {A} -55 -35 0 0 0.2 0.2 {}
T {START} -55 5 0 0 0.2 0.2 {}
T {Y} 55 -15 0 1 0.2 0.2 {}
T {VREG} 5 -40 0 0 0.15 0.15 {}
T {VSS} 5 27.5 0 0 0.15 0.15 {}
T {@symname} -30 45 0 0 0.2 0.2 {}
T {@name} -30 -55 0 0 0.2 0.2 {}
T {n @wn / @lnfet  p @wp / @lpfet} -30 62.5 0 0 0.15 0.15 {layer=13}
