* ------------------------------------------------------------------------------
* lunagap_filter.spice   two-section rhigh and cap_cmim low-pass
* ------------------------------------------------------------------------------

.subckt lunagap_filter in out vss

* ------------------------------------------------------------------------------
* First section
* ------------------------------------------------------------------------------

* Unit segment w=1u l=19.1u b=3, 118.5 kohm at tt, used for R1 and R2. The
* length sets the -3 dB point to 1.60 kHz at tt (filter_block.sp). The width is
* twice the minimum so that the 0.08 um the model takes off the drawn width
* costs 8 % instead of 16 %. Three bends fold each unit into four legs.
* R1 is two units, 237 kohm at tt (filter_block.sp).
xr1_0   in     r1_1   vss  rhigh     w=1u   l=19.1u  b=3
xr1_1   r1_1   mid    vss  rhigh     w=1u   l=19.1u  b=3

* C1 is 32 plates of 70 um by 70 um, 235.7 pF at tt (filter_block.sp). The
* plate is inside the 7 to 75 um side range of the kit's capacitor models and
* its 4900 um2 is under the 5625 um2 limit per MIM device of the layout rules
* (section 6.11, rule MIM.g). C1 is about eight times C2 so that R1 loads the
* second section little and the two poles sit close together. That gives
* 0.195 of the input at 10 kHz at fast_hot and 1 % settling in 0.70 ms at
* slow_cold (filter_block.sp).
xc1_0   mid    vss    cap_cmim  w=70u  l=70u
xc1_1   mid    vss    cap_cmim  w=70u  l=70u
xc1_2   mid    vss    cap_cmim  w=70u  l=70u
xc1_3   mid    vss    cap_cmim  w=70u  l=70u
xc1_4   mid    vss    cap_cmim  w=70u  l=70u
xc1_5   mid    vss    cap_cmim  w=70u  l=70u
xc1_6   mid    vss    cap_cmim  w=70u  l=70u
xc1_7   mid    vss    cap_cmim  w=70u  l=70u
xc1_8   mid    vss    cap_cmim  w=70u  l=70u
xc1_9   mid    vss    cap_cmim  w=70u  l=70u
xc1_10  mid    vss    cap_cmim  w=70u  l=70u
xc1_11  mid    vss    cap_cmim  w=70u  l=70u
xc1_12  mid    vss    cap_cmim  w=70u  l=70u
xc1_13  mid    vss    cap_cmim  w=70u  l=70u
xc1_14  mid    vss    cap_cmim  w=70u  l=70u
xc1_15  mid    vss    cap_cmim  w=70u  l=70u
xc1_16  mid    vss    cap_cmim  w=70u  l=70u
xc1_17  mid    vss    cap_cmim  w=70u  l=70u
xc1_18  mid    vss    cap_cmim  w=70u  l=70u
xc1_19  mid    vss    cap_cmim  w=70u  l=70u
xc1_20  mid    vss    cap_cmim  w=70u  l=70u
xc1_21  mid    vss    cap_cmim  w=70u  l=70u
xc1_22  mid    vss    cap_cmim  w=70u  l=70u
xc1_23  mid    vss    cap_cmim  w=70u  l=70u
xc1_24  mid    vss    cap_cmim  w=70u  l=70u
xc1_25  mid    vss    cap_cmim  w=70u  l=70u
xc1_26  mid    vss    cap_cmim  w=70u  l=70u
xc1_27  mid    vss    cap_cmim  w=70u  l=70u
xc1_28  mid    vss    cap_cmim  w=70u  l=70u
xc1_29  mid    vss    cap_cmim  w=70u  l=70u
xc1_30  mid    vss    cap_cmim  w=70u  l=70u
xc1_31  mid    vss    cap_cmim  w=70u  l=70u

* ------------------------------------------------------------------------------
* Second section
* ------------------------------------------------------------------------------

* R2 is sixteen units, 1.896 Mohm at tt, so that R2 C2 with the 2 pF load is
* close to R1 C1 (61.0 us and 55.9 us, filter_block.sp).
xr2_0   mid    r2_1   vss  rhigh     w=1u   l=19.1u  b=3
xr2_1   r2_1   r2_2   vss  rhigh     w=1u   l=19.1u  b=3
xr2_2   r2_2   r2_3   vss  rhigh     w=1u   l=19.1u  b=3
xr2_3   r2_3   r2_4   vss  rhigh     w=1u   l=19.1u  b=3
xr2_4   r2_4   r2_5   vss  rhigh     w=1u   l=19.1u  b=3
xr2_5   r2_5   r2_6   vss  rhigh     w=1u   l=19.1u  b=3
xr2_6   r2_6   r2_7   vss  rhigh     w=1u   l=19.1u  b=3
xr2_7   r2_7   r2_8   vss  rhigh     w=1u   l=19.1u  b=3
xr2_8   r2_8   r2_9   vss  rhigh     w=1u   l=19.1u  b=3
xr2_9   r2_9   r2_10  vss  rhigh     w=1u   l=19.1u  b=3
xr2_10  r2_10  r2_11  vss  rhigh     w=1u   l=19.1u  b=3
xr2_11  r2_11  r2_12  vss  rhigh     w=1u   l=19.1u  b=3
xr2_12  r2_12  r2_13  vss  rhigh     w=1u   l=19.1u  b=3
xr2_13  r2_13  r2_14  vss  rhigh     w=1u   l=19.1u  b=3
xr2_14  r2_14  r2_15  vss  rhigh     w=1u   l=19.1u  b=3
xr2_15  r2_15  out    vss  rhigh     w=1u   l=19.1u  b=3

* C2 is 8 plates of 50 um by 50 um, 30.2 pF at tt, for a kT/C of 11.7 uVrms.
* The filter's own noise from 10 Hz to 100 kHz is 11.2 uVrms at tt
* (filter_block.sp).
xc2_0   out    vss    cap_cmim  w=50u  l=50u
xc2_1   out    vss    cap_cmim  w=50u  l=50u
xc2_2   out    vss    cap_cmim  w=50u  l=50u
xc2_3   out    vss    cap_cmim  w=50u  l=50u
xc2_4   out    vss    cap_cmim  w=50u  l=50u
xc2_5   out    vss    cap_cmim  w=50u  l=50u
xc2_6   out    vss    cap_cmim  w=50u  l=50u
xc2_7   out    vss    cap_cmim  w=50u  l=50u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* in from the selector about 100 um, mid across the C1 array about 400 um, out
* across the C2 array to the pin about 200 um
cw_in   in     vss    10f
cw_mid  mid    vss    40f
cw_out  out    vss    20f

.ends lunagap_filter
