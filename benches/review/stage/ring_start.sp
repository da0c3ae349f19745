* ring of the starting stage sizes on a fixed 1.15 V rail, tt
* ===========================================================================
* ring_start.sp  Starting stage sizes as a five-stage ring
* ===========================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* stages at the sign-off sizes, no wiring
.subckt inv a y vr vs
xn y a vs vs sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1.8
xp y a vr vr sky130_fd_pr__pfet_01v8_lvt w=1.0 l=1.8
.ends
.subckt nand a start y vr vs
xn1 mid a vs vs sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1.8
xn2 y start mid vs sky130_fd_pr__nfet_01v8_lvt w=0.84 l=1.8
xp1 y a vr vr sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.8
xp2 y start vr vr sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1.8
.ends

vreg vreg 0 1.15
vstart start 0 pwl(0 0 1n 0 1.1n 1.8)
x0 n5 start n1 vreg 0 nand
x1 n1 n2 vreg 0 inv
x2 n2 n3 vreg 0 inv
x3 n3 n4 vreg 0 inv
x4 n4 n5 vreg 0 inv

.control
set num_threads=1
tran 20p 300n
meas tran edge3 when v(n1)=0.575 rise=3
meas tran edge8 when v(n1)=0.575 rise=8
meas tran current avg i(vreg) from=100n to=300n
let period_ns = (edge8 - edge3) / 5 * 1e9
let current_ua = -current * 1e6
echo "period_ns = $&period_ns"
echo "current_ua = $&current_ua"
.endc
.end
