lunagap_trim block bench
* ------------------------------------------------------------------------------
* trim_block.sp   tap selector error, on-resistance and noise
* ------------------------------------------------------------------------------

* The corner's .lib lines, .temp, vdd and corner_temp come from corner.spice
* in the folder the deck is run from.
.include corner.spice
.include ../../ip/lunagap_trim.spice
.include ../../ip/lunagap_filter.spice

.option seed=1
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Tap ladder stand-in
* ------------------------------------------------------------------------------

* The 1 kohm source resistors are noiseless, so the .noise run below shows the
* switches alone.
.subckt tap_source tap step=0
vsource ideal 0 dc {1.0 + step * 1.8m}
rsource ideal tap 1k noisy=0
.ends tap_source

xsource0   tap0   tap_source step=0
xsource1   tap1   tap_source step=1
xsource2   tap2   tap_source step=2
xsource3   tap3   tap_source step=3
xsource4   tap4   tap_source step=4
xsource5   tap5   tap_source step=5
xsource6   tap6   tap_source step=6
xsource7   tap7   tap_source step=7
xsource8   tap8   tap_source step=8
xsource9   tap9   tap_source step=9
xsource10  tap10  tap_source step=10
xsource11  tap11  tap_source step=11
xsource12  tap12  tap_source step=12
xsource13  tap13  tap_source step=13
xsource14  tap14  tap_source step=14
xsource15  tap15  tap_source step=15
xsource16  tap16  tap_source step=16
xsource17  tap17  tap_source step=17
xsource18  tap18  tap_source step=18
xsource19  tap19  tap_source step=19
xsource20  tap20  tap_source step=20
xsource21  tap21  tap_source step=21
xsource22  tap22  tap_source step=22
xsource23  tap23  tap_source step=23
xsource24  tap24  tap_source step=24
xsource25  tap25  tap_source step=25
xsource26  tap26  tap_source step=26
xsource27  tap27  tap_source step=27
xsource28  tap28  tap_source step=28
xsource29  tap29  tap_source step=29
xsource30  tap30  tap_source step=30
xsource31  tap31  tap_source step=31
xsource32  tap32  tap_source step=32
xsource33  tap33  tap_source step=33
xsource34  tap34  tap_source step=34
xsource35  tap35  tap_source step=35
xsource36  tap36  tap_source step=36
xsource37  tap37  tap_source step=37
xsource38  tap38  tap_source step=38
xsource39  tap39  tap_source step=39
xsource40  tap40  tap_source step=40
xsource41  tap41  tap_source step=41
xsource42  tap42  tap_source step=42
xsource43  tap43  tap_source step=43
xsource44  tap44  tap_source step=44
xsource45  tap45  tap_source step=45
xsource46  tap46  tap_source step=46
xsource47  tap47  tap_source step=47
xsource48  tap48  tap_source step=48
xsource49  tap49  tap_source step=49
xsource50  tap50  tap_source step=50
xsource51  tap51  tap_source step=51
xsource52  tap52  tap_source step=52
xsource53  tap53  tap_source step=53
xsource54  tap54  tap_source step=54
xsource55  tap55  tap_source step=55
xsource56  tap56  tap_source step=56
xsource57  tap57  tap_source step=57
xsource58  tap58  tap_source step=58
xsource59  tap59  tap_source step=59
xsource60  tap60  tap_source step=60
xsource61  tap61  tap_source step=61
xsource62  tap62  tap_source step=62
xsource63  tap63  tap_source step=63
xsource64  tap64  tap_source step=64
xsource65  tap65  tap_source step=65
xsource66  tap66  tap_source step=66
xsource67  tap67  tap_source step=67
xsource68  tap68  tap_source step=68
xsource69  tap69  tap_source step=69
xsource70  tap70  tap_source step=70
xsource71  tap71  tap_source step=71
xsource72  tap72  tap_source step=72
xsource73  tap73  tap_source step=73
xsource74  tap74  tap_source step=74
xsource75  tap75  tap_source step=75
xsource76  tap76  tap_source step=76
xsource77  tap77  tap_source step=77
xsource78  tap78  tap_source step=78
xsource79  tap79  tap_source step=79
xsource80  tap80  tap_source step=80
xsource81  tap81  tap_source step=81
xsource82  tap82  tap_source step=82
xsource83  tap83  tap_source step=83
xsource84  tap84  tap_source step=84
xsource85  tap85  tap_source step=85
xsource86  tap86  tap_source step=86
xsource87  tap87  tap_source step=87
xsource88  tap88  tap_source step=88
xsource89  tap89  tap_source step=89
xsource90  tap90  tap_source step=90
xsource91  tap91  tap_source step=91
xsource92  tap92  tap_source step=92
xsource93  tap93  tap_source step=93
xsource94  tap94  tap_source step=94
xsource95  tap95  tap_source step=95
xsource96  tap96  tap_source step=96
xsource97  tap97  tap_source step=97
xsource98  tap98  tap_source step=98
xsource99  tap99  tap_source step=99
xsource100 tap100 tap_source step=100
xsource101 tap101 tap_source step=101
xsource102 tap102 tap_source step=102
xsource103 tap103 tap_source step=103
xsource104 tap104 tap_source step=104
xsource105 tap105 tap_source step=105
xsource106 tap106 tap_source step=106
xsource107 tap107 tap_source step=107
xsource108 tap108 tap_source step=108
xsource109 tap109 tap_source step=109
xsource110 tap110 tap_source step=110
xsource111 tap111 tap_source step=111
xsource112 tap112 tap_source step=112
xsource113 tap113 tap_source step=113
xsource114 tap114 tap_source step=114
xsource115 tap115 tap_source step=115
xsource116 tap116 tap_source step=116
xsource117 tap117 tap_source step=117
xsource118 tap118 tap_source step=118
xsource119 tap119 tap_source step=119
xsource120 tap120 tap_source step=120
xsource121 tap121 tap_source step=121
xsource122 tap122 tap_source step=122
xsource123 tap123 tap_source step=123
xsource124 tap124 tap_source step=124
xsource125 tap125 tap_source step=125
xsource126 tap126 tap_source step=126
xsource127 tap127 tap_source step=127

* ------------------------------------------------------------------------------
* Supply and code pins
* ------------------------------------------------------------------------------

* The DC values set the code for the operating points. The transient steps
* every bit from 0 to 1 at 10 us and back at 50 us, so the code goes 0, 127, 0.
vsupply  vdd    0  dc {vdd}  ac 1
vcode0   drive0 0  dc 0  pulse(0 {vdd} 10u 1u 1u 39u 100u)
vcode1   drive1 0  dc 0  pulse(0 {vdd} 10u 1u 1u 39u 100u)
vcode2   drive2 0  dc 0  pulse(0 {vdd} 10u 1u 1u 39u 100u)
vcode3   drive3 0  dc 0  pulse(0 {vdd} 10u 1u 1u 39u 100u)
vcode4   drive4 0  dc 0  pulse(0 {vdd} 10u 1u 1u 39u 100u)
vcode5   drive5 0  dc 0  pulse(0 {vdd} 10u 1u 1u 39u 100u)
vcode6   drive6 0  dc 0  pulse(0 {vdd} 10u 1u 1u 39u 100u)
rcode0   drive0 code0  1k  noisy=0
rcode1   drive1 code1  1k  noisy=0
rcode2   drive2 code2  1k  noisy=0
rcode3   drive3 code3  1k  noisy=0
rcode4   drive4 code4  1k  noisy=0
rcode5   drive5 code5  1k  noisy=0
rcode6   drive6 code6  1k  noisy=0

* ------------------------------------------------------------------------------
* Selector and filter load
* ------------------------------------------------------------------------------

xtrim vdd 0 code0 code1 code2 code3 code4 code5 code6 tap0 tap1 tap2 tap3 tap4
+ tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41
+ tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53
+ tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 tap63 tap64 tap65
+ tap66 tap67 tap68 tap69 tap70 tap71 tap72 tap73 tap74 tap75 tap76 tap77
+ tap78 tap79 tap80 tap81 tap82 tap83 tap84 tap85 tap86 tap87 tap88 tap89
+ tap90 tap91 tap92 tap93 tap94 tap95 tap96 tap97 tap98 tap99 tap100 tap101
+ tap102 tap103 tap104 tap105 tap106 tap107 tap108 tap109 tap110 tap111 tap112
+ tap113 tap114 tap115 tap116 tap117 tap118 tap119 tap120 tap121 tap122 tap123
+ tap124 tap125 tap126 tap127 out lunagap_trim
xfilter out vref 0 lunagap_filter
cload   vref 0 2p

* Test current for the on-resistance, zero except in the second operating point
itest out 0 dc 0

.control
set num_threads=1

* Results live in the const plot, so they outlive each analysis plot.
setplot const
let supply = 0
let error_max = 0
let error_code = -1
let ron_max = 0
let ron_code = -1
let ron_min = 1e12
let wrong_codes = 0
let itest_a = 100n
let code = 0
let bit = 0
let rest = 0
let level = 0
let value = 0
let ideal = 0
let error = 0
let vout0 = 0
let ron = 0
let error_uv = 0
let ron_kohm = 0
let ron127 = -1
let low_error_uv = 1e9
let high_error_uv = 1e9
let low_ron_kohm = -1
let high_ron_kohm = -1
let thermal = -1
let ratio = -1
let density_100 = -1
let density_100k = -1
let index_100 = 10
let index_100k = 40
let t_up = -1
let t_down = -1
let vout_now = -1

* ------------------------------------------------------------------------------
* DC error and on-resistance for every code
* ------------------------------------------------------------------------------

* The error is out minus the ideal tap source, so it includes the drop that
* leakage makes across the 1 kohm source resistor. The tolerances are tightened
* for the nanovolt-level errors. A failed operating point leaves
* vout_now at -1 and fails the bench.
option reltol=1e-6 vntol=1e-9
op
let supply = v(vdd)
echo "vdd_v = $&supply"
destroy all
while code < 128
  let bit = 0
  let rest = code
  while bit < 7
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let value = level * supply
    alter vcode$&bit dc = $&value
    let bit = bit + 1
  end
  alter itest dc = 0
  let vout_now = -1
  op
  let vout_now = v(out)
  destroy all
  if vout_now = -1
    echo "FAILED operating point, code $&code"
    set bench_failed
  end
  let ideal = 1.0 + code * 1.8m
  let error = vout_now - ideal
  let vout0 = vout_now
  alter itest dc = $&itest_a
  let vout_now = -1
  op
  let vout_now = v(out)
  destroy all
  if vout_now = -1
    echo "FAILED operating point with test current, code $&code"
    set bench_failed
  end
  let ron = (vout0 - vout_now) / itest_a - 1k
  let error_uv = error * 1e6
  let ron_kohm = ron / 1k
  echo "code_{$&code}_error_uv = $&error_uv"
  echo "code_{$&code}_ron_kohm = $&ron_kohm"
  if abs(error) >= abs(error_max)
    let error_max = error
    let error_code = code
  end
  if abs(error) > 0.1m
    let wrong_codes = wrong_codes + 1
  end
  if ron > ron_max
    let ron_max = ron
    let ron_code = code
  end
  if ron < ron_min
    let ron_min = ron
  end
  if ron <= 0
    echo "FAILED code $&code: on-resistance not positive"
    set bench_failed
  end
  let code = code + 1
end
alter itest dc = 0
if code < 128
  echo "FAILED only $&code codes were measured"
  set bench_failed
end
let error_max_uv = error_max * 1e6
let ron_max_kohm = ron_max / 1k
let ron_min_kohm = ron_min / 1k
echo "error_max_uv = $&error_max_uv"
echo "error_max_code = $&error_code"
echo "ron_max_kohm = $&ron_max_kohm"
echo "ron_max_code = $&ron_code"
echo "ron_min_kohm = $&ron_min_kohm"
echo "codes_over_0p1mv = $&wrong_codes"
if wrong_codes > 0
  echo "FAILED $&wrong_codes codes are 0.1 mV or more off their tap"
  set bench_failed
end
if error_code < 0
  echo "FAILED no code error was measured"
  set bench_failed
end

* ------------------------------------------------------------------------------
* Ends of the tap range
* ------------------------------------------------------------------------------

* Over the corners the taps sit anywhere between about 0.9 and 1.35 V, so code 0
* is run again with tap0 at 0.9 V and code 127 with tap127 at 1.35 V, where the
* body effect is largest.
alter v.xsource0.vsource dc = 0.9
alter v.xsource127.vsource dc = 1.35

let bit = 0
while bit < 7
  alter vcode$&bit dc = 0
  let bit = bit + 1
end
let vout_now = -1
op
let vout_now = v(out)
destroy all
let vout0 = vout_now
alter itest dc = $&itest_a
let vout_now = -1
op
let vout_now = v(out)
destroy all
alter itest dc = 0
if vout0 = -1 | vout_now = -1
  echo "FAILED operating point, code 0 at 0.9 V"
  set bench_failed
end
let low_error_uv = (vout0 - 0.9) * 1e6
let low_ron_kohm = ((vout0 - vout_now) / itest_a - 1k) / 1k
echo "code_0_at_0p9v_error_uv = $&low_error_uv"
echo "code_0_at_0p9v_ron_kohm = $&low_ron_kohm"

let bit = 0
while bit < 7
  alter vcode$&bit dc = $&supply
  let bit = bit + 1
end
let vout_now = -1
op
let vout_now = v(out)
destroy all
let vout0 = vout_now
alter itest dc = $&itest_a
let vout_now = -1
op
let vout_now = v(out)
destroy all
alter itest dc = 0
if vout0 = -1 | vout_now = -1
  echo "FAILED operating point, code 127 at 1.35 V"
  set bench_failed
end
let high_error_uv = (vout0 - 1.35) * 1e6
let ron127 = (vout0 - vout_now) / itest_a - 1k
let high_ron_kohm = ron127 / 1k
echo "code_127_at_1p35v_error_uv = $&high_error_uv"
echo "code_127_at_1p35v_ron_kohm = $&high_ron_kohm"
if abs(low_error_uv) > 100 | abs(high_error_uv) > 100
  echo "FAILED an end of the tap range is 0.1 mV or more off its tap"
  set bench_failed
end
if low_ron_kohm <= 0 | high_ron_kohm <= 0
  echo "FAILED on-resistance at an end of the tap range not positive"
  set bench_failed
end

* ------------------------------------------------------------------------------
* Switch noise, code 127 with tap127 at 1.35 V
* ------------------------------------------------------------------------------

* This path has the highest resistance. At 100 Hz the filter input is far
* above it, so out shows the path's own thermal noise, sqrt(4kT R).

* meas does not work on noise plots, so the densities are read at the sweep
* points that fall on 100 Hz and 100 kHz, and the frequencies are checked.
noise v(out) vsupply dec 10 10 1e6
setplot noise1
if abs(frequency[index_100] / 100 - 1) < 1e-6
  let density_100 = onoise_spectrum[index_100]
end
if abs(frequency[index_100k] / 100e3 - 1) < 1e-6
  let density_100k = onoise_spectrum[index_100k]
end
if density_100 = -1
  echo "FAILED noise density at 100 Hz not found"
  set bench_failed
end
if density_100k = -1
  echo "FAILED noise density at 100 kHz not found"
  set bench_failed
end
let kelvin = 273.15 + corner_temp
if ron127 > 0
  let thermal = sqrt(4 * 1.380649e-23 * kelvin * ron127)
end
if thermal > 0 & density_100 > 0
  let ratio = density_100 / thermal
end
let density_100_nv = density_100 * 1e9
let density_100k_nv = density_100k * 1e9
let thermal_nv = thermal * 1e9
echo "noise_code127_100hz_nv = $&density_100_nv"
echo "noise_code127_100khz_nv = $&density_100k_nv"
echo "noise_thermal_expected_nv = $&thermal_nv"
echo "noise_to_thermal_ratio = $&ratio"
if density_100 <= 0
  echo "FAILED switch noise is not positive"
  set bench_failed
end
if ratio <= 0 | ratio > 1.5
  echo "FAILED switch noise is missing or well above the path's thermal noise"
  set bench_failed
end
destroy all

* ------------------------------------------------------------------------------
* Code step 0 to 127 and back
* ------------------------------------------------------------------------------

option reltol=1e-4 vntol=1e-6 abstol=1e-12
alter v.xsource0.vsource dc = 1.0
alter v.xsource127.vsource dc = 1.2286
let bit = 0
while bit < 7
  alter vcode$&bit dc = 0
  let bit = bit + 1
end
save out
tran 50n 90u
let mid_swing = 1.0 + 63.5 * 1.8m
meas tran t_up when v(out)=$&mid_swing rise=1
meas tran t_down when v(out)=$&mid_swing fall=1
if t_up = -1
  echo "FAILED out never rose through mid-swing"
  set bench_failed
end
if t_down = -1
  echo "FAILED out never fell through mid-swing"
  set bench_failed
end
let delay_up_us = (t_up - 10u) * 1e6
let delay_down_us = (t_down - 50u) * 1e6
echo "step_up_delay_us = $&delay_up_us"
echo "step_down_delay_us = $&delay_down_us"

if $?bench_failed
  echo "bench_status = fail"
  quit 1
end
echo "bench_status = pass"
quit 0
.endc
.end
