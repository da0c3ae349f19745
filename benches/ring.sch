v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* ring.sch  Period and current of the ring row on a fixed rail
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 -120 0 0 {name=Vreg value="\{vrail\}" savecurrent=false}
C {lab_pin.sym} -400 -150 0 0 {name=l1 lab=vreg}
C {gnd.sym} -400 -90 0 0 {name=l2 lab=0}
C {vsource.sym} -280 -120 0 0 {name=Vstart value="pwl(0 0 1n 0 1.1n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -280 -150 0 0 {name=l3 lab=start}
C {gnd.sym} -280 -90 0 0 {name=l4 lab=0}
C {signoff/ring_k5_nand_stage_n0p84x1p8_p0p84x1p8_inv_stage_n0p42x1p8_p1x1p8.sym} 0 -120 0 0 {name=xring}
C {lab_pin.sym} -60 -120 0 0 {name=l5 lab=start}
C {lab_pin.sym} -60 -100 0 0 {name=l6 lab=vreg}
C {gnd.sym} -60 -80 0 0 {name=l7 lab=0}
C {lab_pin.sym} 60 -120 2 0 {name=l8 lab=ring_out}
C {vsource.sym} -520 -120 0 0 {name=Vregy value="\{vrail\}" savecurrent=false}
C {lab_pin.sym} -520 -150 0 0 {name=l9 lab=vreg_y}
C {gnd.sym} -520 -90 0 0 {name=l10 lab=0}
C {signoff/ring_k5_nand_stage_n0p84x1p8_p0p84x1p8_y_inv_stage_n0p42x1p8_p1x1p8.sym} 300 -120 0 0 {name=xring_y}
C {lab_pin.sym} 240 -120 0 0 {name=l11 lab=start}
C {lab_pin.sym} 240 -100 0 0 {name=l12 lab=vreg_y}
C {gnd.sym} 240 -80 0 0 {name=l13 lab=0}
C {lab_pin.sym} 360 -120 2 0 {name=l14 lab=ring_y_out}
C {code_shown.sym} -400 0 0 0 {name=control only_toplevel=false value=".param vdd=1.8
.param vrail=1.15
.control
set num_threads=1

* rail
op
let half = v(vreg) / 2
set half = \\"$&half\\"

* Edges 3 to 8 skip the first periods after START, and the current is
* averaged over the same five whole periods.  The ring with A next to Y
* has a rail source of its own.
tran 20p 400n
let edge3   = -1
let edge8   = -1
let edge3_y = -1
let edge8_y = -1
meas tran edge3   when v(ring_out)=$half rise=3
meas tran edge8   when v(ring_out)=$half rise=8
meas tran edge3_y when v(ring_y_out)=$half rise=3
meas tran edge8_y when v(ring_y_out)=$half rise=8
if edge3 < 0 | edge8 < 0 | edge3_y < 0 | edge8_y < 0
  echo \\"Error: a ring did not run for eight periods\\"
  quit 1
end
meas tran charge   integ i(vreg)  from=$&edge3   to=$&edge8
meas tran charge_y integ i(vregy) from=$&edge3_y to=$&edge8_y
let ring_period    = (edge8 - edge3) / 5 * 1e9
let ring_current   = -charge / (edge8 - edge3) * 1e6
let ring_period_y  = (edge8_y - edge3_y) / 5 * 1e9
let ring_current_y = -charge_y / (edge8_y - edge3_y) * 1e6
echo \\"ring_period = $&ring_period\\"
echo \\"ring_current = $&ring_current\\"
echo \\"ring_period_y = $&ring_period_y\\"
echo \\"ring_current_y = $&ring_current_y\\"
.endc"}
