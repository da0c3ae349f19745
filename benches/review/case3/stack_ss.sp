* lvt diode stack, undivided, ss
* ===========================================================================
* stack_ss.sp  Lvt diode stack, undivided, ss
* ===========================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss

* bias
ibias vdd top 0.5u
vdd vdd 0 1.8

* stack, no body effect on either device
xp mid mid top top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
xn mid mid 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2

.control
set num_threads=1
set rndseed=1
dc temp -40 125 1
meas dc vtop_m40 find v(top) at=-40
meas dc vtop_0 find v(top) at=0
meas dc vtop_27 find v(top) at=27
meas dc vtop_90 find v(top) at=90
meas dc vtop_125 find v(top) at=125
let slope_mv_k = (vtop_90 - vtop_0)/90*1000
print slope_mv_k
.endc
.end
