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
* W/L of 2 against the mirror unit's 1 gives 9 uA. The small area keeps the
* load on pgate low; the tail needs no matching.
xm_tail  tail  bias  vdd  vdd sg13_hv_pmos w=4u l=2u

* ------------------------------------------------------------------------------
* first stage
* ------------------------------------------------------------------------------
* Input pair 160u/10u: 1600 um2 each, for an amplifier offset of 0.42 mV sigma
* (0.58 mV with 40u/10u, offset.sp), and W/L of 16 near weak inversion, where
* its gm also shrinks the load's share. More area loads c1 and c2 and costs
* phase margin.
xm_inn   d1    inn   tail vdd sg13_hv_pmos w=160u l=10u
xm_inp   o1    inp   tail vdd sg13_hv_pmos w=160u l=10u
* Load 15u/20u. Its offset share falls as 1/L, but a longer load pulls the
* mirror pole at d1 into the loop's crossover and raises d1 above the pair's
* drain headroom at fast, 125 C (an 80u/6u pair over 10u/40u lost the
* operating point there).
xn_l1    d1    d1    vss  vss sg13_hv_nmos w=15u l=20u
xn_l2    o1    d1    vss  vss sg13_hv_nmos w=15u l=20u

* ------------------------------------------------------------------------------
* second stage, four times the load
* ------------------------------------------------------------------------------
xn_d1    out   o1    vss  vss sg13_hv_nmos w=15u l=20u
xn_d2    out   o1    vss  vss sg13_hv_nmos w=15u l=20u
xn_d3    out   o1    vss  vss sg13_hv_nmos w=15u l=20u
xn_d4    out   o1    vss  vss sg13_hv_nmos w=15u l=20u

* Second-stage pull-up biased as a replica of the first-stage load. Its
* current follows the tail exactly as the driver's does, so a tail change
* moves neither the output current nor the gain.
xn_r1    pb    d1    vss  vss sg13_hv_nmos w=15u l=20u
xn_r2    pb    d1    vss  vss sg13_hv_nmos w=15u l=20u
xm_pb    pb    pb    vdd  vdd sg13_hv_pmos w=10u l=10u
xm_up1   out   pb    vdd  vdd sg13_hv_pmos w=10u l=10u
xm_up2   out   pb    vdd  vdd sg13_hv_pmos w=10u l=10u

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* 50u x 50u cap_cmim, about 3.7 pF: 53.7 deg of phase margin at fast, -40 C
* and 54.7 dB of PSRR at slow, 125 C. 48u gave 47.4 deg and 55.7 dB, 52u
* 59.1 deg and 53.8 dB. The series rppd is small, because a nulling resistor
* near 1/gm of the driver lost phase in the loop bench.
xc_m     cz    out   cap_cmim w=50u l=50u
xr_z     o1    cz    vss  rppd w=1u l=2u b=0

* wire loads
cw_tail  tail  vss 6f
cw_d1    d1    vss 6f
cw_o1    o1    vss 8f
cw_pb    pb    vss 6f
cw_out   out   vss 10f
cw_cz    cz    vss 3f
.ends lunagap_amp
