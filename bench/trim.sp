lunagap trim: every code at 27 C
* ------------------------------------------------------------------------------
* trim.sp   step and range of the 128 trim codes at 27 C
* ------------------------------------------------------------------------------

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd}
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

.control
set num_threads=1
* the step is PTAT, so it is judged at 27 C at every corner
option temp = 27
op
let supply = v(vsup)
set supply = "$&supply"

* curve for the datasheet, one line a code
set wr_singlescale
set wr_vecnames
set appendwrite

* vref relative to 1 V in mV keeps the echoed digits
set step_max = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82 83 84 85 86 87 88 89 90 91 92 93 94 95 96 97 98 99 100 101 102 103 104 105 106 107 108 109 110 111 112 113 114 115 116 117 118 119 120 121 122 123 124 125 126 127
  let k = 0
  foreach pin vc0 vc1 vc2 vc3 vc4 vc5 vc6
    let level = $supply * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    alter $pin dc = $&level
    let k = k + 1
  end
  op
  let now = 1000 * (v(vref) - 1)

  * datasheet curve
  let trim_code = $code
  setscale trim_code
  wrdata trim_curve.txt v(vref)
  unset wr_vecnames

  if $code = 0
    set first = "$&now"
  else
    let step = now - $last
    if step > $step_max
      set step_max = "$&step"
    end
    if step <= 0
      echo "trim: code $code does not raise vref"
      set step_max = 1e3
    end
  end
  if $code = 64
    let vref_code64_v = v(vref)
    print vref_code64_v
  end
  set last = "$&now"
end
let range_mv = $last - $first
let step_max_mv = $step_max
print step_max_mv range_mv
.endc
.end
