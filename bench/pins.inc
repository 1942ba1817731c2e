* ------------------------------------------------------------------------------
* pins.inc   code pins, device under test and vref load
* ------------------------------------------------------------------------------
* Needs the supply node vdd, fed by the deck through its own source.

* levels above the leaf blocks
.include $ROOT/ip/lunagap_core.spice
.include $ROOT/ip/lunagap.spice

* code pins, 1 kohm source impedance; the pwl is set only by the start-up deck
vc0    c0s   0     dc 0 pwl(0 0 1 0)
vc1    c1s   0     dc 0 pwl(0 0 1 0)
vc2    c2s   0     dc 0 pwl(0 0 1 0)
vc3    c3s   0     dc 0 pwl(0 0 1 0)
vc4    c4s   0     dc 0 pwl(0 0 1 0)
vc5    c5s   0     dc 0 pwl(0 0 1 0)
rc0    c0s   code0 1k
rc1    c1s   code1 1k
rc2    c2s   code2 1k
rc3    c3s   code3 1k
rc4    c4s   code4 1k
rc5    c5s   code5 1k

xdut   vdd 0 vref code0 code1 code2 code3 code4 code5 lunagap
cload  vref  0     2p
