lunagap startup: settling after a supply ramp, and the largest VCE
* ------------------------------------------------------------------------------
* startup.sp   settling to the regulated trimmed value
* ------------------------------------------------------------------------------
.param tramp = 10u

* supply ramp to {vdd} in {tramp}, 10 ohm source impedance
vsup   vsup  0     dc {vdd} pwl(0 0 {tramp} {vdd})
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

* corner temperature and ramp time, read into the control block
btemp  tnode 0     v=temper
rtemp  tnode 0     1meg
vramp  rnode 0     dc {tramp}
rramp  rnode 0     1meg

.control
set num_threads=1
op
let corner_temp = v(tnode)
set corner_temp = "$&corner_temp"
let ramp = v(rnode)
set ramp = "$&ramp"
.endc

.include $ROOT/bench/trim_search.inc

.control
* The final value is the regulated DC state at the trimmed code, at this
* corner and temperature, so a core that never starts cannot pass.
option temp = $corner_temp
op
let final = v(vref)
set final = "$&final"
let final_error_pct = 100 * abs(v(vref) - $target) / $target
print final_error_pct
set final_error_pct = "$&final_error_pct"
let vce_dc = vecmax(v(xdut.c1))
if v(xdut.c2) - v(xdut.xcore.xptat.e2) > vce_dc
  let vce_dc = v(xdut.c2) - v(xdut.xcore.xptat.e2)
end
if v(xdut.xcore.xout.x) > vce_dc
  let vce_dc = v(xdut.xcore.xout.x)
end
set vce_dc = "$&vce_dc"

* code pins rise with the supply
let k = 0
foreach pin vc0 vc1 vc2 vc3 vc4 vc5
  let bit = floor($best / 2^k) - 2 * floor($best / 2^(k + 1))
  if bit > 0
    alter @$pin[pwl] = [ 0 0 $ramp $supply ]
  end
  let k = k + 1
end

let stop = $ramp + 2m
set stop = "$&stop"
tran 0.2u $stop 0 1u

* last time outside 1% of the final value, from the end of the ramp
let outside = (v(vref) gt 1.01 * $final) | (v(vref) lt 0.99 * $final)
let last_out = vecmax(outside * time)
let settle_us = 1e6 * (last_out - $ramp)
if settle_us < 0
  let settle_us = 0
end
if $final_error_pct > 1
  echo "startup: regulated vref is off the target, not a valid final value"
  let settle_us = 1e6 * $stop
end
print settle_us

let vce_q1 = vecmax(v(xdut.c1))
let vce_q2 = vecmax(v(xdut.c2) - v(xdut.xcore.xptat.e2))
let vce_q3 = vecmax(v(xdut.xcore.xout.x))
let vce_max_v = $vce_dc
foreach vce vce_q1 vce_q2 vce_q3
  if $vce > vce_max_v
    let vce_max_v = $vce
  end
end
print vce_max_v
.endc
.end
