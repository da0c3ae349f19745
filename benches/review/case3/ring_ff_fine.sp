* nine-stage lvt ring on a fixed rail, ff, fine steps
* ===========================================================================
* ring_ff_fine.sp  Nine-stage lvt ring on a fixed rail, ff, fine steps
* ===========================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vrail=1.0

.subckt inv in out vr
xp out in vr vr sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
xn out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends

* rail
vr vr 0 {vrail}

* ring
x1 n1 n2 vr inv
x2 n2 n3 vr inv
x3 n3 n4 vr inv
x4 n4 n5 vr inv
x5 n5 n6 vr inv
x6 n6 n7 vr inv
x7 n7 n8 vr inv
x8 n8 n9 vr inv
x9 n9 n1 vr inv
.ic v(n1)=0 v(n2)={vrail}

.options reltol=1e-4 method=gear
.control
set num_threads=1
set rndseed=1
foreach vrv 0.72 0.74 0.76 0.78
  foreach tv 0 115 125
    reset
    alterparam vrail = $vrv
    reset
    option temp = $tv
    tran 2p 200n 0 5p uic
    let vhalf = $vrv/2
    meas tran ta when v(n1)=vhalf rise=6
    meas tran tb when v(n1)=vhalf rise=16
    meas tran iavg avg i(vr) from=ta to=tb
    let pns = (tb - ta)/10*1e9
    let iua = -iavg*1e6
    echo "res $vrv $tv $&pns $&iua"
  end
end
.endc
.end
