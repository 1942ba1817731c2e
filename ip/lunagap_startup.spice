* ------------------------------------------------------------------------------
* lunagap_startup.spice   three-transistor start-up
* ------------------------------------------------------------------------------
.subckt lunagap_startup vdd vss pgate top

* sense pull-up 0.5u/50u, about 0.9 uA at 3.3 V, the only static current
xm_up    s     vss   vdd  vdd sg13_hv_pmos w=0.5u l=50u
* sense pull-down 2u/1u, holds s near vss once top passes about 0.8 V
xn_sense s     top   vss  vss sg13_hv_nmos w=2u  l=1u
* Pull-down of pgate 0.5u/10u: weak on purpose, because a current surge
* raises X by IB3 R3 and the VCE of Q3 must stay below 1.2 V.
xn_kick  pgate s     vss  vss sg13_hv_nmos w=0.5u l=10u

* wire loads
cw_s     s     vss 4f
.ends lunagap_startup
