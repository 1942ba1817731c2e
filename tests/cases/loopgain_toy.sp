lunagap loop-gain toy: double injection on a two-pole loop of known margin
* ------------------------------------------------------------------------------
* loopgain_toy.sp   double-injection check on a known two-pole loop
* ------------------------------------------------------------------------------
* Plain ngspice, no PDK: ngspice -b loopgain_toy.sp, from a folder without the
* PDK's .spiceinit. The loop is opened between the second stage (a) and the
* load (b), which are both 200 kohm, so neither side of the break has a low
* impedance and a single voltage or current injection would be wrong.
*
* Closed at the break, the loop gain is
*   T(s) = gm1 R1 gm2 (Ro || Rb) / ((1 + s tau1) (1 + s tau2))
*   T(0) = 10u * 1meg * 100u * 100k = 100 (40.00 dB)
*   tau1 = R1 C1 = 40 us, tau2 = (Ro || Rb) (Co + Cb) = 100k * 2p = 0.2 us
* |T(j wc)| = 1 gives, with u = wc^2,
*   tau1^2 tau2^2 u^2 + (tau1^2 + tau2^2) u + 1 - T(0)^2 = 0
*   u = 5.17714e12, wc = 2.27533e6 rad/s, fc = 362.13 kHz
* and the phase margin is
*   PM = 180 - atan(wc tau1) - atan(wc tau2) = 180 - 89.370 - 24.470 = 66.16 deg
*
* This deck, run with ngspice-45, prints
*   dc_loop_gain_db        40.00    hand value 40.00
*   unity_gain_hz          362.10k  hand value 362.13k
*   phase_margin_deg       66.158   hand value 66.161
*   tv_phase_margin_deg    110.03   voltage injection alone
* so the double injection is within 0.003 deg of the hand value. The voltage
* injection alone reads Tv = 200 / ((1 + s tau1) (1 + s tau2)) + 1, the
* unloaded second stage plus Zo / Zb, and is 44 deg too high.

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------

* first stage, non-inverting, pole at n1
g1     0     n1    b     0     10u
r1     n1    0     1meg
c1     n1    0     40p

* second stage, inverting, drives the break
g2     a     0     n1    0     100u
ro     a     0     200k
co     a     0     1p

* load side of the break
rb     b     0     200k
cb     b     0     1p

* probe, v(b) - v(a) = vprobe, iprobe into a
vprobe b     a     dc 0  ac 1
iprobe 0     a     dc 0  ac 0

.control
set num_threads=1
save v(a) v(b) i(vprobe)

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1m 1g
set voltage_run = $curplot
let tv = -v(a) / v(b)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1m 1g
let into_load = -i(vprobe)
let into_driver = 1 - into_load
let ti = into_driver / into_load

* Middlebrook's general loop gain from the two runs
let tv = {$voltage_run}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)

* ------------------------------------------------------------------------------
* Unity-gain crossing, as in the loop bench
* ------------------------------------------------------------------------------
let f = real(frequency)
let points = length(f)

foreach trace loop_gain tv
  let mag_db = db($trace)
  let phase_deg = 180 / pi * cph($trace)
  let dc_gain_db = mag_db[0]
  let crossings = 0
  let margin = 1e9
  let ugf = 0
  let k = 1
  while k lt points
    if (mag_db[k - 1] gt 0) ne (mag_db[k] gt 0)
      let crossings = crossings + 1
      let share = mag_db[k - 1] / (mag_db[k - 1] - mag_db[k])
      let at_crossing = 180 + phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
      if at_crossing lt margin
        let margin = at_crossing
        let ugf = 10 ^ (log10(f[k - 1]) + share * (log10(f[k]) - log10(f[k - 1])))
      end
    end
    let k = k + 1
  end

  if (real($trace)[0] le 0) | (dc_gain_db le 0) | (crossings eq 0)
    echo "loopgain_toy: $trace has no valid unity-gain crossing"
    let margin = -999
  end

  if $trace eq 'loop_gain'
    let phase_margin_deg = margin
    let unity_gain_hz = ugf
    let dc_loop_gain_db = dc_gain_db
  else
    let tv_phase_margin_deg = margin
  end
end

print dc_loop_gain_db
if phase_margin_deg gt -999
  print unity_gain_hz
end
print phase_margin_deg
print tv_phase_margin_deg

* ------------------------------------------------------------------------------
* Check against the hand value
* ------------------------------------------------------------------------------
let margin_error_deg = abs(phase_margin_deg - 66.16)
print margin_error_deg
if margin_error_deg lt 0.5
  echo "loopgain_toy: pass"
else
  echo "loopgain_toy: FAIL, margin differs from 66.16 deg by more than 0.5 deg"
end
.endc
.end
