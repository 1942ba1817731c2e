lunagap psrr: supply rejection at the trimmed code
* ------------------------------------------------------------------------------
* psrr.sp   supply rejection at 1 kHz
* ------------------------------------------------------------------------------

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd} ac 1
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

.include $ROOT/bench/trim_search.inc

.control
set num_threads=1
option temp = $corner_temp
ac dec 20 10 1e6
let rejection = vdb(vdd) - vdb(vref)
meas ac psrr_1k_db find rejection at=1e3

* curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr_curve.txt rejection
.endc
.end
