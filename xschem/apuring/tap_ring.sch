v {xschem version=3.4.7 file_version=1.2
* ===========================================================================
* tap_ring.sch  p-tap or n-tap guard ring
* ===========================================================================
}
G {}
K {}
V {}
S {}
E {}
T {The ring is a well or substrate tie only: no device.} -40 -60 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 1 {name=p1 lab=TAP}
