lunagap two_point: readings of the two-point curvature trim
* ------------------------------------------------------------------------------
* two_point.sp   27 C code, then vref at every r3 code at 27 C and at t2
* ------------------------------------------------------------------------------
* Run by the two_point command bench, which applies the rule to the readings
* and sweeps temperature at the codes that it picks.

.include $ROOT/bench/core_blocks.inc

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd}
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

.include $ROOT/bench/trim_search.inc
.include $ROOT/bench/two_point_read.inc
.end
