lunagap startup: settling after a supply ramp, and the largest VCE
* ------------------------------------------------------------------------------
* startup.sp   settling to the regulated trimmed value
* ------------------------------------------------------------------------------
.param tramp = 10u

* supply ramp to {vdd} in {tramp}, 10 ohm source impedance
vsup   vsup  0     dc {vdd} pwl(0 0 {tramp} {vdd})
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

* ramp time, read into the control block
vramp  rnode 0     dc {tramp}
rramp  rnode 0     1meg

.include $ROOT/bench/trim_search.inc

.control
set num_threads=1
let ramp = v(rnode)
set ramp = "$&ramp"

* The final value is the regulated DC state at the trimmed code, at this
* corner and temperature, so a core that never starts cannot pass.
option temp = $corner_temp
op
let final = v(vref)
set final = "$&final"

* regulated value and transient for the datasheet
set wr_singlescale
set wr_vecnames
wrdata startup_final.txt v(vref)

let final_error_pct = 100 * abs(v(vref) - $target) / $target
print final_error_pct
set final_error_pct = "$&final_error_pct"
let vce_dc = vecmax(v(xdut.c1))
if v(xdut.c2) - v(xdut.xcore.xptat_e2) > vce_dc
  let vce_dc = v(xdut.c2) - v(xdut.xcore.xptat_e2)
end
if v(xdut.x) > vce_dc
  let vce_dc = v(xdut.x)
end
set vce_dc = "$&vce_dc"

* code pins rise with the supply
let bit = floor($best / 1) - 2 * floor($best / 2)
if bit > 0
  alter @vc0[pwl] = [ 0 0 $ramp $supply ]
end
let bit = floor($best / 2) - 2 * floor($best / 4)
if bit > 0
  alter @vc1[pwl] = [ 0 0 $ramp $supply ]
end
let bit = floor($best / 4) - 2 * floor($best / 8)
if bit > 0
  alter @vc2[pwl] = [ 0 0 $ramp $supply ]
end
let bit = floor($best / 8) - 2 * floor($best / 16)
if bit > 0
  alter @vc3[pwl] = [ 0 0 $ramp $supply ]
end
let bit = floor($best / 16) - 2 * floor($best / 32)
if bit > 0
  alter @vc4[pwl] = [ 0 0 $ramp $supply ]
end
let bit = floor($best / 32) - 2 * floor($best / 64)
if bit > 0
  alter @vc5[pwl] = [ 0 0 $ramp $supply ]
end
let bit = floor($best / 64) - 2 * floor($best / 128)
if bit > 0
  alter @vc6[pwl] = [ 0 0 $ramp $supply ]
end

* curvature code pins rise with the supply as well
let bit = floor($r3_code / 1) - 2 * floor($r3_code / 2)
if bit > 0
  alter @vr0[pwl] = [ 0 0 $ramp $supply ]
end
let bit = floor($r3_code / 2) - 2 * floor($r3_code / 4)
if bit > 0
  alter @vr1[pwl] = [ 0 0 $ramp $supply ]
end
let bit = floor($r3_code / 4) - 2 * floor($r3_code / 8)
if bit > 0
  alter @vr2[pwl] = [ 0 0 $ramp $supply ]
end
let bit = floor($r3_code / 8) - 2 * floor($r3_code / 16)
if bit > 0
  alter @vr3[pwl] = [ 0 0 $ramp $supply ]
end
let bit = floor($r3_code / 16) - 2 * floor($r3_code / 32)
if bit > 0
  alter @vr4[pwl] = [ 0 0 $ramp $supply ]
end

* 1.2 ms after the ramp shows that vref stays settled. A 10 us ramp at
* -40 C stops the solver on Q1 near 0.3 V unless the step is held under
* a fortieth of the ramp. With a 1 us step the 1 ms ramp at -40 C and
* slow_cold stopped it on Q1 near 1.5 V, where the loop takes over from the
* start-up, after small changes to the filter, so the step is held at 0.5 us
* or less.
let stop = $ramp + 1.2m
set stop = "$&stop"
let step_max = $ramp / 40
if step_max > 0.5u
  let step_max = 0.5u
end
set step_max = "$&step_max"

* Every node starts at 0 V, as in a part that has been unpowered. The
* operating point at zero supply left the filter nodes, which only off pass
* gates and capacitors hold, as high as 7.7 V (ff, res and cap wcs, -40 C), and
* the settling time then measured their discharge.
tran 0.1u $stop 0 $step_max uic
wrdata startup_vref.txt v(vref)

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
let vce_q2 = vecmax(v(xdut.c2) - v(xdut.xcore.xptat_e2))
let vce_q3 = vecmax(v(xdut.x))
let vce_max_v = $vce_dc
foreach vce vce_q1 vce_q2 vce_q3
  if $vce > vce_max_v
    let vce_max_v = $vce
  end
end
print vce_max_v
.endc
.end
