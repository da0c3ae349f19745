v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* dnw_ring.sch  Deep n-well tub with its tap rings
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The tub ties its deep n-well and its isolated p-well only: no device.} -40 -60 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=TUB}
C {iopin.sym} 0 40 0 1 {name=p2 lab=WELL}
