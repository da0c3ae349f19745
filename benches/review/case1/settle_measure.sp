* settling measurement on synthetic rails
* ===========================================================================
* settle_measure.sp  Settling measurement on synthetic rails
* ===========================================================================
.param vop=1.15

* rails
bflat  flat  0 v = 0
bstuck stuck 0 v = 0.6
btail  tail  0 v = {vop}*(1 - 0.05*exp(-time/5u))
brc    rc    0 v = {vop}*(1 - exp(-time/1u))
rflat  flat  0 1meg
rstuck stuck 0 1meg
rtail  tail  0 1meg
rrc    rc    0 1meg

.control
set num_threads=1
set rndseed=1
let vop = 1.15
tran 1n 12u 0 1n

* own-mean method, mean over 5 to 6 us
foreach node flat stuck tail rc
  meas tran vmean avg v($node) from=5u to=6u
  let dev = abs(v($node) - vmean)
  let outside = (dev gt 0.01*abs(vmean)) and (time le 6u)
  let tlast = vecmax(time*outside)*1e6
  echo "own_mean $node mean $&vmean settle_us $&tlast"
end

* band method, settled operating point
foreach node flat stuck tail rc
  meas tran vend find v($node) at=6u
  let dev = abs(v($node) - vop)
  let outside = (dev gt 0.01*vop) and (time le 6u)
  let tlast = vecmax(time*outside)*1e6
  let endout = abs(vend - vop) gt 0.01*vop
  if endout
    echo "band $node settle_us none, outside the band at 6 us, fail"
  else
    echo "band $node settle_us $&tlast"
  end
  let outsidefull = dev gt 0.01*vop
  let tfull = vecmax(time*outsidefull)*1e6
  echo "band12 $node last_outside_us $&tfull"
end
.endc
.end
