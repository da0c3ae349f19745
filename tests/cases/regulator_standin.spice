* ===========================================================================
* regulator_standin.spice  Bench stand-in for the regulator, not a design
* ===========================================================================
* An open-loop nvt follower with its gate on VREF and a MOS capacitor
* array twin on VREG, its subcircuit after the regulator's, in the form
* xschem writes for the regulator's COUT. The array here is 2 rows by 2
* gates, not the regulator's 8 by 15: the stand-in feeds the tests of the
* retrigger deck's text and is not simulated, and its figures say nothing
* of the regulator.
.subckt regulator VDD VSS EN VREF NBIAS NCASC VREG
XM1 VDD VREF VREG VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
+ nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 mult=1 m=1
xcout VREG VSS moscap_array_tcl_2_2 w=6 l=2.5
.ends

.subckt moscap_array_tcl_2_2 TOP BOT  w=6 l=2.5
*.PININFO TOP:B BOT:B
XM1 BOT TOP BOT BOT sky130_fd_pr__nfet_01v8 L=l W=w nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM2 BOT TOP BOT BOT sky130_fd_pr__nfet_01v8 L=l W=w nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM3 BOT TOP BOT BOT sky130_fd_pr__nfet_01v8 L=l W=w nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XM4 BOT TOP BOT BOT sky130_fd_pr__nfet_01v8 L=l W=w nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
.ends
