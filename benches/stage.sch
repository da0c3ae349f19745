v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* stage.sch  Threshold and delay bench of the ring stages
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 -300 0 0 {name=Vreg value="\{vrail\}" savecurrent=false}
N -700 -330 -700 -350 {lab=vreg}
C {lab_pin.sym} -700 -350 0 0 {name=l1 lab=vreg}
N -700 -270 -700 -250 {lab=0}
C {gnd.sym} -700 -250 0 0 {name=l2 lab=0}
C {vsource.sym} -580 -300 0 0 {name=Vstart value="\{vdd\}" savecurrent=false}
N -580 -330 -580 -350 {lab=start}
C {lab_pin.sym} -580 -350 0 0 {name=l3 lab=start}
N -580 -270 -580 -250 {lab=0}
C {gnd.sym} -580 -250 0 0 {name=l4 lab=0}
C {vsource.sym} -460 -300 0 0 {name=Vsweep value="0" savecurrent=false}
N -460 -330 -460 -350 {lab=sweep}
C {lab_pin.sym} -460 -350 0 0 {name=l5 lab=sweep}
N -460 -270 -460 -250 {lab=0}
C {gnd.sym} -460 -250 0 0 {name=l6 lab=0}
C {vsource.sym} -340 -300 0 0 {name=Vdrive value="pulse(0 \{vrail\} 1n 200p 200p 10n 40n)" savecurrent=false}
N -340 -330 -340 -350 {lab=drive}
C {lab_pin.sym} -340 -350 0 0 {name=l7 lab=drive}
N -340 -270 -340 -250 {lab=0}
C {gnd.sym} -340 -250 0 0 {name=l8 lab=0}
C {signoff/inv_stage_n0p42x1p8_p1x1p8.sym} 0 -320 0 0 {name=xinv}
N -60 -320 -80 -320 {lab=sweep}
C {lab_pin.sym} -80 -320 0 0 {name=l9 lab=sweep}
N -60 -300 -80 -300 {lab=vreg}
C {lab_pin.sym} -80 -300 0 0 {name=l10 lab=vreg}
N -60 -280 -80 -280 {lab=0}
N -80 -280 -80 -260 {lab=0}
C {gnd.sym} -80 -260 0 0 {name=l11 lab=0}
N 60 -320 80 -320 {lab=inv_out}
C {lab_pin.sym} 80 -320 2 0 {name=l12 lab=inv_out}
C {signoff/nand_stage_n0p84x1p8_p0p84x1p8.sym} 0 -180 0 0 {name=xnand}
N -60 -180 -80 -180 {lab=sweep}
C {lab_pin.sym} -80 -180 0 0 {name=l13 lab=sweep}
N -60 -160 -80 -160 {lab=start}
C {lab_pin.sym} -80 -160 0 0 {name=l14 lab=start}
N -60 -140 -80 -140 {lab=vreg}
C {lab_pin.sym} -80 -140 0 0 {name=l15 lab=vreg}
N -60 -120 -80 -120 {lab=0}
N -80 -120 -80 -100 {lab=0}
C {gnd.sym} -80 -100 0 0 {name=l16 lab=0}
N 60 -180 80 -180 {lab=nand_out}
C {lab_pin.sym} 80 -180 2 0 {name=l17 lab=nand_out}
C {signoff/nand_stage_n0p84x1p8_p0p84x1p8_y.sym} 240 -180 0 0 {name=xnand_y}
N 180 -180 160 -180 {lab=sweep}
C {lab_pin.sym} 160 -180 0 0 {name=l30 lab=sweep}
N 180 -160 160 -160 {lab=start}
C {lab_pin.sym} 160 -160 0 0 {name=l31 lab=start}
N 180 -140 160 -140 {lab=vreg}
C {lab_pin.sym} 160 -140 0 0 {name=l32 lab=vreg}
N 180 -120 160 -120 {lab=0}
N 160 -120 160 -100 {lab=0}
C {gnd.sym} 160 -100 0 0 {name=l33 lab=0}
N 300 -180 320 -180 {lab=nand_y_out}
C {lab_pin.sym} 320 -180 2 0 {name=l34 lab=nand_y_out}
C {signoff/inv_stage_n0p42x1p8_p1x1p8.sym} 0 0 0 0 {name=xshape}
N -60 0 -80 0 {lab=drive}
C {lab_pin.sym} -80 0 0 0 {name=l18 lab=drive}
N -60 20 -80 20 {lab=vreg}
C {lab_pin.sym} -80 20 0 0 {name=l19 lab=vreg}
N -60 40 -80 40 {lab=0}
N -80 40 -80 60 {lab=0}
C {gnd.sym} -80 60 0 0 {name=l20 lab=0}
N 60 0 120 0 {lab=dut_in}
N 120 0 180 0 {lab=dut_in}
C {lab_pin.sym} 120 0 0 0 {name=l21 lab=dut_in}
C {signoff/inv_stage_n0p42x1p8_p1x1p8.sym} 240 0 0 0 {name=xdut}
N 180 20 160 20 {lab=vreg}
C {lab_pin.sym} 160 20 0 0 {name=l23 lab=vreg}
N 180 40 160 40 {lab=0}
N 160 40 160 60 {lab=0}
C {gnd.sym} 160 60 0 0 {name=l24 lab=0}
N 300 0 360 0 {lab=dut_out}
N 360 0 420 0 {lab=dut_out}
C {lab_pin.sym} 360 0 0 0 {name=l25 lab=dut_out}
C {signoff/inv_stage_n0p42x1p8_p1x1p8.sym} 480 0 0 0 {name=xload}
N 420 20 400 20 {lab=vreg}
C {lab_pin.sym} 400 20 0 0 {name=l27 lab=vreg}
N 420 40 400 40 {lab=0}
N 400 40 400 60 {lab=0}
C {gnd.sym} 400 60 0 0 {name=l28 lab=0}
N 540 0 560 0 {lab=load_out}
C {lab_pin.sym} 560 0 2 0 {name=l29 lab=load_out}
C {code_shown.sym} -700 120 0 0 {name=control only_toplevel=false value=".param vdd=1.8
.param vrail=1.15
.control
set num_threads=1

* rail
op
let rail = v(vreg)
let half = rail / 2
set rail = \\"$&rail\\"
set half = \\"$&half\\"

* switching thresholds
* A failed meas leaves its vector as it was, so each one starts at -1
* and a value still below zero stops the run.
dc vsweep 0 $rail 1m
let inv_switch    = -1
let nand_switch   = -1
let nand_y_switch = -1
meas dc inv_switch    when v(inv_out)=v(sweep)
meas dc nand_switch   when v(nand_out)=v(sweep)
meas dc nand_y_switch when v(nand_y_out)=v(sweep)
if inv_switch < 0 | nand_switch < 0 | nand_y_switch < 0
  echo \\"Error: a stage never crossed its input in the sweep\\"
  quit 1
end
let inv_threshold    = inv_switch / $rail
let nand_threshold   = nand_switch / $rail
let nand_threshold_y = nand_y_switch / $rail
echo \\"inv_threshold = $&inv_threshold\\"
echo \\"nand_threshold = $&nand_threshold\\"
echo \\"nand_threshold_y = $&nand_threshold_y\\"

* stage delay
tran 10p 24n
let delay_fall = -1
let delay_rise = -1
meas tran delay_fall trig v(dut_in) val=$half rise=1 targ v(dut_out) val=$half fall=1
meas tran delay_rise trig v(dut_in) val=$half fall=1 targ v(dut_out) val=$half rise=1
if delay_fall < 0 | delay_rise < 0
  echo \\"Error: the stage under test did not switch both ways\\"
  quit 1
end
let stage_delay = (delay_fall + delay_rise) / 2 * 1e12
echo \\"stage_delay = $&stage_delay\\"
.endc"}
