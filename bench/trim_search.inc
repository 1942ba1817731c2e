* ------------------------------------------------------------------------------
* trim_search.inc   27 C trim search at the vref pin
* ------------------------------------------------------------------------------
* Needs code pin sources vc0 to vc6 (0 V or the supply), the node r3node of
* pins.inc and the node vref. Leaves the trimmed code applied, the circuit at
* 27 C, the code in $best and the corner temperature in $corner_temp. A
* trim_code of 0 to 127 applies that code in place of the search (make
* corners TRIM=N).

* corner temperature, read before the trim moves to 27 C
btemp  tnode 0     v=temper
rtemp  tnode 0     1meg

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
op
let corner_temp = v(tnode)
set corner_temp = "$&corner_temp"

option temp = 27
op
let supply = v(vsup)
set supply = "$&supply"
let target = v(target)
set target = "$&target"

* The codes are read through nodes, whose solved levels can miss the integer by
* a few ulp, so they are rounded before the tests.
let fixed_read = v(fixed)
let fixed = v(fixed)
let code_error = abs(fixed - floor(fixed + 0.5))
let fixed = floor(fixed + 0.5)
let bad = 0
if fixed > 127
  let bad = 1
end
if code_error > 1e-6
  let bad = 1
end
if bad > 0
  echo "trim: error: trim_code $&fixed_read is not a code from 0 to 127"
  quit 2
end
set fixed_code = "$&fixed"
let r3_read = v(r3node)
let r3_code = v(r3node)
let code_error = abs(r3_code - floor(r3_code + 0.5))
let r3_code = floor(r3_code + 0.5)
if r3_code < 0
  let bad = 1
end
if r3_code > 31
  let bad = 1
end
if code_error > 1e-6
  let bad = 1
end
if bad > 0
  echo "trim: error: r3_code $&r3_read is not a code from 0 to 31"
  quit 2
end
set r3_code = "$&r3_code"

* untrimmed reference at the middle code, the first step of the search
let k = 0
foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
  let level = $supply * (floor(64 / 2^k) - 2 * floor(64 / 2^(k + 1)))
  alter $pin dc = $&level
  let k = k + 1
end
op
let vref_code64_v = v(vref)
print vref_code64_v

* A fixed code skips the search.
set best = $fixed_code
if $fixed_code < 0
  * successive approximation, six more steps
  set code = 0
  if v(vref) <= $target
    set code = 64
  end
  foreach bit 32 16 8 4 2 1
    let trial = $code + $bit
    set trial = "$&trial"
    let k = 0
    foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
      let level = $supply * (floor($trial / 2^k) - 2 * floor($trial / 2^(k + 1)))
      alter $pin dc = $&level
      let k = k + 1
    end
    op
    if v(vref) <= $target
      set code = $trial
    end
  end

  * neighbour check
  set best = $code
  let upper = $code + 1
  if upper < 128
    set upper = "$&upper"
    let k = 0
    foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
      let level = $supply * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
      alter $pin dc = $&level
      let k = k + 1
    end
    op
    let below = abs(v(vref) - $target)
    set below = "$&below"
    let k = 0
    foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
      let level = $supply * (floor($upper / 2^k) - 2 * floor($upper / 2^(k + 1)))
      alter $pin dc = $&level
      let k = k + 1
    end
    op
    if abs(v(vref) - $target) < $below
      set best = $upper
    end
  end
end

* trimmed code applied
let k = 0
foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
  let level = $supply * (floor($best / 2^k) - 2 * floor($best / 2^(k + 1)))
  alter $pin dc = $&level
  let k = k + 1
end
op
.endc
