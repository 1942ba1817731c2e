* ------------------------------------------------------------------------------
* trim_search.inc   27 C trim search from the string's taps
* ------------------------------------------------------------------------------
* Needs code pin sources vc0 to vc6, the supply source vsup, the node r3node of
* pins.inc and the node vref. Leaves the trimmed code applied, the circuit at
* 27 C, the code in $best and the corner temperature in $corner_temp. A
* trim_code of 0 to 127 applies that code in place of the search (make
* corners TRIM=N).
*
* The selector and the filter carry no DC current, so every code's vref is
* present as a tap voltage in one solution. The search reads the taps at code
* 64 and confirms the chosen code at the pin, two solutions in all, because
* every operating point of the whole reference starts again from zero.

* datasheet target of the trimmed reference, read through a node
.param vref_target = 1.0340
vtarget target 0 dc {vref_target}
rtarget target 0 1meg

* fixed code, -1 for the search
.param trim_code = -1
vtrimcode fixed 0 dc {trim_code}
rtrimcode fixed 0 1meg

.control
set num_threads=1

* corner temperature from the header's .temp, before the trim moves to 27 C
set corner_temp = $temp
option temp = 27

* pin levels and codes, read from the sources without a solution
let supply = @vsup[dc]
set supply = "$&supply"
let target = @vtarget[dc]
set target = "$&target"

* The codes are rounded before the tests, so a level a few ulp off the
* integer still reads as its code.
let fixed_read = @vtrimcode[dc]
let fixed = floor(fixed_read + 0.5)
let bad = 0
if fixed > 127
  let bad = 1
end
if fixed < -1
  let bad = 1
end
if abs(fixed_read - fixed) > 1e-6
  let bad = 1
end
if bad > 0
  echo "trim: error: trim_code $&fixed_read is not a code from 0 to 127"
  quit 2
end
set fixed_code = "$&fixed"
let r3_read = @vr3code[dc]
let r3_code = floor(r3_read + 0.5)
if r3_code < 0
  let bad = 1
end
if r3_code > 31
  let bad = 1
end
if abs(r3_read - r3_code) > 1e-6
  let bad = 1
end
if bad > 0
  echo "trim: error: r3_code $&r3_read is not a code from 0 to 31"
  quit 2
end
set r3_code = "$&r3_code"

* untrimmed reference at code 64, with every tap of the string
set probe = 64
if $fixed_code >= 0
  set probe = $fixed_code
end
let k = 0
foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
  let level = $supply * (floor($probe / 2^k) - 2 * floor($probe / 2^(k + 1)))
  alter $pin dc = $&level
  let k = k + 1
end
op
let taps = vector(128)
let index = 0
while index < 127
  set name = "$&index"
  let taps[index] = v(xdut.tap$name)
  let index = index + 1
end
let taps[127] = v(xdut.top)
let vref_code64_v = taps[64]
print vref_code64_v
set tap_plot = $curplot

* the taps must rise with the code, or a count of taps is not a code
let rise = taps[1,127] - taps[0,126]
if vecmin(rise) <= 0
  echo "trim: error: the string's taps do not rise with the code"
  quit 2
end

* A fixed code skips the search.
set best = $fixed_code
if $fixed_code < 0
  * largest code at or under the target, then the code above when it lands nearer
  let below = taps le $target
  let code = mean(below) * length(below) - 1
  if code < 0
    let code = 0
  end
  if code < 127
    if abs(taps[code + 1] - $target) < abs(taps[code] - $target)
      let code = code + 1
    end
  end
  set best = "$&code"
end

* trimmed code applied and confirmed at the pin
if $best ne $probe
  let k = 0
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let level = $supply * (floor($best / 2^k) - 2 * floor($best / 2^(k + 1)))
    alter $pin dc = $&level
    let k = k + 1
  end
  op
end
* A wrong tap at the pin is a step off, 1.7 mV or more. The taps stay in the
* plot of their own solution.
let pin_error = abs(v(vref) - {$tap_plot}.taps[$best])
if pin_error > 1e-4
  echo "trim: error: vref at code $best is $&pin_error V off its tap"
  quit 2
end
.endc
