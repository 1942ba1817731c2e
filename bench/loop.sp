lunagap loop: phase margin of the regulation loop by double injection
* ------------------------------------------------------------------------------
* loop.sp   regulation loop gain and phase margin
* ------------------------------------------------------------------------------
* The blocks are placed one by one, wired as in the top cell, so that the loop
* can be opened between the amplifier output (amp_out) and pgate. The probe is
* a 0 V series source and a 0 A shunt source, so the operating point is the
* regulated one. Two AC runs inject a voltage and then a current, and the loop
* gain is Middlebrook's general loop gain
*   T = (Tv Ti - 1) / (Tv + Ti + 2),  Tv = -v(amp_out) / v(pgate),
*   Ti = i(into the amplifier output) / i(into pgate),
* which needs neither side of the break to be a low impedance (R. D.
* Middlebrook, "Measurement of loop gain in feedback systems", International
* Journal of Electronics, 1975). The same code on a loop of known margin is
* tests/cases/loopgain_toy.sp.
*
* The amplifier's tail gate stays on the pgate side of the break, so the tail
* path, which forms a loop of its own through the amplifier output, is opened
* too and T holds every feedback path of the reference.

.include $ROOT/ip/lunagap_core.spice

* ------------------------------------------------------------------------------
* Supply and pins
* ------------------------------------------------------------------------------

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd}
rsup   vsup  vdd   10

* code pins at code 0, 1 kohm to 0 V, because the code moves only vref and the
* trim string hangs off the cascoded output branch outside the loop
rc0    code0 0     1k
rc1    code1 0     1k
rc2    code2 0     1k
rc3    code3 0     1k
rc4    code4 0     1k
rc5    code5 0     1k
rc6    code6 0     1k

* curvature code at its default 5, 1 kohm to the supply or to 0 V
rr0    r3code0 vdd 1k
rr1    r3code1 0   1k
rr2    r3code2 vdd 1k
rr3    r3code3 0   1k
rr4    r3code4 0   1k

cload  vref  0     2p

* ------------------------------------------------------------------------------
* Blocks, wired as the top cell
* ------------------------------------------------------------------------------

xstart vdd 0 pgate top lunagap_startup
xamp   vdd 0 c2 c1 amp_out pgate lunagap_amp
xcore  vdd 0 pgate pcas c1 c2 top tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44
+ tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56
+ tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65 tap66 tap67 tap68
+ tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77 tap78 tap79 tap80
+ tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89 tap90 tap91 tap92
+ tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101 tap102 tap103 tap104
+ tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112 tap113 tap114 tap115
+ tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123 tap124 tap125 tap126
+ x r3tap1 r3tap2 r3tap3 r3tap4 r3tap5 r3tap6 r3tap7 r3tap8 r3tap9 r3tap10
+ r3tap11 r3tap12 r3tap13 r3tap14 r3tap15 r3tap16 r3tap17 r3tap18 r3tap19
+ r3tap20 r3tap21 r3tap22 r3tap23 r3tap24 r3tap25 r3tap26 r3tap27 r3tap28
+ r3tap29 r3tap30 b3 b3 lunagap_core
xtrim  vdd 0 code0 code1 code2 code3 code4 code5 code6 tap0 tap1 tap2 tap3
+ tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28
+ tap29 tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40
+ tap41 tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52
+ tap53 tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64
+ tap65 tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76
+ tap77 tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88
+ tap89 tap90 tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100
+ tap101 tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111
+ tap112 tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122
+ tap123 tap124 tap125 tap126 top sel lunagap_trim
xr3sel vdd 0 r3code0 r3code1 r3code2 r3code3 r3code4 x r3tap1 r3tap2 r3tap3
+ r3tap4 r3tap5 r3tap6 r3tap7 r3tap8 r3tap9 r3tap10 r3tap11 r3tap12 r3tap13
+ r3tap14 r3tap15 r3tap16 r3tap17 r3tap18 r3tap19 r3tap20 r3tap21 r3tap22
+ r3tap23 r3tap24 r3tap25 r3tap26 r3tap27 r3tap28 r3tap29 r3tap30 b3 b3
+ lunagap_r3sel
xfilt  sel vref 0 lunagap_filter

* wire loads of the top cell
cw_sel  sel  0     10f
cw_vref vref 0     10f

* ------------------------------------------------------------------------------
* Probe
* ------------------------------------------------------------------------------

* v(pgate) - v(amp_out) = vprobe, iprobe into amp_out
vprobe pgate amp_out dc 0  ac 1
iprobe 0     amp_out dc 0  ac 0

.control
set num_threads=1
save v(amp_out) v(pgate) v(c1) i(vprobe)

* A core that sits at zero current still solves, so the operating point is
* checked before any figure is taken from it.
op
let vbe_q1_v = v(c1)
print vbe_q1_v
set core_on = 1
if vbe_q1_v lt 0.4
  echo "loop: the core is not running (v(c1) below 0.4 V), no loop to measure"
  set core_on = 0
end

* voltage injection
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1m 1g
set voltage_run = $curplot
let tv = -v(amp_out) / v(pgate)

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1m 1g
let into_load = -i(vprobe)
let into_driver = 1 - into_load
let ti = into_driver / into_load

let tv = {$voltage_run}.tv
let loop_gain = (tv * ti - 1) / (tv + ti + 2)

* ------------------------------------------------------------------------------
* Sign, DC gain and unity-gain crossing
* ------------------------------------------------------------------------------
* T is the signal that returns to the break with its sign inverted, so a
* negative feedback loop has T real and positive at 1 mHz (phase near 0 deg).
* A negative real part there is positive feedback at DC and fails the row.
let f = real(frequency)
let points = length(f)
let mag_db = db(loop_gain)
let phase_deg = 180 / pi * cph(loop_gain)
let dc_loop_gain_db = mag_db[0]
let dc_real = real(loop_gain)[0]
print dc_loop_gain_db

* Where the gain crosses 0 dB more than once, the crossing with the least
* margin is taken. The phase is continuous from 1 mHz, so a phase that has
* passed -180 deg once is never read as margin again.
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

set valid = $core_on
if dc_real le 0
  echo "loop: T at 1 mHz has a negative real part, positive feedback at DC at this break"
  set valid = 0
end
if dc_loop_gain_db le 0
  echo "loop: T at 1 mHz is not above 0 dB"
  set valid = 0
end
if crossings eq 0
  echo "loop: T never crosses 0 dB between 1 mHz and 1 GHz"
  set valid = 0
end

if $valid eq 1
  let unity_gain_hz = ugf
  let phase_margin_deg = margin
  print unity_gain_hz
else
  if crossings gt 0
    let phase_at_crossing = margin - 180
    echo "loop: for diagnosis only, T crosses 0 dB at $&ugf Hz with its phase, continuous from 1 mHz, at $&phase_at_crossing deg"
  end
  let phase_margin_deg = -999
end
print phase_margin_deg
.endc
.end
