lunagap tc: trim at 27 C at the pin, then -40 to 125 C
* ------------------------------------------------------------------------------
* tc.sp   trim search at 27 C and temperature sweep
* ------------------------------------------------------------------------------

.include $ROOT/bench/core_blocks.inc

* The extracted core is flat, so its inner nets carry flat names (xout_x).
.control
set r3_top = xdut.xcore.xout_x
set r3_base = xdut.xcore.xout_b3
.endc

.include $ROOT/bench/tc_sweep.inc
.end
