lunagap tc: trim at 27 C at the pin, then -40 to 125 C
* ------------------------------------------------------------------------------
* tc.sp   trim search at 27 C and temperature sweep
* ------------------------------------------------------------------------------

* ends of R3 for the bow sweep
.control
set r3_top = xdut.xcore.xout.x
set r3_base = xdut.xcore.xout.b3
.endc

.include $ROOT/bench/tc_sweep.inc
.end
