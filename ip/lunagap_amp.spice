* ------------------------------------------------------------------------------
* lunagap_amp.spice   two-stage Miller error amplifier
* ------------------------------------------------------------------------------
.subckt lunagap_amp vdd vss inp inn out

* ------------------------------------------------------------------------------
* tail, a copy of the core current
* ------------------------------------------------------------------------------
* The tail's gate is the output, which the loop holds at the core's pgate, so
* the tail tracks the PTAT current. It is a source, not the output's load.
xm_tail  tail  out   vdd  vdd sg13_hv_pmos w=10u l=10u

* ------------------------------------------------------------------------------
* first stage
* ------------------------------------------------------------------------------
* input pair 40u/10u: 400 um2 each, because its flicker is multiplied by
* the core gain of about 6 at vref; gm/ID near 10 /V at 2.25 uA
xm_inn   d1    inn   tail vdd sg13_hv_pmos w=40u l=10u
xm_inp   o1    inp   tail vdd sg13_hv_pmos w=40u l=10u
* load 10u/40u: strong inversion and low gm, so its flicker referred to the
* input stays under that of the pair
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
* 28u x 28u cap_cmim, about 1.2 pF, with a nulling rppd near 1/gm of the driver
xc_m     cz    out   cap_cmim w=28u l=28u
xr_z     o1    cz    vss  rppd w=0.5u l=10u b=2

* wire loads
cw_tail  tail  vss 6f
cw_d1    d1    vss 6f
cw_o1    o1    vss 8f
cw_pb    pb    vss 6f
cw_out   out   vss 10f
cw_cz    cz    vss 3f
.ends lunagap_amp
