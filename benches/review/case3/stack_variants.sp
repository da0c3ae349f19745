* lvt diode stack, three wirings, tt
* ===========================================================================
* stack_variants.sp  Lvt diode stack, three wirings, tt
* ===========================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdd vdd 0 1.8

* nfet on top, nfet bulk at VSS
ia vdd topa 0.5u
xna topa topa mida 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
xpa 0 0 mida mida sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2

* nfet on top, nfet bulk at its source
ib vdd topb 0.5u
xnb topb topb midb midb sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
xpb 0 0 midb midb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2

* pfet on top, nfet at VSS
ic vdd topc 0.5u
xpc midc midc topc topc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
xnc midc midc 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2

.control
set num_threads=1
set rndseed=1
dc temp -40 125 1
meas dc a27 find v(topa) at=27
meas dc b27 find v(topb) at=27
meas dc c27 find v(topc) at=27
meas dc b0 find v(topb) at=0
meas dc b90 find v(topb) at=90
meas dc c0 find v(topc) at=0
meas dc c90 find v(topc) at=90
let slope_b = (b90-b0)/90*1000
let slope_c = (c90-c0)/90*1000
print slope_b slope_c
.endc
.end
