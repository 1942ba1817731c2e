lunagap tc on the schematic core: trim at 27 C at the pin, then -40 to 125 C
* ------------------------------------------------------------------------------
* tc_schematic.sp   tc deck for signoff sim --schematic (make corners)
* ------------------------------------------------------------------------------
* The schematic core keeps its hierarchy, so R3's ends are xout.x and xout.b3;
* bench/tc.sp names the flat nets of the extracted core.

.include $ROOT/bench/core_blocks.inc

.control
set r3_top = xdut.xcore.xout.x
set r3_base = xdut.xcore.xout.b3
.endc

.include $ROOT/bench/tc_sweep.inc
.end
