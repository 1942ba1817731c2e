* ------------------------------------------------------------------------------
* tc_sweep.inc   supply, trim search and temperature sweep of the tc decks
* ------------------------------------------------------------------------------

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd}
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

* one-point sweep that writes the temperature beside vref
vtsweep tsweep 0 0
rtsweep tsweep 0 1meg

.include $ROOT/bench/trim_search.inc

.control
set num_threads=1
let vref_27c_v = v(vref)
let vref_error_mv = 1000 * abs(v(vref) - $target)
echo "code = $best"
print vref_27c_v vref_error_mv

* temperature sweep at the trimmed code, with the drop across R3
set wr_singlescale
set wr_vecnames
set appendwrite
foreach t -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $t
  dc vtsweep $t $t 1
  wrdata tc_sweep.txt v(vref)
  let r3_drop = v(xdut.x) - v(xdut.b3)
  wrdata bow_sweep.txt r3_drop
  unset wr_vecnames
end
.endc
