* ------------------------------------------------------------------------------
* trim_search.inc   27 C trim search at the vref pin
* ------------------------------------------------------------------------------
* Needs code pin sources vc0 to vc5 (0 V or the supply) and the node vref.
* Leaves the trimmed code applied, the circuit at 27 C, the code in $best and
* the corner temperature in $corner_temp.

* corner temperature, read before the trim moves to 27 C
btemp  tnode 0     v=temper
rtemp  tnode 0     1meg

* datasheet target of the trimmed reference, read through a node
.param vref_target = 1.0340
vtarget target 0 dc {vref_target}
rtarget target 0 1meg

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

* successive approximation, six steps
set code = 0
foreach bit 32 16 8 4 2 1
  let trial = $code + $bit
  set trial = "$&trial"
  let k = 0
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5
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
if upper < 64
  set upper = "$&upper"
  let k = 0
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5
    let level = $supply * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    alter $pin dc = $&level
    let k = k + 1
  end
  op
  let below = abs(v(vref) - $target)
  set below = "$&below"
  let k = 0
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5
    let level = $supply * (floor($upper / 2^k) - 2 * floor($upper / 2^(k + 1)))
    alter $pin dc = $&level
    let k = k + 1
  end
  op
  if abs(v(vref) - $target) < $below
    set best = $upper
  end
end

* trimmed code applied
let k = 0
foreach pin vc0 vc1 vc2 vc3 vc4 vc5
  let level = $supply * (floor($best / 2^k) - 2 * floor($best / 2^(k + 1)))
  alter $pin dc = $&level
  let k = k + 1
end
op
.endc
