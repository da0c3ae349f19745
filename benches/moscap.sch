v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* moscap.sch  Small-signal capacitance of the MOS capacitor array
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -400 -120 0 0 {name=Vtop value="dc \{vbias\} ac 1" savecurrent=false}
C {lab_pin.sym} -400 -150 0 0 {name=l1 lab=top}
C {gnd.sym} -400 -90 0 0 {name=l2 lab=0}
C {vsource.sym} -280 -120 0 0 {name=Vramp value="pwl(0 \{vbias - vswing / 2\} \{tramp\} \{vbias + vswing / 2\})" savecurrent=false}
C {lab_pin.sym} -280 -150 0 0 {name=l3 lab=ramp}
C {gnd.sym} -280 -90 0 0 {name=l4 lab=0}
C {signoff/moscap_array_4x4_n6x2p5.sym} 0 -120 0 0 {name=xcap}
C {lab_pin.sym} -60 -120 0 0 {name=l5 lab=top}
C {gnd.sym} -60 -100 0 0 {name=l6 lab=0}
C {signoff/moscap_array_4x4_n6x2p5.sym} 0 0 0 0 {name=xramp}
C {lab_pin.sym} -60 0 0 0 {name=l7 lab=ramp}
C {gnd.sym} -60 20 0 0 {name=l8 lab=0}
C {code_shown.sym} -400 80 0 0 {name=control only_toplevel=false value=".param vdd=1.8
.param vbias=1.15
.param vswing=0.05
.param tramp=50n
.control
set num_threads=1

* capacitance from the admittance at 1 MHz
ac lin 1 1meg 1meg
let moscap_capacitance = -imag(i(vtop)) / (2 * pi * 1e6) * 1e15
echo \\"moscap_capacitance = $&moscap_capacitance\\"

* The second copy is charged by a slow ramp through the bias point, and
* C = I / (dV/dt) in the middle fifth checks the figure above.
tran 0.1n 50n
meas tran v_early find v(ramp) at=20n
meas tran v_late find v(ramp) at=30n
meas tran i_ramp avg i(vramp) from=20n to=30n
let moscap_ramp_capacitance = -i_ramp * 10e-9 / (v_late - v_early) * 1e15
echo \\"moscap_ramp_capacitance = $&moscap_ramp_capacitance\\"
.endc"}
