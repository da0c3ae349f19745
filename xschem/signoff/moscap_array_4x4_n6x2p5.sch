v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* moscap_array_4x4_n6x2p5.sch  Sign-off schematic, written by wrappers.tcl
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=TOP}
C {iopin.sym} -200 40 0 0 {name=p2 lab=BOT}
C {apuring/moscap_array.tcl(4,4)} 0 0 0 0 {name=x1 w=6 l=2.5}
C {lab_pin.sym} 80 0 0 1 {name=l1 lab=TOP}
C {lab_pin.sym} 80 20 0 1 {name=l2 lab=BOT}
