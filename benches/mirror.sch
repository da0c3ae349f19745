v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* mirror.sch  Current ratio of the mirrors at equal drain voltages
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {signoff/mirror_pfet_01v8_1to1_u2_w2_l2.sym} 0 0 0 0 {name=xload}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=in1}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=out1}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=vdd}
C {signoff/mirror_nfet_01v8_1to4_u1_w2_l2.sym} 300 0 0 0 {name=xbias}
C {lab_pin.sym} 240 0 0 0 {name=l5 lab=in4}
C {lab_pin.sym} 240 20 0 0 {name=l6 lab=out4}
C {lab_pin.sym} 240 40 0 0 {name=l7 lab=0}
C {lab_pin.sym} 240 60 0 0 {name=l8 lab=0}
C {code_shown.sym} -400 160 0 0 {name=control only_toplevel=false value=".param vdd=1.8

* Each output is held at its input's voltage, and its current is read
* through a zero-volt source.
Vdd vdd 0 \{vdd\}
Iin1 in1 0 5u
Eout1 hold1 0 in1 0 1
Vout1 out1 hold1 0
Iin4 vdd in4 2u
Eout4 hold4 0 in4 0 1
Vout4 hold4 out4 0

.control
set num_threads=1
op
let load = (i(vout1) / 5u - 1) * 100
let bias = (i(vout4) / 8u - 1) * 100
echo \\"mirror_ratio = $&load\\"
echo \\"mirror_ratio = $&bias\\"
echo \\"ratio_1to1 = $&load\\"
echo \\"ratio_1to4 = $&bias\\"
.endc"}
