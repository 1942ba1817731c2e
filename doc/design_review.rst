..
   ------------------------------------------------------------------------------
   design_review.rst   review findings, fixes and the runs that cover them
   ------------------------------------------------------------------------------

lunagap design review
=====================

1. Findings
-----------

The plan was reviewed by working concrete cases through it before any
circuit was built, and again by a second reading of the plan and the
specification. The table below keeps each finding, its severity, the fix and
the run that covers it. Runs named "signoff run" are `signoff run
signoff/lunagap.toml` of 2026-12-25; all figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The HBT corners move beta by about 1.9 and 0.56, so R3 sized for a
       flat typical curve leaves a term that the 27 C trim cannot remove,
       about 45 ppm/C at slow_cold.
     - blocks tc
     - R3 sized from the beta(T) tables (section 2).
     - tc at every corner: 22.10 ppm/C worst, at slow_cold (signoff run)
   * - 2
     - Beta falls as about T^-2.1, not 1/T, so the uncorrected bow is near
       14 ppm/C and the hand sizing of R3 is off.
     - degrades margin
     - R3 sized from ngspice tables, not the hand formula. The tables give
       beta(125 C) / beta(-40 C) = 0.344 at 4.5 uA (tables/npn_beta_t.csv).
     - tc_typical 4.45 ppm/C (signoff run)
   * - 3
     - One filter section at fast_hot passes 0.30 of the core noise at
       10 kHz, near the 100 nV/rtHz row, and a slower section breaks
       start-up at slow_cold.
     - blocks noise_10k
     - Two rhigh and cap_cmim sections, last capacitor 68 pF (section 5).
     - noise_10k 78.76 nV/rtHz at fast_hot and startup 722 us at slow_cold
       (section 3)
   * - 4
     - Q3's base-current flicker through R3 was left out; at 0.86 Mohm it
       alone exceeds 40 uVrms.
     - blocks noise_integrated
     - R3 of 140 kohm, Q3 of four units.
     - noise_integrated 34.88 uVrms; the noise listing of section 3
   * - 5
     - The HBT area mismatch spreads the untrimmed Vref by 15 to 20 mV
       sigma against a trim range of about plus or minus 55 mV.
     - degrades margin
     - Step of 1.84 mV (R1 of 120 units), range 115.9 mV, typical centred
       near code 32.
     - vref_trim_mismatch 0.87 mV worst of 30 samples (signoff run); the
       1,000-sample trim yield waits for the model
   * - 6
     - The mirror ratio error follows gm/ID and is not PTAT, so a part of
       it survives the trim.
     - degrades margin
     - Mirror units of 10u/10u, gm/ID near 4 /V.
     - tc_mismatch 27.21 ppm/C worst of 30 samples (signoff run); model
       agreement is open
   * - 7
     - The trim step is PTAT, 2.32 mV at 125 C against the 2 mV row.
     - blocks trim_step
     - The trim bench holds 27 C at every corner.
     - trim_step 1.84 mV at tt; at slow_cold and fast_hot signoff voids a
       deck that holds 27 C, so the row is open with a tool reason and the
       deck's own 1.84 mV figures stand in
   * - 8
     - R3 ten times too small would still pass, so it makes a poor planted
       fault.
     - fault not caught
     - The fault is R3 ten times too large.
     - caught by tc_typical at 229.99 ppm/C (signoff run)
   * - 9
     - The plan's gain and Vref were off: the card gives a best-TC Vref
       near 1.03 V.
     - cosmetic
     - Target 1.0340 V from the R3 sizing run.
     - vref_trim 0.65 mV at tt (signoff run)
   * - 10
     - Sizing R3 for the smallest worst corner can leave the compensation
       weak or missing, and no row notices, because R3 shorted still meets
       the 40 ppm/C rows. The sizing run confirms the risk: the worst corner
       is smallest at 60 kohm, where R3 removes only 21 % of the bow.
     - compensation unguarded
     - R3 sized for the lowest typical TC with both extreme corners at or
       under 25 ppm/C (140 kohm), and the project row tc_bow: the bow after
       the best PTAT trim must be at most 0.7 of the bow with R3 shorted.
     - tc_bow 0.54 at tt; the R3 ten-times fault gives 3.45 (section 3)
   * - 11
     - A start-up row judged against the last value of its own transient
       passes a core that never starts.
     - start-up unguarded
     - The final value is the regulated DC vref at the trimmed code at the
       same corner and temperature, and the project row startup_final holds
       it within 1 % of the target; a run whose vref is not within 1 % at the
       end prints a settling time past the limit.
     - startup_final 0.21 % worst, startup 724 us worst (signoff run)
   * - 12
     - With the tail gate wired to the amplifier output inside the cell, a
       break between the output and pgate leaves the tail loop closed; the
       measured loop gain was negative at DC.
     - loop not measurable
     - The amplifier got a bias port for the tail, tied to pgate in the top
       cell.
     - loop bench, DC loop gain near 100 dB

2. R3 sizing
------------

`make tables` ran the R3 sizing bench (tables/r3_sizing.txt): Q1, Q2 and R1 in
an ideal loop, 4 I into Q3 and a kit rppd R3, trimmed to a fixed target at
27 C with whole string units. The candidates were the following.

.. list-table::
   :header-rows: 1

   * - R3 (kohm)
     - Rule
     - tt (ppm/C)
     - slow_cold (ppm/C)
     - fast_hot (ppm/C)
     - Bow against R3 shorted
   * - 0
     - none
     - 8.99
     - 10.50
     - 8.22
     - 1.00
   * - 60
     - smallest worst corner
     - 5.74
     - 7.55
     - 6.43
     - 0.79
   * - 140
     - lowest typical, corners at or under 25
     - 5.22
     - 19.08
     - 10.45
     - 0.55

R3 = 140 kohm was chosen (seven 20 kohm segments of rppd w=0.5u l=39.1u).
The whole circuit in the signoff run gave 4.45, 22.10 and 8.30 ppm/C at tt,
slow_cold and fast_hot, and a bow ratio of 0.54 at tt.

3. Runs
-------

The following runs back the figures above.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
   * - `signoff sim signoff/lunagap.toml noise --corner fast_hot`
     - noise_10k 78.76 nV/rtHz
   * - `signoff sim signoff/lunagap.toml startup --corner slow_cold`
     - settling 722 us (-40 C, 10 us ramp), 233 us (-40 C, 1 ms ramp),
       506 us (125 C, 10 us ramp), 17 us (125 C, 1 ms ramp); VCE 0.80 V
   * - `python3 -m lunagap.noise_contrib` on the tt run of `signoff sim
       signoff/lunagap.toml noise` (one summary point, 10 points a decade)
     - 34.00 uVrms at tt: amplifier flicker 27.3, mirror flicker 13.5,
       amplifier thermal 9.9, filter rhigh thermal 7.6, Q3 npn13G2
       flicker 4.0, R1 rppd thermal 3.2, R2 and R3 rppd thermal 2.2 uVrms
   * - `signoff sim signoff/lunagap.toml trim --corner tt`
     - code 32 untrimmed 1.0352 V, range 115.9 mV, step 1.84 mV
   * - signoff run, tc bench
     - trimmed code 31 at tt (1.0333 V), 26 at slow_cold, 35 at fast_hot
   * - signoff run, trim deck at fast_hot
     - 1.8391 mV step at 27 C (voided by signoff, see finding 7)
   * - signoff run, loop bench
     - phase margin 47.63 deg worst, at fast_hot, -40 C, 3.0 V
   * - signoff run, faults
     - r3_ten_times caught by tc_typical (229.99 ppm/C, bow ratio 3.45);
       miller_tenth caught by phase_margin (-44.9 deg)

4. Changes to the plan
----------------------

The first cut departs from the plan in the following points.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Point
     - Change and reason
   * - lunagap_amp ports
     - A sixth port, bias, drives the tail gate and is tied to pgate in the
       top cell, so the loop bench can open every feedback path at one break.
   * - Taps of the core
     - tap63 is the net top, so lunagap_output and lunagap_core carry tap0
       to tap62 as ports and the selector takes top as its tap63.
   * - R1 and the step
     - R1 is 120 string units, so the step is 1.84 mV and the core current
       4.6 uA at tt and 27 C.
   * - Amplifier currents
     - The tail is two copies of the core current (9 uA) and the second
       stage carries 18 uA, for the 1 kHz PSRR. The supply current is
       70.3 uA at tt.
   * - Filter
     - The first section is 217 kohm with 206 pF (28 cap_cmim of 70 by
       70 um) and the second 1.07 Mohm with 60 pF (16 cap_cmim of 50 by
       50 um), 0.18 mm2 of MIM in all, as in the first cut. The large
       resistor stays in the second section, so the two poles stay apart
       and the filter settles in 0.74 ms at slow_cold (section 5).

5. Filter sizing
----------------

The second resistor of the first cut set most of the 10 kHz density at
fast_hot. The filters below were each run through the noise bench
(`signoff sim signoff/lunagap.toml noise --corner tt,slow_cold,fast_hot`) and
the filter block bench (bench/blocks/filter_block.sp, plain ngspice at the
three corners), and the first cut, the chosen filter and the slower split also
through `signoff sim signoff/lunagap.toml startup`. MIM area is the sum of the
plate areas, and the settling time is the block bench's 1 % settling of a step
at slow_cold.

.. list-table::
   :header-rows: 1
   :widths: 34 8 22 10 10 16

   * - Filter (R1, C1, R2, C2 at tt)
     - MIM (mm2)
     - noise_10k tt / slow_cold / fast_hot (nV/rtHz)
     - noise_integrated tt (uVrms)
     - Settling slow_cold (ms)
     - startup slow_cold / fast_hot (us)
   * - First cut: 237 kohm, 32 plates of 70 um (235.7 pF), 1.896 Mohm,
       8 plates of 50 um (30.2 pF)
     - 0.177
     - 48.06 / 31.17 / 89.95
     - 34.88
     - 0.70
     - 724 / 361
   * - Swapped: 237 kohm, 8 plates of 50 um (30.2 pF), 118.5 kohm,
       32 plates of 70 um (235.6 pF)
     - 0.177
     - 50.72 / 28.67 / 101.34
     - 34.28
     - 0.66
     - not run
   * - Same area, split again: 190.6 kohm, 27 plates of 70 um
       (198.9 pF), 1.067 Mohm, 16 plates of 50 um (60.2 pF)
     - 0.172
     - 38.37 / 22.66 / 84.30
     - 34.24
     - 0.70
     - not run
   * - Chosen, same area and slower: 216.7 kohm, 28 plates of 70 um (206.2 pF),
       1.067 Mohm, 16 plates of 50 um (60.2 pF)
     - 0.177
     - 36.68 / 22.22 / 78.58
     - 33.95
     - 0.74
     - 762 / not run
   * - Faster and larger: 148.1 kohm, 38 plates of 70 um (279.8 pF), 948.0 kohm,
       18 plates of 50 um (67.7 pF)
     - 0.231
     - 35.93 / 21.34 / 78.76
     - 34.02
     - 0.70
     - 722 / 361

With the small resistor and the large capacitor on the output side, R1
charges both capacitors and the two poles merge into one slow pole. More of
the core noise then passes at 10 kHz, and the swapped filter exceeded the
100 nV/rtHz row at fast_hot. At fast_hot and 10 kHz the second resistor gave
65.75 of the 89.95 nV/rtHz in the first cut and 42.41 of the 78.76 nV/rtHz
in the faster filter, where the rest is 65.85 nV/rtHz of core noise and
8.33 nV/rtHz from R1 (a one-point .noise run of the noise deck at 10 kHz).
Of the filters run, only those with more MIM area than the first cut met
80 nV/rtHz at fast_hot within 0.70 ms of settling. The first cut's area met it
with 0.74 ms of settling, which takes 40 us more of the start-up time at
slow_cold (762 us against the 1000 us row). That filter was chosen, because
the faster one needs 31 % more MIM area for the same noise.

The larger input pair of section 6.4 lowered the amplifier's share of the
10 kHz density, and at fast_hot the filter above gave 66.90 nV/rtHz behind it.
C1 was then cut to release MIM area, with R1, R2 and C2 kept (noise bench,
`signoff sim signoff/lunagap.toml noise --schematic`, and the start-up bench
on the extracted core at slow_cold, -40 C, 10 us ramp).

.. list-table::
   :header-rows: 1
   :widths: 34 10 26 14 16

   * - C1 behind the 1600 um2 input pair
     - MIM (mm2)
     - noise_10k tt / slow_cold / fast_hot (nV/rtHz)
     - noise_integrated fast_hot (uVrms)
     - startup slow_cold (us)
   * - 28 plates of 70 um (206.2 pF)
     - 0.177
     - not run / not run / 66.90
     - 32.57
     - 761.56
   * - Chosen: 22 plates of 70 um (162.0 pF)
     - 0.148
     - 35.86 / 22.06 / 72.59
     - 32.98
     - 715.86
   * - 20 plates of 70 um (147.3 pF)
     - 0.138
     - not run / not run / 74.88
     - 33.13
     - not run
   * - 14 plates of 70 um (103.1 pF)
     - 0.109
     - not run / not run / 82.93
     - 33.62
     - not run

22 plates keep about 10 % of margin to 80 nV/rtHz at fast_hot and take 16 %
less MIM area than the first cut.

6. Review of the first cut
--------------------------

The first cut was reviewed by reading its netlists and benches and by short
runs at the three corners, with mismatch samples and at crossings of the
corners. The findings R1 to R9 and the runs that now cover them are listed in
the following table. `make corners` and `make contributors` are schematic
(`signoff sim --schematic`, 30 fixed-seed samples a corner), `make crossings`
uses the extracted core, and "signoff run" is the run of both configurations
named in section 6.6.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Finding
     - Fix
     - Covered by
   * - R1
     - Trim range under mismatch: 30 samples at slow_cold trimmed from code
       4 to 57, and one sample at fast_hot ran off code 63.
     - R2a of 137 units centres tt between codes 31 and 32 (code 32 gives
       1.03426 V against the 1.0340 V target), R1 of 115 units gives a
       1.92 mV step and a 121 mV range, and the amplifier offset is cut.
     - `make corners`, section 6.2: still one fast_hot sample of 90 at code
       63, 4.15 mV from the target; open in signoff/pending with the
       headroom per corner and the model's 1,000-sample yield (section 7.2)
   * - R2
     - In some samples the largest step is above 2 mV.
     - The step is stated as typical and worst sample.
     - `make corners`: 1.92 mV nominal at every corner, worst sample
       2.206 mV (15 of 30 samples over 2 mV at each corner)
   * - R3
     - TC at slow_cold with mismatch: worst of 30 samples 46.77 ppm/C.
     - R3 of 100 kohm (five segments) with the bow row kept, and R4.
     - `make corners`: worst of 30 samples 20.18 / 31.30 / 28.69 ppm/C at
       tt / slow_cold / fast_hot; tc_bow in signoff run
   * - R4
     - The amplifier offset is trimmed as if it were PTAT.
     - Input pair of 1600 um2 at W/L 16 and load of 15u/20u (section 6.4).
     - offset sigma 0.583 to 0.418 mV (section 6.4); `make contributors`,
       section 6.3
   * - R5
     - PSRR at 1 kHz 50.7 dB at tt process with res bcs, cap wcs and hbt
       wcs at 3.0 V.
     - Larger gm of the input pair against a 50u Miller capacitor, with a
       shorter load for the mirror pole.
     - psrr 54.83 dB at that crossing and 54.38 dB worst over the
       crossings (`make crossings`); phase margin 53.66 deg worst
   * - R6
     - The filter's 1.9 Mohm second resistor set the 10 kHz noise at
       fast_hot, with 0.18 mm2 of MIM.
     - Resistors rearranged (section 5), then C1 cut to 22 plates.
     - noise_10k at fast_hot 89.95 to 72.59 nV/rtHz (schematic), MIM 0.177
       to 0.148 mm2 (section 5)
   * - R7
     - The output resistance makes a leakage at the pin move Vref.
     - Pin condition: no DC load (README pin table).
     - `signoff sim bench/corners.toml leakage`: 1.31 / 1.89 / 0.78 Mohm
       at tt / slow_cold / fast_hot, so 1 nA moves Vref by up to 1.89 mV
   * - R8
     - Q2's bases on c1 would leave the loop with about -85 deg of margin
       and VCE of Q2 at 2.6 V during start-up.
     - Not taken; the diode-connected core stays.
     - phase_margin and vce_max in signoff run
   * - R9
     - A trimmed error under about 0.05 mV is read without its unit's
       prefix and voids vref_trim.
     - The tc bench lists vref_error_mv in as_printed.
     - vref_trim and vref_trim_mismatch in signoff run, where one sample
       at tt trimmed to 0.013 mV and was read as such

6.2 Corners and mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The following table holds the summaries of `make corners TRIM=auto` before
the repairs (tables/corners_first_cut.txt, R3 of 140 kohm, R1 of 120 units,
first-cut amplifier) and after them (tables/corners.txt). Both are schematic
with the same 30 fixed-seed samples a corner.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Figure
     - tt before
     - tt after
     - slow_cold before
     - slow_cold after
     - fast_hot before
     - fast_hot after
   * - nominal code, TC (ppm/C)
     - 31, 4.45
     - 32, 5.51
     - 26, 22.10
     - 27, 9.43
     - 35, 8.30
     - 35, 11.63
   * - worst TC, sigma (ppm/C)
     - 27.21, 6.17
     - 20.18, 4.59
     - 46.77, 11.57
     - 31.30, 7.56
     - 33.47, 8.44
     - 28.69, 6.70
   * - codes, sigma
     - 9 to 62, 13.20
     - 13 to 62, 12.53
     - 4 to 57, 12.96
     - 9 to 57, 12.24
     - 12 to 63, 13.02
     - 16 to 63, 12.41
   * - headroom to code 0 / 63 (sigma)
     - 2.48 / 2.29
     - 2.65 / 2.38
     - 2.13 / 2.73
     - 2.34 / 2.81
     - 2.76 / 2.08
     - 2.91 / 2.17
   * - untrimmed sigma at code 32 (mV)
     - 23.84
     - 23.31
     - 24.06
     - 23.49
     - 23.70
     - 23.20
   * - worst trimmed error (mV)
     - 0.867
     - 0.920
     - 0.982
     - 0.905
     - 5.129
     - 4.146
   * - worst step (mV), samples over 2 mV
     - 2.142, 8
     - 2.201, 15
     - 2.145, 8
     - 2.206, 15
     - 2.139, 8
     - 2.197, 15

Every sample now meets 40 ppm/C, and the worst TC fell most at slow_cold,
where the first cut's R3 of 140 kohm had dropped the most. The code spread hardly
moved, because the HBT area mismatch of Q1 and Q2 sets it: the string holds
about 2.2 to 2.9 sigma to either end, and one fast_hot sample (sample 8 in
the record) still needs a code above 63. The target of no sample at an end
code stays open in signoff/pending. Larger steps would widen the range only
with more samples over the 2 mV step, which the 1.92 mV nominal step already
allows in half of them.

6.3 Mismatch contributors at tt
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`make contributors` reruns the tt samples with the mismatch of one block
switched off (mm_ok = 0 on its kit devices). The following table holds the
spread before (tables/contributors_first_cut_*.txt) and after
(tables/contributors_*.txt) the repairs.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Mismatch switched off
     - TC sigma / worst (ppm/C), before and after
     - code sigma, before and after
     - untrimmed sigma (mV), before and after
   * - none (make corners)
     - 6.17 / 27.21, 4.59 / 20.18
     - 13.20, 12.53
     - 23.84, 23.31
   * - amplifier
     - 2.03 / 10.87, 1.97 / 12.86
     - 7.82, 7.46
     - 14.47, 14.52
   * - PTAT core (Q1, Q2, R1, mirror)
     - 6.10 / 25.36, 4.08 / 20.61
     - 2.29, 1.73
     - 4.22, 3.27
   * - output branch (Q3, R3, R2a, string)
     - 6.13 / 23.99, 4.97 / 23.44
     - 13.41, 12.72
     - 24.30, 23.93

The amplifier sets most of the TC spread and the PTAT core most of the code
spread. The samples are not paired between rows: switching one block off
changes the kit's draws of the others, so the rows do not add in quadrature.
With only the amplifier's input pair switched off, the untrimmed sigma at
code 32 moved from 23.5 to 15.0 mV (bench/offset.sp, 30 samples at tt, on the
first-cut amplifier), more than the pair's own 0.40 mV of offset can give. The TC spread that the amplifier adds fell from about 5.8 to
about 4.1 ppm/C sigma, in line with its offset.
6.4 Amplifier offset, PSRR and phase margin (R4, R5)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier's offset was read as v(c2) - v(c1) at the operating point of
the whole reference, over the 30 samples at tt (bench/offset.sp, `signoff sim
bench/corners.toml offset --corner tt --schematic --samples 30`), and the loop
and psrr benches were run at the three corners and at the crossings of
bench/crossings.toml. All runs in this section are `signoff sim --schematic`
on netlists that differ only in lunagap_amp. In the first cut the input pair gave 0.40 mV and
the load 0.35 mV of the 0.58 mV sigma (each alone, the other with mm_ok = 0).
The load's share falls as 1/L at a fixed current and the pair's as one over
the square root of its area, but a longer load lowers the mirror pole at d1
and a larger pair loads c1 and c2. The variants below were run in turn.

.. list-table::
   :header-rows: 1
   :widths: 40 12 24 12

   * - Amplifier (pair, load, Miller cap)
     - Phase margin at fast_hot (deg)
     - PSRR 1 kHz, ss_hot / R5 crossing (dB)
     - Offset sigma (mV)
   * - First cut: 40u/10u, 10u/40u, 41u
     - 48.5
     - 50.72 / 50.97
     - 0.583
   * - 80u/10u, 10u/40u, 41u
     - no normal operating point at 125 C (38.8 at tt, -40 C)
     - 5.22 / 54.56
     - 0.419
   * - 120u/3.3u, 10u/40u, 41u
     - no normal operating point at fast, 125 C
     - 21.10 / 59.52
     - 0.468
   * - 40u/10u, 10u/40u, 37u
     - 36.9
     - 52.62 / 52.85
     - 0.584
   * - 40u/10u, 10u/60u, 41u
     - 37.2
     - not run
     - not run
   * - 80u/6u, 10u/30u, 50u
     - 58.0
     - 52.89 / 52.25
     - 0.503
   * - 80u/6u, 10u/20u, 44u
     - 57.6
     - 54.41 / 54.66
     - 0.583
   * - 160u/10u, 15u/20u, 48u
     - 47.4
     - 55.74 / 55.97
     - 0.419
   * - 160u/10u, 15u/20u, 52u
     - 59.1
     - 53.81 / 54.05
     - 0.419
   * - Chosen: 160u/10u, 15u/20u, 50u
     - 53.7
     - 54.74 / 54.98
     - 0.418

The following table sets PSRR and phase margin before the amplifier's repair
(schematic, `signoff sim --schematic` with the first-cut amplifier and C1 of
28 plates) beside
the repaired reference (extracted core, signoff run, and `make crossings` for
the R5 case). The phase margin is the worst over -40 and 125 C and 3.0 and
3.6 V.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - PSRR before (dB)
     - PSRR after (dB)
     - Margin before (deg)
     - Margin after (deg)
   * - tt
     - 51.59
     - 55.62
     - 55.2
     - 62.71
   * - slow_cold
     - 52.26
     - 55.78
     - 61.2
     - 70.91
   * - fast_hot
     - 51.90
     - 56.38
     - 48.5
     - 53.66
   * - R5 crossing
     - 50.97
     - 54.83
     - not run
     - 71.26

A wider pair raises gm and with it the 1 kHz PSRR and the load's offset share,
but its capacitance on c1 and c2 and the Miller capacitor set the phase
margin, and at fast, 125 C a low VSG left no drain headroom over a 40u load
(design failure 20). A 37u Miller capacitor alone bought 2 dB of PSRR for
12 deg of margin. The load's length set the mirror pole: 60u lost 11 deg. The
chosen amplifier keeps 53.7 deg at its worst corner (fast, -40 C, 3.0 V),
54.7 dB at slow, 125 C, and cuts the offset by 28 %. A further halving would
need four times the pair's area, which the margin does not allow at this
core impedance. With the final filter the schematic gave 55.63 / 55.95 /
56.40 dB of PSRR and 53.68 deg of worst margin at tt / slow_cold / fast_hot
(`signoff sim signoff/lunagap.toml psrr,loop --schematic`).

6.5 Crossings
~~~~~~~~~~~~~

`make crossings` ran the start-up, loop, psrr, tc, trim and noise benches on
the extracted core at seven crossing corners (bench/crossings.toml): slow and
cold at 3.6 V, slow at 125 C, fast at -40 C, fast and hot at 3.0 V, ff with
res and cap wcs, ss with res and cap bcs, and tt with res bcs, cap wcs and
hbt wcs at 3.0 V (the R5 case). Every block worked and every row judged at
every corner was met, as the following table shows (tables/crossings.txt).
Rows judged at tt alone print as missed there by design.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Row
     - Worst at the crossings
     - Where
   * - tc
     - 15.32 ppm/C
     - ss_cold_3v6
   * - vref_trim
     - 0.915 mV
     - ff_passive_wcs
   * - trim_step
     - 1.921 mV
     - tt_res_bcs_cap_wcs, 27 C
   * - noise_10k
     - 72.40 nV/rtHz
     - ff_hot_3v0
   * - psrr_1k
     - 54.38 dB (54.83 at the R5 case)
     - ss_hot
   * - startup
     - 715.86 us
     - ss_cold_3v6, -40 C, 10 us ramp
   * - startup_final
     - 0.20 %
     - ss_passive_bcs, 125 C
   * - vce_max
     - 0.80 V
     - tt_res_bcs_cap_wcs, -40 C
   * - phase_margin
     - 53.66 deg
     - ff_cold, -40 C, 3.0 V

6.6 Sign-off of both configurations
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

`signoff run signoff/lunagap_core.toml` ended SIGNOFF PASS: no DRC violation,
an LVS match of 349 devices and 70 ports, and tc_core met on the extracted
core. `signoff run signoff/lunagap.toml` ended SIGNOFF OPEN with 15 of 16 rows
met and model_agreement open, its decks running the extracted core with the
other blocks as schematics. The following table sets the extracted figures
beside the schematic ones (schematic from `make corners` and from `signoff
sim signoff/lunagap.toml BENCH --schematic`).

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - Extracted core
     - Schematic
   * - tc, tt / slow_cold / fast_hot (ppm/C)
     - 5.85 / 15.31 / 12.12
     - 5.51 / 9.43 / 11.63
   * - tc_core, same corners (ppm/C)
     - 5.85 / 15.31 / 12.12
     - not a schematic row
   * - tc_mismatch, worst of 30 at tt (ppm/C)
     - 20.09
     - 20.18
   * - vref_trim, worst corner (mV)
     - 0.915
     - 0.712
   * - noise_10k at fast_hot (nV/rtHz)
     - 72.64
     - 72.59
   * - noise_integrated at tt (uVrms)
     - 24.74
     - 24.72
   * - psrr_1k, worst corner (dB)
     - 55.62
     - 55.63
   * - phase_margin, worst (deg)
     - 53.66
     - 53.68

The two differ at slow_cold only. The extraction does not carry selft=0 to
the npn13G2 units, so they run with the kit's self-heating. It moves Vref at
27 C by a fraction of a step and changes the trimmed code there from 27 to
28. The schematic with selft=0 removed gave the same 15.31 ppm/C
(`signoff sim bench/corners.toml tc_schematic --corner slow_cold
--schematic`).

6.7 Layout fault
~~~~~~~~~~~~~~~~

The planted layout fault (tests/faults/q2_unwired.patch) leaves one Q2 unit
unwired in a copy of the layout script. In `signoff run
signoff/lunagap_core.toml` lvs caught it: the layout held 4 groups of
npn13g2 against 3 in the schematic and 83 nets against 80. The two circuit
faults were caught in `signoff run signoff/lunagap.toml` on the extracted
core: R3 ten times too large by tc_typical (168.30 ppm/C) and a Miller
capacitor a tenth of its size by phase_margin (-80.79 deg).

7. Model
--------

The model (lunagap/model.py) predicts the trimmed Vref(T) from measured terms:

.. code-block:: text

    Vref(T) = VBE3(T) + N(T) (R2(code) / R1) dV(T) + R3 IC3 / beta(T)

Every term is taken at the corner that signoff sets, on the netlist that
signoff hands the command bench, which holds the extracted core. The counts
and geometries of the rppd units of R1, R2a, the string and R3, the Q1, Q2 and
Q3 units and the mirror's output units are read from that netlist, so a slip
in any of them moves the model. One unit of each rppd geometry is measured
over temperature, and each resistor is the sum of its units. dV(T) = I(T) R1
is taken from the core's own current through R1, and N(T) from the current
through the string, both with the whole reference at code 32, so base
currents, the mirror and the amplifier's systematic offset are in them.
VBE3(T) and beta(T) come from one Q3 unit, diode-connected at its share of the
output current, with the instance line of the netlist (the extracted units
keep the kit's self-heating). The model then picks the code as the trim
search at the pin does and computes the box TC.

The command bench `model` runs these benches, then the whole reference through
the tc deck in the same run, and prints both TCs. The agreement is close
because the currents come from the core, so the model's own content is Q3's
VBE and beta, the resistor values and the trim. The rows model_agreement (5
ppm/C) and model_tc (40 ppm/C, the project's own) are judged at every corner,
and the R3 ten-times fault is planted a second time against model_tc.

7.1 Agreement
~~~~~~~~~~~~~

The following table holds the figures of `make model` (tables/model_tc.txt,
extracted core, other blocks schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 17 17 18

   * - Corner
     - Code, model / tc deck
     - Vref at 27 C, model less tc deck
     - TC, model (ppm/C)
     - TC, tc deck (ppm/C)
     - Difference (ppm/C)
   * - tt
     - 32 / 32
     - 4.4 uV
     - 5.826
     - 5.853
     - 0.027
   * - slow_cold
     - 28 / 28
     - 9.3 uV
     - 15.291
     - 15.312
     - 0.022
   * - fast_hot
     - 35 / 35
     - 6.4 uV
     - 12.118
     - 12.124
     - 0.007

On the schematic at tt (`signoff sim signoff/lunagap.toml model --schematic`)
the model gave 5.524 against 5.512 ppm/C. The sign-off run of `make datasheet`
(`signoff run signoff/lunagap.toml`, build/datasheet/run) gave the same
model_agreement and model_tc figures, every other figure equal to the run of
section 6.6, and SIGNOFF PASS. In that run the R3 ten-times fault failed
model_tc with 79.83 to 322.24 ppm/C over the three corners, besides
tc_typical with 168.30 ppm/C, so the fault moves the model's figure as it
moves the circuit's.

7.2 Trim yield
~~~~~~~~~~~~~~

The model draws the kit's mismatch for each part: a 10 % sigma of emitter area
for every npn13G2 unit, the hv MOS VTH and mobility terms over sqrt(W L) for
the mirror units and the amplifier's input pair and load at their measured
gm/ID, and the rppd units with the sigma of a 200-unit mismatch run at the
corner. The areas of Q1 and Q2 move dV as a PTAT term, Q3's area moves VBE3,
the mirror units move dV and N, the pair and load give the offset, and the
units move R2(code) / R1 and R3.

Before the yield was quoted, 30 model samples at tt were compared with the 30
transistor samples of `make corners` (tables/model_compare.txt). The TC
figures agree (mean 9.14 against 9.72 ppm/C, sigma 4.39 against 4.59 ppm/C,
worst 23.54 against 20.18 ppm/C), but the code spread did not (sigma 8.23
against 12.53 codes). The untrimmed Vref at code 32 settled it. Over 300
transistor samples of the offset deck at tt its sigma is 18.99 mV, against
18.51 mV in 2000 model draws, and the amplifier offset 0.347 against 0.325
mV. The first 30 of those 300 samples are the samples of `make corners`, and
alone they give 23.31 mV, so the 30-sample record is a wide draw of the HBT
areas, not a missing term. The same draws stand behind make contributors' runs
with the output block quiet (12.7 codes), while the run with the amplifier
quiet redraws the core's devices and gave 7.5 codes.

The following table holds the 1,000-sample yield per corner (tables/
model_yield.txt, seed 1, terms of the extracted core). A part is in the window
when it trims within 1.5 mV of the 1.0340 V target.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - In window (%)
     - Codes (min / median / max)
     - At an end code (%)
     - TC mean (ppm/C)
     - TC 99.7 % (ppm/C)
     - TC worst (ppm/C)
   * - tt
     - 99.8
     - 0 / 32 / 63
     - 0.4
     - 8.87
     - 20.76
     - 24.16
   * - slow_cold
     - 99.9
     - 0 / 28 / 56
     - 0.1
     - 12.99
     - 33.73
     - 36.73
   * - fast_hot
     - 99.8
     - 1 / 35 / 63
     - 0.5
     - 13.40
     - 33.28
     - 35.90

Every part misses the window only at an end code, where the string runs out,
and every TC is under 40 ppm/C. With an untrimmed sigma of 18.5 mV (9.6 steps) and the
corners centred at codes 28 to 35, about 0.1 to 0.5 % of parts reach an end
code, so a 90-sample record of `make corners` holds such a part by chance
about once in four runs. The corners row of signoff/pending keeps this.

7.3 Noise
~~~~~~~~~

The noise model (lunagap/noise_model.py) sums listed sources at vref, each a
density from a single-device or single-block .noise bench at its bias in the
core, times its small-signal transfer: the amplifier's input noise, the mirror
units, the Q1, Q2 and Q3 units, R1, R2 and R3, and the filter's own resistors
and gain. Each core source is a voltage at the tap behind the tap's source
resistance, which the filter's measured gain takes to vref. The command bench
`model_noise` (bench/model.toml) also runs the whole reference through .noise
from 1 Hz to 1 MHz at the trimmed code. The following table holds the figures
of tables/model_noise.txt (extracted core, at each corner's temperature).

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 10 kHz, model (nV/rtHz)
     - 10 kHz, .noise (nV/rtHz)
     - 10 Hz to 100 kHz, model / .noise (uVrms)
     - Largest ratio, model over .noise
   * - tt
     - 36.04
     - 35.87
     - 24.79 / 24.74
     - 1.006 at 5.0 kHz
   * - slow_cold
     - 22.11
     - 22.07
     - 19.26 / 19.23
     - 1.004 at 2.5 kHz
   * - fast_hot
     - 73.59
     - 72.64
     - 33.10 / 33.01
     - 1.013 at 10 kHz

Over 10 Hz to 100 kHz the amplifier's input noise gives 52 to 53 % of the
power at every corner, the flicker noise of the c2 mirror unit 24 to 27 %
and the filter's resistors 8.5 to 12 %. At 10 kHz the filter's own noise
leads at tt (69 %) and slow_cold (88 %), and at fast_hot the amplifier (41 %)
and the filter (37 %) share it. The stretch row of 20 uVrms at tt therefore
needs a quieter amplifier and c2 mirror unit, not a larger filter. Above 100
kHz the sources that pass through the loop read high, because the model does
not carry the loop's falling gain, and the filter leaves little of them there.

8. Curvature trim at a second temperature and the 7-bit string
---------------------------------------------------------------

The review of the later work (findings L1 and L2) and of the landed block
(A1 to A5, B1 to B5, C1 to C4) is answered below. The runs named are `signoff
sim signoff/lunagap.toml BENCH` runs of 2026-12-25 at one corner each, on the
extracted core unless marked schematic, and the block benches of `make
blocks-bench`. The whole sign-off of both configurations is the run of CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - #
     - Finding
     - Fix
     - Covered by
   * - L1
     - A rule that matches V(T2) to V(27 C) after the rounded retrim picks
       the wrong r3 code at slow_cold.
     - lunagap/two_point.py: the retrim is taken unrounded, V(T2) - V(27 C)
       is aimed at an offset that the model sets, and the 27 C code is moved
       by the rounded step only after the r3 code is chosen. T2 is 125 C and
       the offset -0.6 mV, the least worst of 93 settings over the three
       corners with their neighbouring offsets (tables/two_point_setting.txt).
     - tc_two_point at every corner: 5.55 / 5.08 / 4.09 ppm/C at tt /
       slow_cold / fast_hot (two_point bench, three corners, offset -0.5 mV,
       which picks the same codes as -0.6 mV in the model); the planted
       fault with the offset's sign slipped.
   * - L2
     - R3 of 0 to 300 kohm and an amplifier offset of 0.42 mV sigma cannot
       hold the corners with mismatch.
     - R3 of 31 segments of 20 kohm with 32 taps and the selector
       lunagap_r3sel. The amplifier's pair is 1280u/5u over a 20u/25u load,
       0.179 mV sigma of offset (0.418 before).
     - `signoff sim bench/corners.toml offset --schematic --samples 30`;
       the r3 codes chosen at the corners are 6 / 3 / 11, inside 0 to 31;
       the ten-sample record tables/two_point_samples.txt.
   * - A1
     - Single via cuts and shared returns add 40 to 60 ohm to the core's
       current paths.
     - Via arrays of two or more cuts on every current path, one vss node on
       R1's foot with Q1's emitter and the Q3 emitters on wires of their own.
       lunagap/wiring.py computes each path from the drawn shapes
       (bench/wiring.inc): 4.79 ohm from the Q2 emitters to R1, 4.13 at R1's
       foot, 1.13 at R2a's head, 10.91 on Q1's emitter.
     - The wiring bench that inserts these resistors is not built yet (open
       list, wiring_bench).
   * - A2
     - PSRR under 50 dB from 2.8 to 11.2 kHz at fast_hot.
     - The larger Miller capacitor moved the 1 kHz figure to 68.7 dB at
       worst (schematic, three corners). The band is not yet stated in the
       datasheet.
     - Open list, datasheet_section9.
   * - A3
     - Self-heating on in the extraction and off in the schematic records.
     - selft=0 removed from every npn13G2 of the core and of the R3 selector's
       block bench, so the schematic and the extraction run the kit's
       default; the schematic and extracted two-point runs at tt now agree to
       every printed digit (5.5537 ppm/C).
     - tc at slow_cold 15.41 ppm/C, extracted. The device tables of make
       tables still use selft=0 (open list, device_tables).
   * - A4
     - Supply current given at tt only.
     - Not yet in the datasheet.
     - Open list, datasheet_section9.
   * - A5
     - 85 mV of saturation margin on the c1 mirror unit at slow_cold.
     - The cascode bias diode is 1.25u/10u (2u/10u before): 0.516 V across the
       unit against a saturation voltage of 0.300 V, 216 mV of margin.
     - A plain ngspice op of the schematic at ss, -40 C, 3.0 V with the kit's
       vdss of the unit; at ff, 125 C, 3.6 V the unit keeps 455 mV.
   * - B1, B2
     - make typ fails on a fresh clone and starts every start-up case at once.
     - typ depends on layout and passes -j $(JOBS); lunagap/typ.py labels the
       sweep as the extracted core's. The README's set-up line installs every
       package that the project imports.
     - make typ was not run in a fresh clone in this work, and its run time is
       not yet stated.
   * - B3, B4
     - The datasheet does not say that vref cannot drive an ADC, and its trim
       procedure cannot be followed on a tester.
     - Not yet in the datasheet.
     - Open list, datasheet_section9.
   * - B5
     - No LEF, abstract, behavioural model, absolute maximum ratings or line
       regulation.
     - Left for the whole block (architecture section 9.6).
     - Not covered.
   * - C1
     - A new row of the configuration can be left out of the datasheet.
     - The datasheet refuses any configured row that it does not place.
     - tests/test_datasheet.py, with an extra row that must fail.
   * - C2
     - Block benches include a corner file that nothing writes.
     - lunagap/block_bench.py writes corner.spice and runs a block bench at the
       three corners (make blocks-bench); it serves the R3 selector.
     - make blocks-bench for r3sel passes at three corners; trim_block.sp
       still drives 64 taps (open list, block_benches).
   * - C3
     - The Miller fault patch took its context from comment lines.
     - The Miller, R3 and two-point patches are cut with one line of context
       on device or code lines, and the layout patch on drawing lines.
     - `patch --dry-run` of each patch; the faults' own runs in CI.
   * - C4
     - loop.sp retypes the top cell, so a change of the top cell is not seen.
     - tests/test_loop_bench.py compares every instance of the top cell with
       the loop bench, with only the amplifier's output opened.
     - That test, and a case with a moved net that must differ.

8.1 Two-point trim
~~~~~~~~~~~~~~~~~~

The two-point bench reads the part as a tester does. At 27 C the 27 C code is
trimmed with r3code at its default, the step to the next main code is read,
and vref is read at each of the 32 r3 codes. At 125 C the step and the 32
readings are taken again. The rule of lunagap/two_point.py turns the 66
readings into the r3 code and the final 27 C code, and a second deck sweeps
the part from -40 to 125 C at those codes. A check compares the second
deck's vref at 27 C with the readings, so that both decks see one part. The
model applies the same rule to its own Vref(T). The following table holds the
figures of `signoff sim signoff/lunagap.toml two_point --corner
tt,slow_cold,fast_hot` (extracted core, offset -0.5 mV) beside the one-point
tc deck.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - 27 C code, one-point
     - r3 code
     - Final code
     - TC two-point (ppm/C)
     - Model (ppm/C)
     - Vref error (mV)
   * - tt
     - 64
     - 6
     - 64
     - 5.55
     - 5.53
     - 0.467
   * - slow_cold
     - 60
     - 3
     - 61
     - 5.08
     - 5.07
     - 0.916
   * - fast_hot
     - 67
     - 11
     - 66
     - 4.09
     - 4.09
     - 0.384

The one-point TC at slow_cold is 15.41 ppm/C on the same circuit (tc deck,
extracted). Even with every code free, the curvature trim leaves about 4 to 6
ppm/C at the nominal corners, because the cold end is not measured. At r3 code
31 the output noise is 26.64 uVrms at tt and 70.05 nV/rtHz at 10 kHz at
fast_hot (rows noise_integrated_r3max and noise_10k_r3max in the clean-clone
run of `make test` of 2026-12-25, extracted), within the specification's 40
uVrms and 100 nV/rtHz.

The start-up deck found a hazard of the selector. While the supply ramps, the
core runs from about 1.2 V but a switch conducts only from about 1.6 V, so
Q3 had no base drive and its VCE reached 1.31 V at slow_cold, -40 C with the
1 ms ramp. The far end of R3 is now tied to the base, and the worst VCE at
slow_cold is 1.122 V (design failures, entry 27). The margin of 78 mV is thin
and stands as a finding for the next review of the selector.

Ten mismatch samples at tt (`make two-point-samples`, extracted core, made
before the tie, whose closed switch shorts only the segments beyond its tap)
trimmed to r3 codes 4 to 8 and 27 C codes 50 to 79, with TC from 4.07 to 5.90
ppm/C against the 12 ppm/C row and a Vref error of 0.758 mV at most.

Each two-point run takes about 12 CPU minutes on the extracted core: 113
operating points, each of which ngspice starts again with gmin stepping.
Reading four codes a dc sweep and the KLU solver were tried and dropped
(design failures 26). Ten mismatch samples would add about 120 CPU minutes to
CI, so that row runs in `make two-point-samples`. Section 9 cuts the readings
to eight, brings the run to about 2 CPU minutes and moves the ten samples into
make test, and section 9.1 takes up the VCE margin of Q3 at every r3 code.

9. Sign-off cost and Q3's VCE at every curvature code
-----------------------------------------------------

The review of the curvature trim as landed (findings D1 to D6), of the work
order and sign-off budget (E1 to E5) and of the datasheet (F1) is answered
below. The runs named are `signoff sim signoff/lunagap.toml BENCH` runs of
2026-12-26 on the extracted core, and the clean-clone run of `make test` of
section 9.3.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - #
     - Finding
     - Fix
     - Covered by
   * - D1
     - Q3's VCE in start-up passed 1.2 V at every r3 code above about 5.
     - X did not follow a lasting surge but rang, because Q3 feeds its own
       base through R3 and the base capacitance, a loop that 620 kohm leaves
       lightly damped. A 37u x 37u cap_cmim (about 2 pF) from X to the base
       of Q3 in lunagap_r3sel damps it at every code. It carries no DC
       current, so neither the bow nor the two-point rows see it. A switch
       across R3 held by the start-up was tried first and left 1.597 V,
       because the ringing outlasts the start-up (design failures 32).
     - vce_max_r3max and startup_r3max at every corner, both temperature
       ends and both ramps (section 9.1); make startup-codes, every r3 code;
       make crossings.
   * - D2
     - The two-point rule took an end r3 code silently and stopped on an
       out-of-range retrim.
     - choose() considers only the r3 codes whose rounded 27 C retrim stays
       within 0 to 127, and rejects a part whose chosen gap lies more than
       half a step from the aim (fail bin 1) or that has no such code (fail
       bin 2). The bench prints the bin, which the row two_point_bin holds at
       0, and the model's two-point record counts both bins.
     - tests/test_two_point.py (parts below r3 code 0 and above 31, a best
       code excluded by its retrim, garbled and missing readings);
       tables/model_two_point.txt, no rejected part in 1,000 draws a corner.
   * - D3
     - tables/crossings.txt was of the 6-bit string and the earlier
       amplifier.
     - make crossings rerun on this circuit, with the rows at r3code 31.
     - tables/crossings.txt of 2026-12-26 (section 9.1).
   * - D4
     - The whole sign-off cost about 375 CPU minutes.
     - The trim search reads the code from the taps of one solution and
       confirms it at the pin; the tc deck sweeps temperature in two parts;
       the trim bench reads all 128 codes from one solution; the two-point
       readings take 8 solutions with vref straight between r3 codes 0, 5
       and 31; the model's decks are temperature sweeps; the start-up
       transient lets its step grow once the core has started.
     - CPU seconds of each bench before and after (section 9.3); the
       clean-clone run of make test.
   * - D5
     - make typ ran 24 minutes from a fresh clone.
     - The speed-ups of D4.
     - The fresh-clone run of section 9.3.
   * - D6
     - The README's meter figure was wrong.
     - A 20 Gohm meter loads vref by 0.098 mV at 1.89 Mohm, a 10 Gohm meter
       by 0.195 mV, as the README now states.
     - README section 3.
   * - E1
     - The start-up bench judged every r3 code's final value against the
       datasheet target.
     - At the default code the regulated value must still lie within 1 % of
       the target (startup_final). At any other code the settling is judged
       against the run's own operating point, which is valid when the loop
       regulates (c1 and c2 within 10 mV) and vref lies within 10 % of the
       target. No final-error row stands at r3code 31.
     - startup_r3max at every corner.
   * - E2
     - The start-up budget counted 36 runs where the rows make 48, and a run
       could not go below 45 to 70 CPU s.
     - The rows at r3code 31 share one set of 12 runs at the corner's supply.
       The trim search takes two solutions, and the transient holds its step
       at 0.5 us or less until Q1's collector and X have stayed within 1 %
       of the regulated state for 10 us, then lets it grow under the corners
       of a pacer source every 10 us (design failures 33).
     - 53.7 CPU s a run at tt (section 9.3).
   * - E3
     - The budget's lines did not add up with the real run counts.
     - The cost is stated as measured runs times CPU seconds (section 9.3).
     - The clean-clone run of make test.
   * - E4
     - With fewer two-point readings no run of CI sets every r3 code.
     - make test runs the block benches of the R3 selector (every r3 code,
       at the corner temperature and at 125 C) and of the trim selector
       (every trim code) at tt, slow_cold and fast_hot.
     - make blocks-bench in make test.
   * - E5
     - A reject bin only at r3 codes 0 and 31 lets an excluded best code
       through.
     - Any part whose chosen code misses the aim by more than half a step is
       rejected (fail bin 1).
     - tests/test_two_point.py.
   * - F1
     - The datasheet did not say when the code pins must be valid, and placed
       the 6-bit string's records under the 7-bit trim.
     - Section 6 states the codes final from the ramp's start, and section 5
       labels both records.
     - tests/test_datasheet.py.

9.1 Q3's VCE at every r3 code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The following table holds the largest VCE of Q3 in the start-up deck with the
10 us ramp, which gave the larger value at every code and corner, on the
extracted core. Each figure is the larger of the runs at 3.0 V and at the
corner's supply. Codes 0 and 11 come from `signoff sim signoff/lunagap.toml
startup --corner tt,slow_cold,fast_hot --at r3_code=N` of 2026-12-26 at
000b640, codes 5 and 31 from the rows vce_max and vce_max_r3max of the
clean-clone run of section 9.3 (code 31 runs at the corner's supply only). The
specification's limit is 1.2 V. Before the bypass capacitor the same deck gave
1.617 V at r3 code 31 and 1.417 V at r3 code 11 (slow_cold, -40 C).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - r3 code
     - tt, -40 C
     - tt, 125 C
     - slow_cold, -40 C
     - slow_cold, 125 C
     - fast_hot, -40 C
     - fast_hot, 125 C
   * - 0
     - 0.795
     - 0.601
     - 0.800
     - 0.610
     - 0.794
     - 0.595
   * - 5
     - 0.932
     - 0.601
     - 0.945
     - 0.612
     - 0.914
     - 0.595
   * - 11
     - 0.987
     - 0.641
     - 0.990
     - 0.652
     - 0.979
     - 0.630
   * - 31
     - 0.984
     - 0.667
     - 0.982
     - 0.677
     - 0.990
     - 0.663

Every r3 code was then run at -40 C with the 10 us ramp, the condition of the
largest VCE at the four codes above, at 3.0 and 3.6 V and the three corners
(`make startup-codes`, tables/startup_codes.txt, 2026-12-26, extracted core,
192 runs). The largest VCE of Q3 in start-up is 1.001 V at fast_hot, r3 code
20, 3.6 V, and it lies between 0.98 and 1.001 V at every code from 10 to 31
at fast_hot, so the peak lies inside the range and not at code 31, whose
0.990 V the row vce_max_r3max judges in CI, 11 mV lower. The slowest settling
is 717.1 us (slow_cold, r3 code 0). Every run's figure is within the
specification's 1.2 V and 1000 us. The run took 8788 CPU s (1128 s of wall
time on 8 cores), too long for CI. make startup-codes ends with an error
status, because startup_final, whose row stands at the default code alone,
prints as not measured at the other 31 codes; the record's second line says
so.

In steady state the VCE of Q3 rises with the r3 code, by the drop of IB3
across R3, and is largest at r3 code 31: 0.790 and 0.626 V at tt, 0.801 and
0.665 V at slow_cold, 0.783 and 0.603 V at fast_hot, at -40 and 125 C (bench
r3_steady, `signoff sim bench/corners.toml r3_steady --schematic --corner
tt,slow_cold,fast_hot --at temp=T`, schematic, every one of the 32 codes). The
bypass capacitor's leakage is at most 0.079 pA in the same runs, against an IB3
of 6.4 nA or more, so it moves no figure of the bow or the two-point rows.

The start-up settles within 1000 us at every code (startup_r3max: 716.1 us at
slow_cold, -40 C, 10 us ramp, in the clean-clone run).
At r3 code 31 the regulated vref lies 0.50 % (tt, -40 C) to 2.08 %
(slow_cold, 125 C) from the datasheet target, the curvature of a part with
26 codes more R3 than it needs, which is why no final-error row stands there
(E1).

9.2 The two-point rule at its ends
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two-point readings are now eight: vref at the 27 C code with r3 code 0, 5
and 31 and at the code above it with r3 code 5, at 27 C and at 125 C. The rule
takes vref as straight between the r3 codes read, which moved the predicted
gap by at most 4.2 uV at tt and 8.4 uV at slow_cold against readings at all 32
codes, about a hundredth of one r3 step, and changed no choice
(`signoff sim bench/corners.toml two_point_every_code --corner tt,slow_cold`).
Among the r3 codes whose rounded 27 C retrim stays within 0 to 127 it picks
the one nearest the aim, and rejects the part in fail bin 1 when that code
misses by more than half a step, or in fail bin 2 when no code is in range.

In the clean-clone run of section 9.3 every nominal corner and every one of
the ten mismatch samples at tt fell in bin 0: the nominal corners chose r3
codes 6, 3 and 10 (tt, slow_cold, fast_hot) with TC of 5.55, 5.08 and 5.59
ppm/C against the 10 ppm/C of tc_two_point, and the samples chose r3 codes 4
to 8 and 27 C codes 50 to 79 with TC of 4.07 to 5.90 ppm/C against the 12
ppm/C of tc_two_point_mismatch. Their largest miss was 0.499 of a step, at
fast_hot. The model's 1,000-sample record of the two-point trim
(tables/model_two_point.txt, make model, 2026-12-26) chose r3 codes 1 to 17,
rejected no part in either bin at any corner, and put the worst TC of a passing
part at 8.87 ppm/C (slow_cold). tests/test_two_point.py gives the rule parts
that need a code below 0 or above 31, a best code passed over because its
retrim leaves 0 to 127, a part with no code in range, a falling gap, and
missing, repeated, garbled and non-number readings, each of which must end in
its bin or an error. The planted fault of the two-point trim, the offset's
sign slipped, was caught by tc_two_point in the same run.

9.3 Sign-off cost
~~~~~~~~~~~~~~~~~

The following table holds the CPU seconds of one run of each bench at tt,
before (ac0e3ae) and after (000b640, whose benches fb955b2 keeps), from
`/usr/bin/time signoff sim signoff/lunagap.toml BENCH --corner tt --samples 0
-j 1` in a checkout of each commit on 2026-12-26, user plus system time over
the runs that the command made. Both sets shared the 8 cores with other runs
(up to 16 at once), so the loop bench, whose deck did not change, reads 22.4 s
before and 25.9 s after. The runs in make test count the
rows' corners, conditions, samples and faults, and the CPU minutes in all are
those runs times the CPU seconds after; the two_point line counts each of the
ten mismatch samples at the cost of a nominal run. The clean-clone run of
.ci/run at fb955b2 (empty HOME, 8 cores, 2026-12-26) took 1196 s of wall time
and 6388 CPU s (106.5 CPU minutes) in all, against 4785 s and 416 CPU minutes
at ac0e3ae; the tests, block benches, layout, core configuration and the
datasheet's leakage run take the 11 minutes that the benches leave. The
README's set-up line, `make typ` with its pip install, took 255 s of wall time
and 818 CPU s from a fresh clone at 000b640 with an empty HOME (2026-12-26),
against 24 minutes at ac0e3ae. At 4af6fc3, which adds make startup-codes and
changes no bench, .ci/run took 1212 s of wall time and 6393 CPU s and make typ
261 s and 865 CPU s, both from fresh clones with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Bench
     - Runs in make test
     - CPU s a run before
     - CPU s a run after
     - CPU min in all after
     - Budget (architecture 9.5)
     - What changed
   * - tc
     - 34
     - 328
     - 24.7
     - 14.0
     - 17
     - temperature as two sweeps from 27 C; trim search of two solutions
   * - two_point
     - 16
     - 943
     - 113.5
     - 30.3
     - 22
     - eight readings; search as above
   * - startup
     - 36
     - 171
     - 53.7
     - 32.2
     - 30
     - step held small only until the core has started
   * - model
     - 6
     - 560
     - 49.6
     - 5.0
     - 10
     - the core deck as temperature sweeps
   * - loop
     - 24
     - 22.4
     - 25.9
     - 10.4
     - 10 for the five
     - none (the search only)
   * - trim
     - 3
     - 805
     - 13.0
     - 0.7
     -
     - all 128 taps from one solution, the pin at code 127
   * - noise
     - 6
     - 72.3
     - 15.4
     - 1.5
     -
     - search as above
   * - psrr
     - 3
     - 79.1
     - 12.1
     - 0.6
     -
     - search as above
   * - supply
     - 1
     - 47.3
     - 46.5
     - 0.8
     -
     - none

The whole stays within the 150 CPU minutes, but three lines pass their
budget: two_point by about 8 minutes (its ten samples were counted at 70 CPU
s in the budget), startup by about 2 and the group of the five small benches
by about 4, because the loop's 12 runs and its fault's 12 make 24. Of the 150
minutes, 43.5 are left for the buffered output against the 30 that the
budget gives it. No run was made on a 2-core machine.

Each changed bench's figures were compared with the deck before the change in
the same runs at tt and in runs at slow_cold (before: the same command with
--corner slow_cold at ac0e3ae; after: the clean-clone run). The tc sweep and
the bow sweep match at every one of their 35 temperatures within 0.014 uV at
tt and 0.028 uV at slow_cold, far inside ngspice's vntol of 1 uV, and the tc,
vref_error and bow figures are unchanged. The largest trim step moved from
1.9191 to 1.9187 mV at tt and from 1.9201 to 1.9196 mV at slow_cold, each
within 1 uV, with the range unchanged, because 129 operating points were each
solved to vntol while the new bench reads every tap of one solution. The
noise figures are unchanged at r3code 5 (18.691 uVrms at tt, 14.501 at
slow_cold) and within 0.04 % at r3code 31; psrr_1k is unchanged (73.25 dB at
tt, 67.975 dB at slow_cold). The two-point codes and TC are unchanged (5.5518
and 5.0767 ppm/C), and the predicted gap moved by 7.2 uV at tt and 7.9 uV at
slow_cold, the straight-line reading of section 9.2. The model's one-point TC
moved by at most 0.002 ppm/C (5.8543 to 5.8536 at tt, 15.318 to 15.316 at
slow_cold) and its two-point TC by 0.03 ppm/C at slow_cold (5.0746 to 5.0450),
because its readings are now the rule's eight. The start-up deck changed together
with the circuit (the bypass capacitor), so it has no like-for-like
comparison. Its final errors are unchanged in every run at tt and slow_cold,
its settling times moved by 0.3 to 0.5 us (524.02 to 524.43 us at tt and
716.57 to 716.96 us at slow_cold, -40 C, 10 us ramp), which both the
interpolated crossing and the capacitor touch, and Q3's VCE at -40 C with the
10 us ramp fell from 1.052 to 0.932 V at tt and from 1.122 to 0.945 V at
slow_cold, the capacitor's work (section 9.1). At 125 C and with the 1 ms ramp
the VCE moved by 3 mV at most.
