* ------------------------------------------------------------------------------
* lunagap.spice   top level of the bandgap reference
* ------------------------------------------------------------------------------
.subckt lunagap vdd vss vref code0 code1 code2 code3 code4 code5

xstart  vdd vss pgate top lunagap_startup
xamp    vdd vss c2 c1 pgate pgate lunagap_amp
xcore vdd vss pgate pcas c1 c2 top tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20
+ tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32
+ tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44
+ tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56
+ tap57 tap58 tap59 tap60 tap61 tap62 lunagap_core

* tap63 is the top of the string
xtrim vdd vss code0 code1 code2 code3 code4 code5 tap0 tap1 tap2 tap3 tap4
+ tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41
+ tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53
+ tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62 top sel lunagap_trim
xfilt   sel vref vss lunagap_filter

* wire loads
cw_sel  sel  vss 10f
cw_vref vref vss 10f
.ends lunagap
