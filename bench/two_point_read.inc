* ------------------------------------------------------------------------------
* two_point_read.inc   readings of the two-point trim at 27 C and at T2
* ------------------------------------------------------------------------------
* Needs pins.inc and trim_search.inc before it: the 27 C code is trimmed at the
* default r3 code and applied. Echoes one line a reading, as a tester logs
* them: the step to the next code, then vref at every r3 code, at 27 C and at
* the second temperature t2.

.param t2 = 125
vt2    t2node 0    dc {t2}
rt2    t2node 0    1meg

.control
set num_threads=1
set numdgt=10
let t2 = v(t2node)
set t2 = "$&t2"
let next = $best + 1
if next > 127
  echo "two_point: error: the 27 C code $best has no code above it to read the step"
  quit 2
end
set next = "$&next"
echo "reading code27 $best"

foreach insertion 27 $t2
  option temp = $insertion
  set r3 = $r3_code
  let k = 0
  foreach pin vr0 vr1 vr2 vr3 vr4
    let level = $supply * (floor($r3 / 2^k) - 2 * floor($r3 / 2^(k + 1)))
    alter $pin dc = $&level
    let k = k + 1
  end
  set main = $next
  let k = 0
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let level = $supply * (floor($main / 2^k) - 2 * floor($main / 2^(k + 1)))
    alter $pin dc = $&level
    let k = k + 1
  end
  op
  let upper = v(vref)
  set upper = "$&upper"
  set main = $best
  let k = 0
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let level = $supply * (floor($main / 2^k) - 2 * floor($main / 2^(k + 1)))
    alter $pin dc = $&level
    let k = k + 1
  end
  op
  let step = $upper - v(vref)
  echo "reading step $insertion $&step"
  foreach r3 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let k = 0
    foreach pin vr0 vr1 vr2 vr3 vr4
      let level = $supply * (floor($r3 / 2^k) - 2 * floor($r3 / 2^(k + 1)))
      alter $pin dc = $&level
      let k = k + 1
    end
    op
    let level = v(vref)
    echo "reading vref $insertion $r3 $&level"
  end
end
.endc
