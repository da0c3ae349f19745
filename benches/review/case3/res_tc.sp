* poly resistor temperature coefficient as simulated, tt
* ===========================================================================
* res_tc.sp  Poly resistor temperature coefficient as simulated, tt
* ===========================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* resistors on 0.5 uA
ix 0 ax 0.5u
xrx ax 0 0 sky130_fd_pr__res_xhigh_po w=0.35 l=150
ih 0 ah 0.5u
xrh ah 0 0 sky130_fd_pr__res_high_po w=0.35 l=150

.control
set num_threads=1
set rndseed=1
dc temp -40 125 1
let rx = v(ax)/0.5u
let rh = v(ah)/0.5u
meas dc rxm40 find rx at=-40
meas dc rx27 find rx at=27
meas dc rx125 find rx at=125
meas dc rhm40 find rh at=-40
meas dc rh27 find rh at=27
meas dc rh125 find rh at=125
let tcx_ppm = (rx125 - rxm40)/rx27/165*1e6
let tch_ppm = (rh125 - rhm40)/rh27/165*1e6
print tcx_ppm tch_ppm
.endc
.end
