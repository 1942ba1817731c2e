lunagap tc: trim at 27 C at the pin, then -40 to 125 C
* ------------------------------------------------------------------------------
* tc.sp   trim search at 27 C and temperature sweep
* ------------------------------------------------------------------------------
* X and the base of Q3 are nets of the top cell, so the deck serves the
* extracted core and the schematic core (--schematic) alike.

.include $ROOT/bench/core_blocks.inc
.include $ROOT/bench/tc_sweep.inc
.end
