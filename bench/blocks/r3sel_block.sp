lunagap_r3sel block bench
* ------------------------------------------------------------------------------
* r3sel_block.sp   R3 selector decode, on-resistance and leakage
* ------------------------------------------------------------------------------

* The corner's .lib lines, .temp, vdd and corner_temp come from corner.spice
* in the folder the deck is run from.
.include corner.spice
.include ../../ip/lunagap_r3sel.spice

.option seed=1
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* R3 string and Q3 stand-in
* ------------------------------------------------------------------------------

* 31 segments of 20 kohm from X (tap0) down to tap31, as drawn in the core
xr3_1    tap0   tap1   0  rppd  w=0.5u  l=39.1u  b=0
xr3_2    tap1   tap2   0  rppd  w=0.5u  l=39.1u  b=0
xr3_3    tap2   tap3   0  rppd  w=0.5u  l=39.1u  b=0
xr3_4    tap3   tap4   0  rppd  w=0.5u  l=39.1u  b=0
xr3_5    tap4   tap5   0  rppd  w=0.5u  l=39.1u  b=0
xr3_6    tap5   tap6   0  rppd  w=0.5u  l=39.1u  b=0
xr3_7    tap6   tap7   0  rppd  w=0.5u  l=39.1u  b=0
xr3_8    tap7   tap8   0  rppd  w=0.5u  l=39.1u  b=0
xr3_9    tap8   tap9   0  rppd  w=0.5u  l=39.1u  b=0
xr3_10   tap9   tap10  0  rppd  w=0.5u  l=39.1u  b=0
xr3_11   tap10  tap11  0  rppd  w=0.5u  l=39.1u  b=0
xr3_12   tap11  tap12  0  rppd  w=0.5u  l=39.1u  b=0
xr3_13   tap12  tap13  0  rppd  w=0.5u  l=39.1u  b=0
xr3_14   tap13  tap14  0  rppd  w=0.5u  l=39.1u  b=0
xr3_15   tap14  tap15  0  rppd  w=0.5u  l=39.1u  b=0
xr3_16   tap15  tap16  0  rppd  w=0.5u  l=39.1u  b=0
xr3_17   tap16  tap17  0  rppd  w=0.5u  l=39.1u  b=0
xr3_18   tap17  tap18  0  rppd  w=0.5u  l=39.1u  b=0
xr3_19   tap18  tap19  0  rppd  w=0.5u  l=39.1u  b=0
xr3_20   tap19  tap20  0  rppd  w=0.5u  l=39.1u  b=0
xr3_21   tap20  tap21  0  rppd  w=0.5u  l=39.1u  b=0
xr3_22   tap21  tap22  0  rppd  w=0.5u  l=39.1u  b=0
xr3_23   tap22  tap23  0  rppd  w=0.5u  l=39.1u  b=0
xr3_24   tap23  tap24  0  rppd  w=0.5u  l=39.1u  b=0
xr3_25   tap24  tap25  0  rppd  w=0.5u  l=39.1u  b=0
xr3_26   tap25  tap26  0  rppd  w=0.5u  l=39.1u  b=0
xr3_27   tap26  tap27  0  rppd  w=0.5u  l=39.1u  b=0
xr3_28   tap27  tap28  0  rppd  w=0.5u  l=39.1u  b=0
xr3_29   tap28  tap29  0  rppd  w=0.5u  l=39.1u  b=0
xr3_30   tap29  tap30  0  rppd  w=0.5u  l=39.1u  b=0
xr3_31   tap30  tap31  0  rppd  w=0.5u  l=39.1u  b=0

* Q3 as in the core, four units with the collector on X, so only IB3 flows
* down R3 and the selected switch.
xq3_1  tap0  base  0  0  npn13G2  Nx=1
xq3_2  tap0  base  0  0  npn13G2  Nx=1
xq3_3  tap0  base  0  0  npn13G2  Nx=1
xq3_4  tap0  base  0  0  npn13G2  Nx=1

* The output branch current into X, about the 4 I of the core. Five segments
* from a source at vdd give 20.2 uA at slow_cold to 32.8 uA at fast_hot (code 5).
vfeed    feed0  0  dc {vdd}
xfeed_1  feed0  feed1  0  rppd  w=0.5u  l=39.1u  b=0
xfeed_2  feed1  feed2  0  rppd  w=0.5u  l=39.1u  b=0
xfeed_3  feed2  feed3  0  rppd  w=0.5u  l=39.1u  b=0
xfeed_4  feed3  feed4  0  rppd  w=0.5u  l=39.1u  b=0
xfeed_5  feed4  tap0   0  rppd  w=0.5u  l=39.1u  b=0

* ------------------------------------------------------------------------------
* Supply and code pins
* ------------------------------------------------------------------------------

* The source node is not called supply, because ngspice would then assign the
* supply result below to the node's vector of the operating point.
vsupply  supply_in  0    dc {vdd}
rsupply  supply_in  vdd  10
vcode0   drive0  0  dc 0
vcode1   drive1  0  dc 0
vcode2   drive2  0  dc 0
vcode3   drive3  0  dc 0
vcode4   drive4  0  dc 0
rcode0   drive0  r3code0  1k
rcode1   drive1  r3code1  1k
rcode2   drive2  r3code2  1k
rcode3   drive3  r3code3  1k
rcode4   drive4  r3code4  1k

* ------------------------------------------------------------------------------
* Selector
* ------------------------------------------------------------------------------

xr3sel vdd 0 r3code0 r3code1 r3code2 r3code3 r3code4
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ base lunagap_r3sel

.control
set num_threads=1

* Results live in the const plot, so they outlive each analysis plot.
setplot const
let supply = -1
let kelvin = -1
let passes = 1
let pass = 0
let code = 0
let bit = 0
let rest = 0
let level = 0
let value = 0
let index = 0
let gate = -1
let high_count = 0
let high_index = -1
let stray = 0
let wrong_codes = 0
let idd = -1
let drop = -1
let ids_on = -1
let ib3 = -1
let base_level = -1
let base_code5 = -1
let feed = -1
let feed_code5 = -1
let ise_off = -1
let leakage = 0
let ron = 0
let ron_max = 0
let ron_code = -1
let drop_max = 0
let ib3_max = 0
let idd_max = 0
let leakage_max = 0
let ron_code5 = -1
let drop_code5 = -1
let ib3_code5 = -1
let idd_code5 = -1
let leakage_code5 = 0
let drop_uv = 0
let ib3_na = 0
let idd_na = 0
let leakage_pa = 0
let feed_ua = 0

* The drops are some 20 uV on a base near 0.6 V and the leakage is in pA, so
* the tolerances are tightened well below the defaults.
option reltol=1e-6 vntol=1e-9 abstol=1e-15

let kelvin = 273.15 + corner_temp
if kelvin = -1
  echo "FAILED corner_temp is not set by corner.spice"
  set bench_failed
end
if corner_temp < 125
  let passes = 2
end

op
let supply = v(vdd)
destroy all
if supply = -1
  echo "FAILED first operating point"
  set bench_failed
end
echo "vdd_v = $&supply"

* ------------------------------------------------------------------------------
* Every code at the corner temperature, then again at 125 C
* ------------------------------------------------------------------------------

* The slow corner is cold, but its largest IB3 and on-resistance are at 125 C,
* so the second pass repeats every code there at the same models and supply.
while pass < passes
  if pass = 1
    option temp = 125
    set label = "_125c"
  else
    set label = ""
  end
  let wrong_codes = 0
  let ron_max = 0
  let ron_code = -1
  let drop_max = 0
  let ib3_max = 0
  let idd_max = 0
  let leakage_max = 0
  let ron_code5 = -1
  let drop_code5 = -1
  let ib3_code5 = -1
  let idd_code5 = -1
  let leakage_code5 = 0
  let base_code5 = -1
  let feed_code5 = -1

  let code = 0
  while code < 32
    let bit = 0
    let rest = code
    while bit < 5
      let level = rest - 2 * floor(rest / 2)
      let rest = floor(rest / 2)
      let value = level * supply
      alter vcode$&bit dc = $&value
      let bit = bit + 1
    end

    let idd = -1
    let drop = -1
    let ids_on = -1
    let ib3 = -1
    let base_level = -1
    let feed = -1
    op
    let feed = -i(vfeed)
    let idd = -i(vsupply)
    let base_level = v(base)
    let drop = v(tap{$&code}) - v(base)
    let ids_on = @n.xr3sel.xswitch{$&code}.nsg13_hv_nmos[ids]
    let ib3 = @q.xq3_1.qnpn13g2[ib] + @q.xq3_2.qnpn13g2[ib] + @q.xq3_3.qnpn13g2[ib] + @q.xq3_4.qnpn13g2[ib]
    if idd = -1 | feed = -1 | base_level = -1 | drop = -1 | ids_on = -1 | ib3 = -1
      echo "FAILED operating point or its figures, code $&code"
      set bench_failed
    end

*   decode and off-switch leakage into base, negative when their junctions
*   draw it out of base
    let high_count = 0
    let high_index = -1
    let stray = 0
    let leakage = 0
    let index = 0
    while index < 32
      let gate = -1
      let gate = v(xr3sel.select{$&index})
      if gate > 0.9 * supply
        let high_count = high_count + 1
        let high_index = index
      else
        if abs(gate) > 0.1 * supply
          let stray = stray + 1
        end
      end
      if index ne code
        let ise_off = -1
        let ise_off = @n.xr3sel.xswitch{$&index}.nsg13_hv_nmos[ise]
        if ise_off = -1
          echo "FAILED no source current of switch $&index, code $&code"
          set bench_failed
        end
        let leakage = leakage - ise_off
      end
      let index = index + 1
    end
    destroy all
    if high_count ne 1 | high_index ne code | stray > 0
      let wrong_codes = wrong_codes + 1
      echo "FAILED code $&code: $&high_count gates high, last at $&high_index, $&stray between levels"
    end

*   selected switch
    if ids_on > 0
      let ron = drop / ids_on
    else
      let ron = -1
      echo "FAILED code $&code: no current through the selected switch"
      set bench_failed
    end
    let drop_uv = drop * 1e6
    let ib3_na = ib3 * 1e9
    let idd_na = idd * 1e9
    let leakage_pa = leakage * 1e12
    echo "code_{$&code}{$label}_select = $&high_index"
    echo "code_{$&code}{$label}_drop_uv = $&drop_uv"
    echo "code_{$&code}{$label}_ron_ohm = $&ron"
    echo "code_{$&code}{$label}_ib3_na = $&ib3_na"
    echo "code_{$&code}{$label}_idd_na = $&idd_na"
    echo "code_{$&code}{$label}_leakage_pa = $&leakage_pa"
    if ron > ron_max
      let ron_max = ron
      let ron_code = code
    end
    if abs(drop) > drop_max
      let drop_max = abs(drop)
    end
    if ib3 > ib3_max
      let ib3_max = ib3
    end
    if idd > idd_max
      let idd_max = idd
    end
    if abs(leakage) > abs(leakage_max)
      let leakage_max = leakage
    end
*   code 5 is the default R3 of 100 kohm
    if code = 5
      let ron_code5 = ron
      let drop_code5 = drop
      let ib3_code5 = ib3
      let idd_code5 = idd
      let leakage_code5 = leakage
      let base_code5 = base_level
      let feed_code5 = feed
    end
    let code = code + 1
  end
  if code < 32
    echo "FAILED only $&code codes were run"
    set bench_failed
  end

* ------------------------------------------------------------------------------
* Figures of the pass
* ------------------------------------------------------------------------------

  let drop_uv = drop_max * 1e6
  let ib3_na = ib3_max * 1e9
  let idd_na = idd_max * 1e9
  let leakage_pa = leakage_max * 1e12
  echo "decode_errors{$label} = $&wrong_codes"
  echo "ron_max{$label}_ohm = $&ron_max"
  echo "ron_max{$label}_code = $&ron_code"
  echo "drop_max{$label}_uv = $&drop_uv"
  echo "ib3_max{$label}_na = $&ib3_na"
  echo "idd_max{$label}_na = $&idd_na"
  echo "leakage_max{$label}_pa = $&leakage_pa"
  let drop_uv = drop_code5 * 1e6
  let ib3_na = ib3_code5 * 1e9
  let idd_na = idd_code5 * 1e9
  let leakage_pa = leakage_code5 * 1e12
  let feed_ua = feed_code5 * 1e6
  echo "code5{$label}_feed_ua = $&feed_ua"
  echo "code5{$label}_base_v = $&base_code5"
  echo "code5{$label}_ron_ohm = $&ron_code5"
  echo "code5{$label}_drop_uv = $&drop_uv"
  echo "code5{$label}_ib3_na = $&ib3_na"
  echo "code5{$label}_idd_na = $&idd_na"
  echo "code5{$label}_leakage_pa = $&leakage_pa"

  if wrong_codes > 0
    echo "FAILED $&wrong_codes codes decoded wrongly"
    set bench_failed
  end

* The selected switch must drop under 20 uV at IB3 of up to 90 nA.
  if ron_code < 0 | ron_max > 200
    echo "FAILED on-resistance $&ron_max ohm, over 200 ohm or not measured"
    set bench_failed
  end
  let pass = pass + 1
end

if $?bench_failed
  echo "bench_status = fail"
  quit 1
end
echo "bench_status = pass"
quit 0
.endc
.end
