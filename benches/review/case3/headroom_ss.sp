* pfet current source feeding the lvt stack, ss -40 C
* ===========================================================================
* headroom_ss.sp  Pfet current source feeding the lvt stack, ss -40 C
* ===========================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40

vdd vdd 0 1.62

* mirror, ideal 0.5 uA reference
xpd pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
iref pg 0 0.5u
xps topm pg vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
vsense topm top 0

* stack
xp mid mid top top sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
xn mid mid 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2

* same stack on an ideal 0.5 uA source
iideal vdd topi 0.5u
xpi midi midi topi topi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2
xni midi midi 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2

.control
set num_threads=1
set rndseed=1
dc vdd 1.5 2.0 0.01
meas dc vtop_162 find v(top) at=1.62
meas dc vtop_180 find v(top) at=1.8
meas dc vtop_198 find v(top) at=1.98
meas dc itop_162 find i(vdd) at=1.62
let ist = i(vsense)
meas dc ist_162 find ist at=1.62
meas dc ist_180 find ist at=1.8
meas dc ist_198 find ist at=1.98
meas dc vtopi find v(topi) at=1.62
let vds_162 = 1.62 - vtop_162
let vds_180 = 1.8 - vtop_180
let line_mv_per_v = (vtop_198 - vtop_162)/0.36*1000
let iua162 = ist_162*1e6
let iua180 = ist_180*1e6
let iua198 = ist_198*1e6
print vds_162 vds_180 line_mv_per_v iua162 iua180 iua198
op
print @m.xps.msky130_fd_pr__pfet_01v8[vdsat] @m.xps.msky130_fd_pr__pfet_01v8[vds] @m.xps.msky130_fd_pr__pfet_01v8[gm] @m.xps.msky130_fd_pr__pfet_01v8[gds]
.endc
.end
