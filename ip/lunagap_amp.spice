* ------------------------------------------------------------------------------
* lunagap_amp.spice   two-stage Miller error amplifier
* ------------------------------------------------------------------------------
.subckt lunagap_amp vdd vss inp inn out bias

* ------------------------------------------------------------------------------
* tail, twice the core current
* ------------------------------------------------------------------------------
* The tail's gate is tied to pgate in the top cell, so the tail tracks the
* PTAT current. It has a port of its own so that the loop bench can open the
* loop on the pgate side of it, where every feedback path passes the break.
* W/L of 2 against the mirror unit's 1 gives 9 uA, which doubles gm of the
* pair for the 1 kHz PSRR. The small area keeps the load on pgate low, which
* the phase margin at fast_hot needs; the tail needs no matching.
xm_tail  tail  bias  vdd  vdd sg13_hv_pmos w=4u l=2u

* ------------------------------------------------------------------------------
* first stage
* ------------------------------------------------------------------------------
* input pair 40u/10u: 400 um2 each, because its flicker is multiplied by
* the core gain of about 6 at vref
xm_inn   d1    inn   tail vdd sg13_hv_pmos w=40u l=10u
xm_inp   o1    inp   tail vdd sg13_hv_pmos w=40u l=10u
* Load 10u/40u. Its flicker referred to the input falls as 1/L, so it is
* long; d1 sits near 1.1 V at 4.5 uA, which leaves the pair in saturation
* at 125 C, where the input common mode is lowest.
xn_l1    d1    d1    vss  vss sg13_hv_nmos w=10u l=40u
xn_l2    o1    d1    vss  vss sg13_hv_nmos w=10u l=40u

* ------------------------------------------------------------------------------
* second stage, four times the load
* ------------------------------------------------------------------------------
xn_d1    out   o1    vss  vss sg13_hv_nmos w=10u l=40u
xn_d2    out   o1    vss  vss sg13_hv_nmos w=10u l=40u
xn_d3    out   o1    vss  vss sg13_hv_nmos w=10u l=40u
xn_d4    out   o1    vss  vss sg13_hv_nmos w=10u l=40u

* Second-stage pull-up biased as a replica of the first-stage load. Its
* current follows the tail exactly as the driver's does, so a tail change
* moves neither the output current nor the gain.
xn_r1    pb    d1    vss  vss sg13_hv_nmos w=10u l=40u
xn_r2    pb    d1    vss  vss sg13_hv_nmos w=10u l=40u
xm_pb    pb    pb    vdd  vdd sg13_hv_pmos w=10u l=10u
xm_up1   out   pb    vdd  vdd sg13_hv_pmos w=10u l=10u
xm_up2   out   pb    vdd  vdd sg13_hv_pmos w=10u l=10u

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* 41u x 41u cap_cmim, about 2.5 pF: 47.6 deg of phase margin and 51.4 dB of
* PSRR at their worst corners, where 42u gives 50.3 deg and 51.0 dB. The
* series rppd is small, because a nulling resistor near 1/gm of the driver
* lost phase in the loop bench.
xc_m     cz    out   cap_cmim w=41u l=41u
xr_z     o1    cz    vss  rppd w=1u l=2u b=0

* wire loads
cw_tail  tail  vss 6f
cw_d1    d1    vss 6f
cw_o1    o1    vss 8f
cw_pb    pb    vss 6f
cw_out   out   vss 10f
cw_cz    cz    vss 3f
.ends lunagap_amp
