* ------------------------------------------------------------------------------
* lunagap_core.spice   drawn core: PTAT core and output branch
* ------------------------------------------------------------------------------
.subckt lunagap_core vdd vss pgate pcas c1 c2 top tap0 tap1 tap2 tap3 tap4
+ tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17
+ tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29
+ tap30 tap31 tap32 tap33 tap34 tap35 tap36 tap37 tap38 tap39 tap40 tap41
+ tap42 tap43 tap44 tap45 tap46 tap47 tap48 tap49 tap50 tap51 tap52 tap53
+ tap54 tap55 tap56 tap57 tap58 tap59 tap60 tap61 tap62
xptat   vdd vss pgate pcas c1 c2 top lunagap_ptat
xout top vss tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11
+ tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 tap32 tap33 tap34 tap35
+ tap36 tap37 tap38 tap39 tap40 tap41 tap42 tap43 tap44 tap45 tap46 tap47
+ tap48 tap49 tap50 tap51 tap52 tap53 tap54 tap55 tap56 tap57 tap58 tap59
+ tap60 tap61 tap62 lunagap_output
.ends lunagap_core
