lunagap trim: every code at 27 C
* ------------------------------------------------------------------------------
* trim.sp   step and range of the 128 trim codes at 27 C
* ------------------------------------------------------------------------------
* The selector and the filter carry no DC current, so the 128 taps of one
* solution are the 128 codes' vref. The pin is read at both ends of the range;
* the selector's decoding of every code is the trim block bench's.

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd}
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

.control
set num_threads=1
* the step is PTAT, so it is judged at 27 C at every corner
option temp = 27
let supply = @vsup[dc]
set supply = "$&supply"

* code 0, every tap of the string
op
let taps = vector(128)
let index = 0
while index < 127
  set name = "$&index"
  let taps[index] = v(xdut.tap$name)
  let index = index + 1
end
let taps[127] = v(xdut.top)
let pin_error_mv = 1000 * abs(v(vref) - taps[0])
set tap_plot = $curplot

* code 127 at the pin
foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
  alter $pin dc = $supply
end
op
let end_error = 1000 * abs(v(vref) - {$tap_plot}.taps[127])
set end_error = "$&end_error"
setplot $tap_plot
if $end_error > pin_error_mv
  let pin_error_mv = $end_error
end

* A wrong tap at the pin is a step off, 1.7 mV or more.
print pin_error_mv
if pin_error_mv > 0.1
  echo "trim: error: vref at an end code is $&pin_error_mv mV off its tap"
  quit 2
end

* curve for the datasheet, one line a code
compose trim_code start=0 stop=127 step=1
setscale trim_code
let trim_vref = taps
set wr_singlescale
set wr_vecnames
wrdata trim_curve.txt trim_vref

let steps_mv = 1000 * (taps[1,127] - taps[0,126])
let step_max_mv = vecmax(steps_mv)
let step_min_mv = vecmin(steps_mv)
let range_mv = 1000 * (taps[127] - taps[0])
let vref_code64_v = taps[64]
print vref_code64_v step_max_mv step_min_mv range_mv
if step_min_mv <= 0
  echo "trim: error: a code does not raise vref"
  quit 2
end
.endc
.end
