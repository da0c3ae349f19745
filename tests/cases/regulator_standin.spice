* ===========================================================================
* regulator_standin.spice  Bench stand-in for the regulator, not a design
* ===========================================================================
* An open-loop nvt follower with its gate on VREF and about 15 pF of MiM
* capacitor on VREG. It exercises the retrigger driver until the
* regulator's own netlist exists, and its figures say nothing of the
* regulator.
.subckt regulator VDD VSS EN VREF NBIAS NCASC VREG
XM1 VDD VREF VREG VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
XC1 VREG VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 mult=8 m=8
.ends
