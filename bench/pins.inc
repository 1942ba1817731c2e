* ------------------------------------------------------------------------------
* pins.inc   code pins, device under test and vref load
* ------------------------------------------------------------------------------
* Needs the supply node vdd, fed by the deck through its own source, and the
* parameter vdd.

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
vc6    c6s   0     dc 0 pwl(0 0 1 0)
rc0    c0s   code0 1k
rc1    c1s   code1 1k
rc2    c2s   code2 1k
rc3    c3s   code3 1k
rc4    c4s   code4 1k
rc5    c5s   code5 1k
rc6    c6s   code6 1k

* curvature code pins at r3_code, the specification's mode at its default
.param r3_default = 5
.param r3_code = {r3_default}
.param r3_bit0 = {vdd * (r3_code - 2 * floor(r3_code / 2))}
.param r3_bit1 = {vdd * (floor(r3_code / 2) - 2 * floor(r3_code / 4))}
.param r3_bit2 = {vdd * (floor(r3_code / 4) - 2 * floor(r3_code / 8))}
.param r3_bit3 = {vdd * (floor(r3_code / 8) - 2 * floor(r3_code / 16))}
.param r3_bit4 = {vdd * (floor(r3_code / 16) - 2 * floor(r3_code / 32))}
vr0    r0s   0     dc {r3_bit0} pwl(0 {r3_bit0} 1 {r3_bit0})
vr1    r1s   0     dc {r3_bit1} pwl(0 {r3_bit1} 1 {r3_bit1})
vr2    r2s   0     dc {r3_bit2} pwl(0 {r3_bit2} 1 {r3_bit2})
vr3    r3s   0     dc {r3_bit3} pwl(0 {r3_bit3} 1 {r3_bit3})
vr4    r4s   0     dc {r3_bit4} pwl(0 {r3_bit4} 1 {r3_bit4})
rr0    r0s   r3code0 1k
rr1    r1s   r3code1 1k
rr2    r2s   r3code2 1k
rr3    r3s   r3code3 1k
rr4    r4s   r3code4 1k

* r3_code, read into the control blocks
vr3code r3node 0   dc {r3_code}
rr3code r3node 0   1meg

xdut   vdd 0 vref code0 code1 code2 code3 code4 code5 code6
+      r3code0 r3code1 r3code2 r3code3 r3code4 lunagap
cload  vref  0     2p
