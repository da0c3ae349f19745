* divide-by-two state across two START runs, tt 27 C
* ===========================================================================
* divider_state.sp  Divide-by-two state across two START runs, tt 27 C
* ===========================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ring_40.inc
.include ring_41.inc

* rail and power-on reset
vreg vreg 0 1.15
vpor por 0 pwl (0 0 5n 0 5.1n 1.15)

* reset while START is low, at rail level
brst_40 rst_40 0 v = min(v(por), v(start_40)*1.15/1.8)
brst_41 rst_41 0 v = min(v(por), v(start_41)*1.15/1.8)

* dividers, Q is CLK
xfree_40 ring_40 qn_free_40 por    0 0 vreg vreg q_free_40 qn_free_40 sky130_fd_sc_hd__dfrbp_1
xfree_41 ring_41 qn_free_41 por    0 0 vreg vreg q_free_41 qn_free_41 sky130_fd_sc_hd__dfrbp_1
xrst_40  ring_40 qn_rst_40  rst_40 0 0 vreg vreg q_rst_40  qn_rst_40  sky130_fd_sc_hd__dfrbp_1
xrst_41  ring_41 qn_rst_41  rst_41 0 0 vreg vreg q_rst_41  qn_rst_41  sky130_fd_sc_hd__dfrbp_1

.control
set num_threads=1
set rndseed=1
tran 20p 2.5u 0 50p

* second run, n = 32
foreach first 40 41
  meas tran ts when v(start_$first)=0.9 rise=2
  meas tran edge63 when v(ring_$first)=0.575 rise=63 td=ts
  meas tran edge64 when v(ring_$first)=0.575 rise=64 td=ts
  meas tran free32 when v(q_free_$first)=0.575 rise=32 td=ts
  meas tran rst32 when v(q_rst_$first)=0.575 rise=32 td=ts
  let td_free = (free32 - ts)*1e9
  let td_rst = (rst32 - ts)*1e9
  let e63 = (edge63 - ts)*1e9
  let e64 = (edge64 - ts)*1e9
  echo "first_run_edges $first ring63_ns $&e63 ring64_ns $&e64 td_free_ns $&td_free td_reset_ns $&td_rst"
end
.endc
.end
