lunagap offset: amplifier input offset and untrimmed vref at the operating point
* ------------------------------------------------------------------------------
* offset.sp   amplifier offset as v(c2) - v(c1), code 64
* ------------------------------------------------------------------------------
* The loop forces c2 onto c1 up to the amplifier's input offset, so their
* difference is that offset. Probes the schematic core (--schematic).

.include $ROOT/bench/core_blocks.inc

* supply, 10 ohm source impedance
vsup   vsup  0     dc {vdd}
rsup   vsup  vdd   10
.include $ROOT/bench/pins.inc

.control
set num_threads=1
option temp = 27
op
let supply = v(vsup)
alter vc6 dc = $&supply
op
let vos_mv = 1000 * (v(xdut.c2) - v(xdut.c1))
let vref_code64_v = v(vref)
print vos_mv vref_code64_v
.endc
.end
