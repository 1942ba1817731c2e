lunagap r3_steady: steady VCE of Q3 at every r3 code, R3 bypass at rest
* ------------------------------------------------------------------------------
* r3_steady.sp   Q3 and the R3 bypass at every r3 code
* ------------------------------------------------------------------------------

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd}
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

.include $ROOT/bench/trim_search.inc

.control
set num_threads=1
option temp = $corner_temp

* Q3's base current is read from its schematic units, so the deck runs on the
* schematic core (signoff sim --schematic). Extraction adds capacitance only.

* Results live in the const plot, so they outlive each analysis plot.
setplot const
let code = 0
let bit = 0
let rest = 0
let level = 0
let vce_q3 = -1
let across_mv = 0
let bypass_pa = 0
let ib3_na = 0
let vce_q3_max_v = 0

while code < 32
  let bit = 0
  let rest = code
  while bit < 5
    let level = $supply * (rest - 2 * floor(rest / 2))
    let rest = floor(rest / 2)
    alter vr$&bit dc = $&level
    let bit = bit + 1
  end
  op

  let vce_q3 = v(xdut.x)
  let across_mv = 1000 * (v(xdut.x) - v(xdut.b3))
  let bypass_pa = 1e12 * @r.xdut.xr3sel.xbypass.r1[i]
  let ib3_na = 1e9 * (@q.xdut.xcore.xout.xq3_1.qnpn13g2[ib] + @q.xdut.xcore.xout.xq3_2.qnpn13g2[ib] + @q.xdut.xcore.xout.xq3_3.qnpn13g2[ib] + @q.xdut.xcore.xout.xq3_4.qnpn13g2[ib])
  echo "vce_q3_code_$&code = $&vce_q3"
  echo "bypass_mv_code_$&code = $&across_mv"
  echo "bypass_pa_code_$&code = $&bypass_pa"
  echo "ib3_na_code_$&code = $&ib3_na"
  if vce_q3 > vce_q3_max_v
    let vce_q3_max_v = vce_q3
  end
  let code = code + 1
end
print vce_q3_max_v
.endc
.end
