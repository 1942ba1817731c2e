lunagap startup: settling after a supply ramp, and the largest VCE
* ------------------------------------------------------------------------------
* startup.sp   settling to the regulated trimmed value
* ------------------------------------------------------------------------------
.param tramp = 10u

* supply ramp to {vdd} in {tramp}, 10 ohm source impedance
vsup   vsup  0     dc {vdd} pwl(0 0 {tramp} {vdd})
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

* ramp time and default r3 code, read into the control block
vramp  rnode 0     dc {tramp}
rramp  rnode 0     1meg
vr3default r3dnode 0 dc {r3_default}
rr3default r3dnode 0 1meg

* pacer whose corners bound the step after the start
vpace  pace  0     dc 0 pwl(0 0 1 0)
rpace  pace  0     1meg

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

* validity of the final value
let vref_error_pct = 100 * abs(v(vref) - $target) / $target
let loop_error_mv = 1000 * abs(v(xdut.c1) - v(xdut.c2))
let r3_default = floor(v(r3dnode) + 0.5)
let valid = 1
if abs($r3_code - r3_default) < 0.5
  let final_error_pct = vref_error_pct
  print final_error_pct
  if final_error_pct > 1
    echo "startup: regulated vref is off the target, not a valid final value"
    let valid = 0
  end
else
  * At another r3 code the part trimmed at 27 C sits 1 to 2 % off the target
  * at the temperature ends, which is curvature, so the operating point only
  * has to show a running core: the loop regulates and vref is near target.
  print vref_error_pct loop_error_mv
  if loop_error_mv > 10
    echo "startup: the loop does not regulate, not a valid final value"
    let valid = 0
  end
  if vref_error_pct > 10
    echo "startup: vref is far from the target, not a valid final value"
    let valid = 0
  end
end
set valid = "$&valid"

* steady-state VCE
let vce_dc = vecmax(v(xdut.c1))
if v(xdut.c2) - v(xdut.xcore.xptat_e2) > vce_dc
  let vce_dc = v(xdut.c2) - v(xdut.xcore.xptat_e2)
end
if v(xdut.x) > vce_dc
  let vce_dc = v(xdut.x)
end
set vce_dc = "$&vce_dc"

* window around the regulated state that marks a started core
let x_low = 0.99 * v(xdut.x)
let x_high = 1.01 * v(xdut.x)
let c1_low = 0.99 * v(xdut.c1)
let c1_high = 1.01 * v(xdut.c1)
set x_low = "$&x_low"
set x_high = "$&x_high"
set c1_low = "$&c1_low"
set c1_high = "$&c1_high"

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
* or less until the core has started.
let stop = $ramp + 1.2m
set stop = "$&stop"
let step_max = $ramp / 40
if step_max > 0.5u
  let step_max = 0.5u
end
set step_max = "$&step_max"
let pace_step = 10u

* pacer corners every pace_step from 0 to the end of the run
let corner_count = floor($stop / pace_step) + 1
set corners = ( 0 0 )
let k = 1
while k <= corner_count
  let corner = k * pace_step
  set corners = ( $corners $&corner 0 )
  let k = k + 1
end
alter @vpace[pwl] = [ $corners ]

* The step limit is the transient's tstep, with no tmax, until the core has
* started: Q1's collector and X within 1 % of the regulated state for the last
* 10 us. The run then pauses, and nostepsizelimit lifts the limit to a
* fiftieth of the run. The pacer's corners are breakpoints, after each of
* which ngspice cuts the step, so the step stays under about half of
* pace_step. A core that never starts runs to the end at the small step.
stop when v(xdut.x) > $x_low when v(xdut.x) < $x_high when v(xdut.c1) > $c1_low when v(xdut.c1) < $c1_high

* Every node starts at 0 V, as in a part that has been unpowered. The
* operating point at zero supply left the filter nodes, which only off pass
* gates and capacitors hold, as high as 7.7 V (ff, res and cap wcs, -40 C), and
* the settling time then measured their discharge.
tran $step_max $stop uic

* A swing can pass through the window, so the run goes on 1 us at a time
* until the last 10 us have stayed inside it.
let started = 0
let round = 0
while round < 2000
  let now = time[length(time) - 1]
  if now > $stop - $step_max
    break
  end
  let recent = time ge (now - 10u)
  let away = (v(xdut.x) lt $x_low) | (v(xdut.x) gt $x_high) | (v(xdut.c1) lt $c1_low) | (v(xdut.c1) gt $c1_high)
  if vecmax(recent * away) < 1
    let started = 1
    break
  end
  delete all
  let next = now + 1u
  set next = "$&next"
  stop when time > $next
  resume
  let round = round + 1
end
let started_us = 1e6 * now
print started_us
delete all
if started > 0
  set nostepsizelimit
  resume
end
wrdata startup_vref.txt v(vref)

* Last crossing of the 1 % band around the final value, from the end of the
* ramp. The crossing is interpolated between the samples on either side,
* because the steps after the start are long.
let upper = 1.01 * $final
let lower = 0.99 * $final
let samples = length(time)
let outside = (v(vref) gt upper) | (v(vref) lt lower)
let last = vecmax(outside * vector(samples))
let settle_us = 0
if last >= samples - 1
  let settle_us = 1e6 * ($stop - $ramp)
else
  let edge = upper
  if v(vref)[last] < lower
    let edge = lower
  end
  let crossing = time[last] + (edge - v(vref)[last]) * (time[last + 1] - time[last]) / (v(vref)[last + 1] - v(vref)[last])
  let settle_us = 1e6 * (crossing - $ramp)
end
if settle_us < 0
  let settle_us = 0
end
if $valid < 1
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
