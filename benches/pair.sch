v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* pair.sch  Offset of the matched pairs at equal drain currents
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {signoff/matched_pair_nfet_01v8_abba_u2_w2_l1.sym} 0 0 0 0 {name=xota}
C {lab_pin.sym} -60 0 0 0 {name=l1 lab=na}
C {lab_pin.sym} -60 20 0 0 {name=l2 lab=nb}
C {lab_pin.sym} -60 40 0 0 {name=l3 lab=na}
C {lab_pin.sym} -60 60 0 0 {name=l4 lab=nb}
C {lab_pin.sym} -60 80 0 0 {name=l5 lab=0}
C {lab_pin.sym} -60 100 0 0 {name=l6 lab=0}
C {signoff/matched_pair_pfet_01v8_abab_u1_w1p08_l0p25.sym} 300 0 0 0 {name=xsmall}
C {lab_pin.sym} 240 0 0 0 {name=l7 lab=pa}
C {lab_pin.sym} 240 20 0 0 {name=l8 lab=pb}
C {lab_pin.sym} 240 40 0 0 {name=l9 lab=pa}
C {lab_pin.sym} 240 60 0 0 {name=l10 lab=pb}
C {lab_pin.sym} 240 80 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 240 100 0 0 {name=l12 lab=vdd}
C {code_shown.sym} -400 160 0 0 {name=control only_toplevel=false value=".param vdd=1.8

* Each side is diode-connected and carries 5 uA, so the gate voltage
* difference is the offset at equal drain currents.
Vdd vdd 0 \{vdd\}
Ina vdd na 5u
Inb vdd nb 5u
Ipa pa 0 5u
Ipb pb 0 5u

.control
set num_threads=1
op
let ota = (v(na) - v(nb)) * 1e3
let small = (v(pa) - v(pb)) * 1e3
echo \\"pair_offset = $&ota\\"
echo \\"pair_offset = $&small\\"
echo \\"offset_ota = $&ota\\"
.endc"}
