* ------------------------------------------------------------------------------
* lunagap_filter.spice   two-section rhigh and cap_cmim low-pass
* ------------------------------------------------------------------------------

.subckt lunagap_filter in out vss

* The large resistor is placed in the second section and the large capacitor in
* the first. Swapped, R1 charges both capacitors and the two poles merge into
* one slow pole that passes more of the core noise: at the same MIM area the
* swapped filter gave 101.3 nV/rtHz at 10 kHz at fast_hot (noise.sp).

* ------------------------------------------------------------------------------
* First section
* ------------------------------------------------------------------------------

* R1 is one segment of 216.7 kohm at tt. With the capacitors below the filter
* uses 0.148 mm2 of MIM and gives 72.6 nV/rtHz at 10 kHz at fast_hot
* (noise.sp), where C1 of 28 plates gave 66.9 and 20 plates 74.9 behind the
* amplifier's 1600 um2 input pair. The width is twice the minimum so that the
* 0.08 um the model takes off the drawn width costs 8 % instead of 16 %.
xr1     in     mid    vss  rhigh     w=1u   l=35.7u  b=3

* C1 is 22 plates of 70 um by 70 um, 162.0 pF at tt. The plate is inside the
* 7 to 75 um side range of the kit's capacitor models and its 4900 um2 is
* under the 5625 um2 limit per MIM device of the layout rules (section 6.11,
* rule MIM.g). C1 is about 2.7 times C2, so R1 loads the second section little.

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

* ------------------------------------------------------------------------------
* Second section
* ------------------------------------------------------------------------------

* R2 is nine units of 118.5 kohm (w=1u l=19.1u b=3, three bends fold each unit
* into four legs), 1.067 Mohm at tt. At a fixed time constant its noise at
* 10 kHz falls as one over the square root of C2, so R2 is kept as small as
* the settling allows.
xr2_0   mid    r2_1   vss  rhigh     w=1u   l=19.1u  b=3
xr2_1   r2_1   r2_2   vss  rhigh     w=1u   l=19.1u  b=3
xr2_2   r2_2   r2_3   vss  rhigh     w=1u   l=19.1u  b=3
xr2_3   r2_3   r2_4   vss  rhigh     w=1u   l=19.1u  b=3
xr2_4   r2_4   r2_5   vss  rhigh     w=1u   l=19.1u  b=3
xr2_5   r2_5   r2_6   vss  rhigh     w=1u   l=19.1u  b=3
xr2_6   r2_6   r2_7   vss  rhigh     w=1u   l=19.1u  b=3
xr2_7   r2_7   r2_8   vss  rhigh     w=1u   l=19.1u  b=3
xr2_8   r2_8   out    vss  rhigh     w=1u   l=19.1u  b=3

* C2 is 16 plates of 50 um by 50 um, 60.2 pF at tt, for a kT/C of 8.3 uVrms.
xc2_0   out    vss    cap_cmim  w=50u  l=50u
xc2_1   out    vss    cap_cmim  w=50u  l=50u
xc2_2   out    vss    cap_cmim  w=50u  l=50u
xc2_3   out    vss    cap_cmim  w=50u  l=50u
xc2_4   out    vss    cap_cmim  w=50u  l=50u
xc2_5   out    vss    cap_cmim  w=50u  l=50u
xc2_6   out    vss    cap_cmim  w=50u  l=50u
xc2_7   out    vss    cap_cmim  w=50u  l=50u
xc2_8   out    vss    cap_cmim  w=50u  l=50u
xc2_9   out    vss    cap_cmim  w=50u  l=50u
xc2_10  out    vss    cap_cmim  w=50u  l=50u
xc2_11  out    vss    cap_cmim  w=50u  l=50u
xc2_12  out    vss    cap_cmim  w=50u  l=50u
xc2_13  out    vss    cap_cmim  w=50u  l=50u
xc2_14  out    vss    cap_cmim  w=50u  l=50u
xc2_15  out    vss    cap_cmim  w=50u  l=50u

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

* in from the selector about 100 um, mid across the C1 array about 400 um, out
* across the C2 array to the pin about 300 um
cw_in   in     vss    10f
cw_mid  mid    vss    40f
cw_out  out    vss    30f

.ends lunagap_filter
