* ------------------------------------------------------------------------------
* tc_sweep.inc   supply, trim search and temperature sweep of the tc decks
* ------------------------------------------------------------------------------

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd}
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

.include $ROOT/bench/trim_search.inc

.control
set num_threads=1
let vref_27c_v = v(vref)
let vref_error_mv = 1000 * abs(v(vref) - $target)
echo "code = $best"
print vref_27c_v vref_error_mv
set trim_plot = $curplot

* Temperature sweeps at the trimmed code, with the drop across R3. A sweep
* carries its solution from point to point, where each operating point starts
* again from zero. The two parts sit either side of the trim's own 27 C point,
* and the cold part runs down from 25 C, whose first solution costs a fifth
* of one at -40 C. The sweep sets each point's temperature itself, and the
* circuit's own is put back to the corner's, as signoff expects of a run at
* that corner.
option temp = $corner_temp
dc temp 25 -40 -5
if length(v(vref)) ne 14
  echo "tc: error: the cold sweep holds no 14 points"
  quit 2
end

* cold part, written in rising order
let sweep_temp = vector(14)
let sweep_vref = vector(14)
let r3_drop = vector(14)
let index = 0
while index < 14
  let sweep_temp[index] = -40 + 5 * index
  let sweep_vref[index] = v(vref)[13 - index]
  let r3_drop[index] = v(xdut.x)[13 - index] - v(xdut.b3)[13 - index]
  let index = index + 1
end
setscale sweep_temp
set wr_singlescale
set wr_vecnames
set appendwrite
wrdata tc_sweep.txt sweep_vref
wrdata bow_sweep.txt r3_drop
unset wr_vecnames

* the trim's own point
setplot $trim_plot
let sweep_temp = 27
setscale sweep_temp
let r3_drop = v(xdut.x) - v(xdut.b3)
wrdata tc_sweep.txt v(vref)
wrdata bow_sweep.txt r3_drop

* hot part
dc temp 30 125 5
let r3_drop = v(xdut.x) - v(xdut.b3)
wrdata tc_sweep.txt v(vref)
wrdata bow_sweep.txt r3_drop
.endc
