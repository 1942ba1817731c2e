lunagap leakage: vref shift under a DC load at the pin
* ------------------------------------------------------------------------------
* leakage.sp   DC output resistance of the vref pin
* ------------------------------------------------------------------------------

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd}
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

* leakage drawn from the pin, 0 until the second operating point
iload  vref  0     dc 0

.include $ROOT/bench/trim_search.inc

.control
set num_threads=1
option temp = $corner_temp
op
let unloaded = v(vref)
set unloaded = "$&unloaded"
alter iload dc = 1n
op
let shift_1na_mv = 1000 * ($unloaded - v(vref))
let rout_mohm = shift_1na_mv / 1000 / 1e-9 / 1e6
print shift_1na_mv rout_mohm
.endc
.end
