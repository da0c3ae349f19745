* one lvt nfet diode plus xhigh_po drop, ss
* ===========================================================================
* alt_ss.sp  One lvt nfet diode plus xhigh_po drop, ss
* ===========================================================================
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.param rlen=150

vdd vdd 0 1.8

* constant bias, ideal
ic vdd topc 0.5u
xrc topc midc 0 sky130_fd_pr__res_xhigh_po w=0.35 l={rlen}
xnc midc midc 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2

* PTAT-like bias, ideal, 1.7 times its 27 C value at 125 C
bp vdd topp i = 0.5u*(1 + 7.14e-3*(temper - 27))
xrp topp midp 0 sky130_fd_pr__res_xhigh_po w=0.35 l={rlen}
xnp midp midp 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2

* constant bias, ideal resistor with the xhigh_po body card's tc1 and tc2
it vdd topt 0.5u
rt topt midt 1.106meg tc1=-2.47e-3 tc2=2.7e-6
xnt midt midt 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
.options tnom=25

.control
set num_threads=1
set rndseed=1
foreach len 100 150 200
  reset
  alterparam rlen = $len
  reset
  dc temp -40 125 1
  foreach node topc topp topt
    meas dc vm40 find v($node) at=-40
    meas dc v27 find v($node) at=27
    meas dc v125 find v($node) at=125
    meas dc v0 find v($node) at=0
    meas dc v90 find v($node) at=90
    let slope = (v90 - v0)/90*1000
    echo "alt $node len $len vm40 $&vm40 v27 $&v27 v125 $&v125 slope_mv_k $&slope"
  end
end
.endc
.end
