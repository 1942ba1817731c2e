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
* Input pair 1280u/5u: 6400 um2 each at W/L 256, near weak inversion (gm/ID
* 17.5 at fast, 125 C, against 7.7 for 160u/10u, loop.sp operating point), so
* its gm also cuts the load's share (gm_load/gm_pair 0.22 against 0.48). With
* the load below it gives an offset of 0.179 mV sigma (offset.sp, 30 samples
* at tt; 0.418 mV with 160u/10u). Its 11.7 pF on each of c1 and c2 (4.7 pF
* with 160u/10u) sets the Miller capacitor below. 2560u/2.5u, the same area,
* gave 0.186 mV: the kit's 3 nm length mismatch grows at the shorter length.
xm_inn   d1    inn   tail vdd sg13_hv_pmos w=1280u l=5u
xm_inp   o1    inp   tail vdd sg13_hv_pmos w=1280u l=5u
* Load 20u/25u. Its offset share falls as 1/L at a fixed W/L: 0.202 mV with
* 15u/20u under this pair (offset.sp, tt). W/L stays at 0.8, because loads of
* W/L 0.6 or less (15u/25u, 15u/30u, 10u/20u) left the loop deck without a
* converged operating point at 125 C. d1 is 0.957 V at fast, 125 C, 3.0 V,
* 0.49 V of drain headroom over the pair's saturation voltage (loop.sp).
xn_l1    d1    d1    vss  vss sg13_hv_nmos w=20u l=25u
xn_l2    o1    d1    vss  vss sg13_hv_nmos w=20u l=25u

* ------------------------------------------------------------------------------
* second stage, four times the load
* ------------------------------------------------------------------------------
* Drivers and replicas are the load's unit, so that o1 sits at d1: mean offset
* -0.008 mV over the 30 samples at tt (offset.sp).
xn_d1    out   o1    vss  vss sg13_hv_nmos w=20u l=25u
xn_d2    out   o1    vss  vss sg13_hv_nmos w=20u l=25u
xn_d3    out   o1    vss  vss sg13_hv_nmos w=20u l=25u
xn_d4    out   o1    vss  vss sg13_hv_nmos w=20u l=25u

* Second-stage pull-up biased as a replica of the first-stage load. Its
* current follows the tail exactly as the driver's does, so a tail change
* moves neither the output current nor the gain.
xn_r1    pb    d1    vss  vss sg13_hv_nmos w=20u l=25u
xn_r2    pb    d1    vss  vss sg13_hv_nmos w=20u l=25u
xm_pb    pb    pb    vdd  vdd sg13_hv_pmos w=10u l=10u
xm_up1   out   pb    vdd  vdd sg13_hv_pmos w=10u l=10u
xm_up2   out   pb    vdd  vdd sg13_hv_pmos w=10u l=10u

* ------------------------------------------------------------------------------
* Miller compensation
* ------------------------------------------------------------------------------
* 85u x 85u cap_cmim, about 10.7 pF, for the larger pair's input capacitance
* on c1 and c2: 62.6 deg of phase margin at fast, -40 C, 3.6 V (loop.sp) and
* 68.7 dB of PSRR at slow_cold (psrr.sp), the worst of tt, slow_cold and
* fast_hot. The series rppd stays small: 1u/10u moved the margin by 0.5 deg.
xr_z     o1    cz    vss  rppd w=1u l=2u b=0
xc_m     cz    out   cap_cmim w=85u l=85u

* wire loads
cw_tail  tail  vss 6f
cw_d1    d1    vss 6f
cw_o1    o1    vss 8f
cw_pb    pb    vss 6f
cw_out   out   vss 10f
cw_cz    cz    vss 3f
.ends lunagap_amp
