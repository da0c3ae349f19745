v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tap_ring_n_20x10.sch  Sign-off wrapper, written by wrappers.tcl
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
C {apuring/tap_ring.sym} 0 0 0 0 {name=x1}
N -60 0 -100 0 {lab=VREG}
C {iopin.sym} -100 0 0 1 {name=p1 lab=VREG}
