lunagap supply: idle current after start-up
* ------------------------------------------------------------------------------
* supply.sp   supply current from a transient after start-up
* ------------------------------------------------------------------------------

* 10 us supply ramp, 10 ohm source impedance
vsup   vsup  0     dc {vdd} pwl(0 0 10u {vdd})
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

.control
set num_threads=1
* code 0; the code pins carry no DC current
tran 1u 2m
meas tran iavg avg i(vsup) from=1.8m to=2m
let idd_ua = -1e6 * iavg
print idd_ua
.endc
.end
