* ------------------------------------------------------------------------------
* two_point_read.inc   readings of the two-point trim at 27 C and at T2
* ------------------------------------------------------------------------------
* Needs pins.inc and trim_search.inc before it: the 27 C code is trimmed at the
* default r3 code and applied. Echoes one line a reading, as a tester logs
* them: vref at the r3 codes of the rule (READ_CODES of lunagap/two_point.py),
* and the step to the next code at the default r3 code, at 27 C and at the
* second temperature t2. The rule takes vref as straight between the r3 codes
* read. Against readings at all 32 codes this moved the gap by at most 4.2 uV at
* tt and 8.4 uV at slow_cold, a hundredth of its change a code, and no choice
* (signoff sim bench/corners.toml two_point_every_code, extracted core).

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
  foreach r3 0 5 31
    let k = 0
    foreach pin vr0 vr1 vr2 vr3 vr4
      let level = $supply * (floor($r3 / 2^k) - 2 * floor($r3 / 2^(k + 1)))
      alter $pin dc = $&level
      let k = k + 1
    end
    op
    let reading = v(vref)
    echo "reading vref $insertion $r3 $&reading"

    * step at the trim's r3 code, from the reading kept in its own plot
    if $r3 = $r3_code
      set reading_plot = $curplot
      set main = $next
      let k = 0
      foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
        let level = $supply * (floor($main / 2^k) - 2 * floor($main / 2^(k + 1)))
        alter $pin dc = $&level
        let k = k + 1
      end
      op
      let step = v(vref) - {$reading_plot}.reading
      echo "reading step $insertion $&step"
      set main = $best
      let k = 0
      foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
        let level = $supply * (floor($main / 2^k) - 2 * floor($main / 2^(k + 1)))
        alter $pin dc = $&level
        let k = k + 1
      end
    end
  end
end
.endc
