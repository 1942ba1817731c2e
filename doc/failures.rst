..
   ------------------------------------------------------------------------------
   failures.rst   design failures met and their fixes
   ------------------------------------------------------------------------------

lunagap design failures
=======================

Each failure below was met while the first cut was built at the typical corner.
The runs named are `signoff sim` runs of signoff/lunagap.toml and plain ngspice
runs of decks derived from them.

1. Loop oscillation with a small Miller capacitor
-------------------------------------------------

The Miller capacitor was cut from 2.4 pF to 0.6 pF to raise the 1 kHz PSRR.
The start-up transient at tt and 125 C then settled into a limit cycle near
100 kHz with vref swinging from 0.86 to 1.34 V, while the AC PSRR run, which
starts from a DC solution, still reported 61 dB. The cause is a second pole
close to the crossover of the regulation loop. The capacitor was made larger
again (section 5), and the loop bench now measures the phase margin at every
corner.

2. Operating points that would not converge after a code change
---------------------------------------------------------------

After the trim search altered a code pin, `op` failed in gmin and source
stepping with singular-matrix warnings on the pass-tree and filter nodes and
fell back to a transient operating point that took minutes. The off pass gates
leave nodes connected only through capacitors and leakage. The simulator option
rshunt = 1e15 ohm ([spice] options of signoff/lunagap.toml) fixed it. In plain
ngspice runs of the tc deck at code 0, a shunt of 1e14 ohm moved vref by 0.9 uV
against no shunt and 1e16 ohm by 0.006 uV, so 1e15 ohm moves it by about 0.1 uV.

3. Temperature sweep by `dc temp`
---------------------------------

A `dc temp -40 125 5` sweep of the core returned two interleaved solutions,
with vref alternating between 0.84 and 1.26 V. Each temperature is now its own
operating point (`option temp`, then a one-point DC sweep that writes the
temperature beside vref).

4. Integrated noise of 66 uVrms
-------------------------------

The first amplifier (input pair 20u/5u, load 5u/10u) gave 66 uVrms from 10 Hz to
100 kHz at tt. Summing the sources of the noise run by block showed 63 uVrms from
the amplifier, nearly all flicker of the pair and the NMOS load, which the core
gain of about 6 carries to vref. The pair was made 40u/10u and the load 10u/40u;
the same run then gave 33 uVrms.

5. PSRR below 50 dB, then phase margin below 45 deg
---------------------------------------------------

With one tail unit and 2.4 pF the 1 kHz PSRR was 47.6 dB at tt, because above
the amplifier's dominant pole the Miller capacitor holds the output to the
first stage, which is referred to ground, while the mirror needs pgate to
follow vdd. The attempts, each from the loop and psrr benches through
`signoff sim`, were the following.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Phase margin, worst (deg)
     - PSRR, worst (dB)
   * - 1.2 pF, one tail unit
     - 21 to 23 at tt
     - 54.4 at tt
   * - 2.4 pF, two tail units (10u/10u each)
     - 43.3 at fast_hot, -40 C, 3.0 V
     - 51.4
   * - as above, nulling rppd of 20 to 60 kohm, 1.5 times the second
       stage, or one replica device
     - 17 to 46 at tt
     - not run
   * - one tail device of 4u/2u and a bias copy of 2u/4u on pgate, 2.4 pF
     - 44.9 at fast_hot, -40 C, 3.0 V
     - 51.9
   * - as above, 2.5 pF (41u by 41u)
     - 47.6 at fast_hot, -40 C, 3.0 V
     - 51.4

The margin was short because every gate on pgate loads the second stage. The
tail and the cascode-bias copy need no matching, so they were made small, and a
slightly larger Miller capacitor then met both rows.

6. Loop gain negative at DC
---------------------------

The first loop bench opened the loop between the amplifier output and pgate
while the amplifier's tail gate was wired to its own output inside the cell.
The tail path then formed a local loop on the driver side of the break, and the
measured loop gain was about -1600 at 1 mHz. The amplifier got a bias port for
the tail gate, tied to pgate in the top cell, so the break opens every feedback
path and the measured DC loop gain is near 100 dB.

7. Start-up transient that ran at code 0
----------------------------------------

The start-up deck settled to tap0 instead of the trimmed code because
`alter @$pin[pwl]` does not expand the variable, so the code pins stayed at 0 V
in the transient. Each pin is now altered by its own name.

8. Transient stopped at -40 C with the 10 us ramp
-------------------------------------------------

At tt, -40 C and a 10 us supply ramp the transient stopped with "timestep too
small" on Q1 at about 1 us, near 0.3 V of supply. gmin, reltol, abstol,
itl4, trap integration and xmu did not help. Holding the largest step under a
fortieth of the ramp (0.25 us) did, so the deck sets it from the ramp time.

9. Control-block values lost between analyses
---------------------------------------------

Vectors made with `let` vanish when an analysis opens a new plot, and
`.param` values cannot be read in a control block. Values that must outlive an
analysis are kept in `set` variables, and the target and ramp time are read
through nodes held by a source.

10. Characterisation loop that found false solutions
----------------------------------------------------

The R3 sizing bench forces the collector currents with an ideal loop. With a
loop gain of 1e4 or more the operating point failed and fell back to a
transient one while ngspice still exited 0, and without a base resistor the
sweep jumped above 115 C to a solution with the transistor saturated. The loop
gain is 1e3, a 100 kohm base resistor is in place, the sweeps run outward from
27 C in 1 C steps, and lunagap/tables.py stops on any warning in the log.

11. `meas` on a noise analysis
------------------------------

`meas` refuses noise results, so the 10 kHz density was read as nothing. The
noise deck takes it from the spectrum point at 10 kHz (20 points a decade from
10 Hz) after checking that frequency.

12. Swapped filter above the 10 kHz noise row
---------------------------------------------

The filter's 1.9 Mohm second resistor gave 65.75 of the 89.95 nV/rtHz at
10 kHz at fast_hot, so the small resistor and the large capacitor were moved
to the output side at the same MIM area (first section 237 kohm with 30.2 pF,
second 118.5 kohm with 235.6 pF). The noise bench then gave 101.34 nV/rtHz at
fast_hot. R1 charges both capacitors, so the two poles merge into one slow pole
that passes more of the core noise. The large resistor stays in the second
section, and R2 was cut to 1.07 Mohm with C2 doubled at the same MIM area
instead (design review, section 5).

13. Start-up transient stopped at -40 C with the 1 ms ramp
----------------------------------------------------------

With the resized filter the start-up bench stopped with "timestep too small" on
Q1 at slow_cold, -40 C and the 1 ms ramp, at 0.50 ms, near 1.5 V of supply,
where the loop takes over from the start-up. Plain ngspice runs of the same deck
also stopped there for three of five small changes to the filter (R1 0.4 %
shorter, 0.4 % or 0.8 % longer, or one wire load 5 fF smaller), and passed for
all six filters tried, the first cut among them, with the largest step at
0.5 us instead of 1 us, each settling in 233 to 236 us. The deck now holds the
step at 0.5 us or less.


14. Drawn core refused by LVS for its wire loads
------------------------------------------------

The first LVS run of the drawn core stopped before any matching, because the
schematics of lunagap_ptat and lunagap_output still held the estimated wire
loads (cw_* capacitors), which no layout can draw. A drawn block takes its
wiring from the extraction, so the generator no longer writes them.

15. Faults in the first layouts of the core
-------------------------------------------

The KLayout script of the core met these faults in DRC, LVS and extraction
before its first clean run (`signoff run signoff/lunagap_core.toml`):

- M2.b notches where 0.3 um stubs met 0.4 um via pads. The stubs are now as
  wide as the pads.
- Open buses, because the wire routine drew a wire from a higher to a lower
  point the wrong way. It now sorts its end points.
- Sal.b between salicide blocks of neighbouring rppd units at a 2.8 um pitch.
  The pitch is now 2.9 um.
- NW.e1 and pSD.b at the N-well ties, cured by a wider N-well margin and a
  cascode row raised by 0.3 um.
- LU.a, with the cascodes 24 um from the only N-well tie. A second tie sits
  above them.
- vdd shorted to c1, c2 and top, where the upper tie's Metal2 rail crossed the
  cascode drains. The rail now meets vdd at its left end only.
- Floating dummy resistors. The dummies are joined and tied to the substrate
  through a ptap1.
- 36.7 fF between c1 and c2 in the extraction. A vss track now runs between
  them and unused tracks are trimmed, which leaves 1.64 fF.

16. Extracted core without an operating point
---------------------------------------------

Magic leaves the body of every rppd unit as a net with capacitance only, which
only the simulator's shunt holds. With 423 units the first operating point at
rshunt = 1e15 ohm had not converged after 8 minutes. Both configurations now
use 1e13 ohm, which moved vref by 9 uV and the TC by 0.01 ppm/C on the
schematic tc deck at tt.

17. Start-up time measured from a false initial state
-----------------------------------------------------

At the crossing of ff transistors with res and cap wcs, the start-up bench gave
1046 us at -40 C with the 10 us ramp, over the 1000 us row. Its transient began
from the operating point at zero supply, in which the filter nodes, held only by
off pass gates and capacitors, sat at 7.7 V, so the figure measured their
discharge. The transient now starts with every node at 0 V (uic), as in a part
that has been unpowered, and the same case settles in 760 us (plain ngspice run
of the bench's own deck).

18. Planted R3 fault not extractable on the drawn core
------------------------------------------------------

Once the models configuration took the extracted core, the R3 ten-times fault
rebuilt the layout with 391 um R3 strips, which ran up across the mirror and
shorted vdd, pgate and pcas to the substrate, so the fault run gave no value
instead of a failing tc_typical. R3's strips now hang down from a fixed top
into the free space below the core, and the faulted layout passes LVS against
the faulted schematic.

19. make corners on the schematic core without a TC
---------------------------------------------------

Once the tc deck named the flat nets of the extracted core (xout_x), the
schematic runs of `make corners` stopped at the R3 drop, because the schematic
core keeps its hierarchy (xout.x), and every sample was recorded as failed.
make corners now runs bench/tc_schematic.sp, which differs only in those two
net names, and its record says that it is schematic.

20. Larger amplifier input pairs that lost the operating point
--------------------------------------------------------------

Widening the input pair to cut the offset and raise the 1 kHz PSRR lowers its
VSG, so at fast, 125 C, where the input common mode is lowest, the pair's
drains came within a few tens of millivolts of its tail. The first cut's
40u load held d1 too high for that. With a pair of 80u/10u or 120u/3.3u the
operating point at fast_hot and 125 C was a second, high-current state
(pgate 0.65 V, d1 2.64 V, top 2.87 V) with a loop gain of -17.7 dB, and no
nodeset led back to the normal state. A quarter-size replica for the
second-stage pull-up let the operating point fall into the zero-current state
in some mismatch samples at tt. The cure was a shorter load (15u/20u), which
lowers d1 and raises the mirror pole, with the two full-size replicas kept.

21. Model decks voided by the extraction's warnings
---------------------------------------------------

The model's first core deck on the extracted core was refused because its log
held thousands of lines of r3_cmc vmax warnings and singular-matrix warnings of
the dummy npn13G2 units on the way to each operating point, and the model's
deck runner failed on any line with the word warning. The decks of signoff
carry the same lines. The model now fails only on errors, aborts, time-step
and convergence failures, a transient operating point and unknown or missing
models, and every row that it reads must be present and finite.

22. Resistor units measured before their operating point
--------------------------------------------------------

The first rppd unit deck computed each unit's resistance from i(vr0) ahead of
the `op` of each temperature, so ngspice had no current vector and the deck
stopped. Each temperature step is now written as the change of temperature,
then `op`, then the measurements, in one function that every model deck uses.

23. Two fault builds that raced in the kit's PCell library
----------------------------------------------------------

With the R3 fault planted twice, signoff built both faulted layouts at the
same time, and one build stopped because the kit's PCell library deletes a
preprocessed module of a fixed name in the temporary folder after loading it,
which the other build had already deleted. The fault gave no value. make
layout now points TMPDIR at build/tmp of its own copy of the project.

24. Trim selector port list one tap short
-----------------------------------------

With seven levels the generator of the trim selector wrote the port list in
lines of eight taps that started after the first eight ports, so the seventh
code pin pushed tap127 off the end and every whole-reference deck stopped with
too many nodes for lunagap_trim. The port list is now written from one list of
every port in lines of eight.

25. Code pins refused at valid codes
------------------------------------

The range test of the fixed trim code and of the r3 code read each code
through a node and compared it with its own floor. The solved level of a
node driven to 3 V or 6 V through 1 Mohm misses the integer by a few ulp, so
r3 code 6 and trim codes such as 3 were refused as not codes (a plain ngspice
deck of the test alone, every code from 0 to 127 and 0 to 31). The codes are
now rounded before the range test, and the test fails only when the level is
more than 1e-6 from an integer.

26. A dc sweep of the code pins gave no speed
---------------------------------------------

The two-point readings were first taken four r3 codes a dc sweep, in the hope
that each point would start from the one before instead of gmin stepping from
the start. On the schematic at tt the four points took 8.7 s against 1.8 s for
one op (ngspice rusage of the readings deck), so each reading is its own op
again. KLU took 1.7 s against 3.3 s for one op of the extracted core at
slow_cold, but with it the op failed to converge (gmin and source stepping
failed) in the readings deck of the extracted core at slow_cold and in the
noise deck at tt with r3code 31, where the default solver converged. KLU was
not kept.

27. Q3 without base drive during the supply ramp
------------------------------------------------

With the base of Q3 fed only through the selected switch of the R3 selector,
the start-up deck at slow_cold, -40 C and a 1 ms ramp gave a VCE of 1.31 V on
Q3, over the 1.2 V row (0.80 V before the selector). The core starts at about
1.2 V of supply, but the switch needs its gate about 0.75 V above the base, so
until vdd passed about 1.6 V no switch conducted, Q3 had no base current and X
followed the supply up. The far end of the R3 string is now tied to the base
in the top cell. With no switch closed R3 is the whole string, 620 kohm,
and a closed switch shorts the segments beyond its tap. The start-up deck at
slow_cold then gave 1.122 V at most over its four cases, at -40 C with the
10 us ramp, which leaves 78 mV to the row.

28. A failed gmin stepping voided the model at slow_cold
--------------------------------------------------------

With the kit's self-heating on every npn13G2, the model's single-device deck
at slow_cold printed a failed dynamic gmin stepping on the way to one
operating point, and ngspice then converged by true gmin stepping. The model
voided every run whose log held "stepping failed", so model_agreement, model_tc
and the two-point rows gave no value at slow_cold in a clean-clone run of CI.
The model now fails on errors, a transient op, a failed convergence and the
rest as before, but not on a gmin stepping that another method completes.

29. The R3 fault voided the model instead of failing it
-------------------------------------------------------

With R3 planted ten times too large and the kit's self-heating on every
npn13G2, the model's single-device deck at tt fell back to a transient op,
which voids the run, so model_tc gave no value at tt where it must fail. The
same fault still fails tc_typical. The item stands in the open list until the
model's single-device deck reaches its operating point with self-heating on.

30. Single-device operating points above 60 C
---------------------------------------------

Design failure 29 came from the start from zero of every operating point. A
diode-connected npn13G2 unit at 5 uA with the kit's self-heating reached its
operating point by direct Newton iteration from -40 to 60 C, but from 65 to
125 C the iteration gave NaN for the device temperature and only dynamic gmin
stepping found the solution (plain ngspice decks of one unit at tt; with
selft=0 the unit converged directly at 65 C). The unit deck solved 35 separate
operating points, so every run at every corner went through 13 gmin steppings.
With R3 planted ten times too large the unit currents moved by about 1e-5, and
at 105 C gmin and source stepping failed as well, so a transient operating
point followed.

Each model deck now sweeps temperature with `dc temp` in three parts from 27 C
outward (27 C alone, 25 down to -40 C, 30 up to 125 C). Only the first point
of a part starts from zero, and every such point lies between 25 and 30 C. A
unit's current, which differs at each temperature, comes from a B-source that
follows temper through a piecewise-linear table of the core deck's currents.
The current that each unit ran at is read back and must lie within 1e-9 of its
table. Self-heating stays at the kit's default, and the unit deck needs no gmin
stepping at tt, slow_cold or fast_hot, with or without the fault. With the fault
planted, model_tc gave 168.48, 322.25 and 79.82 ppm/C at tt, slow_cold and
fast_hot (`signoff sim signoff/lunagap.toml model --corner
tt,slow_cold,fast_hot -j 2` in a faulted copy).

The swept terms were compared with the same decks solved as one operating
point a temperature and written at full precision, at tt, slow_cold and
fast_hot. The model's Vref differed by at most 0.054 uV, no term by more than
1.7e-7 of its value and model_tc by at most 0.0001 ppm/C, so the sweep returned
no second solution of the kind met in design failure 3. The earlier decks
echoed six significant digits, and against them model_tc moved by 0.0007,
0.0022 and 0.035 ppm/C at tt, slow_cold and fast_hot.

31. Parts at the ends of the two-point rule
-------------------------------------------

The two-point rule chose the r3 code whose gap lay nearest the aim and only
then moved the 27 C code, so a part whose retrim left codes 0 to 127 voided
its run, and a part that needed an r3 code below 0 or above 31 took the end
code silently with its gap a step or more from the aim (review of the curvature
trim as landed, findings D2 and E5). The rule now chooses only among the r3 codes whose rounded retrim stays within the
string, and rejects a part whose chosen gap lies more than half a step from the
aim (fail bin 1) or that has no such code (fail bin 2). The bench prints the bin
as fail_bin, which the row two_point_bin holds at 0, and a rejected part prints
no TC. tests/test_two_point.py holds a part of each kind.

32. Q3 ringing at the larger r3 codes
-------------------------------------

At r3code 31 the start-up deck gave a VCE of 1.617 V on Q3 at slow_cold,
-40 C with the 10 us ramp, over the 1.2 V row (1.122 V at r3code 5). X did not
follow a lasting surge of base current. It rang between 0.17 V and 1.54 V with
a period near 0.7 us from the start-up's release until about 12 us, because Q3
feeds its own base through R3 and the base capacitance, and with 620 kohm that
loop is lightly damped. An sg13_hv NMOS from X to the base, held closed by the
start-up's sense node, still left 1.597 V, since the ringing went on after the
sense node had fallen (plain ngspice runs of the deck at a fixed trim code). A
37u x 37u cap_cmim from X to the base in the R3 selector now damps the ringing
at every code. The start-up bench then gave 0.982 V at r3code 31 and 0.945 V at
r3code 5, both at slow_cold, -40 C with the 10 us ramp. The capacitor carries
no DC current.

33. Long steps after the start lost the settling time
-----------------------------------------------------

When the start-up bench let the step grow to a fiftieth of the run once the
core had started (nostepsizelimit on the resumed transient, 24 us), vref ran up
to 1.4 mV ahead of the run at 0.25 us while the filter charged, and the settling
time moved by 6 us (tt, -40 C, 10 us ramp, plain ngspice runs). The truncation
test of ngspice is relative to the whole charge on each filter capacitor, so it
never shortened the step, and trtol = 1 changed nothing. A pacer source whose
PWL corners every 10 us are breakpoints now holds the step under about 5 us
after the start. vref then stays within 0.18 mV of the run at 0.25 us over the
whole settling and within 0.02 mV where it crosses the 1 % band. The first
pause, on the trim tap and the top of the string, came only after 180 us,
because the filter's charging current loads the string, so Q1's collector and
X now mark the start.

34. A fixed trim code below -1 ran the search
---------------------------------------------

The trim search refused a fixed trim code above 127 but took any code below 0
as the request to search, which only -1 is (read in the deck while it was
rewritten to read the codes from the sources). A bench given trim_code = -2 by mistake then printed
the figures of a searched part instead of an error. Codes below -1 are now
refused with the same message as those above 127.

35. option noopiter gave no speed
---------------------------------

ngspice's noopiter skips the direct Newton iteration that fails at the start
of every operating point of the whole reference (design failures, entry 26).
It was set in both sign-off configurations with the faster trim search. Once
the search took two solutions a run, it saved nothing on the benches at tt
and the loop deck ran slower with it (signoff sim runs at tt; their CPU
figures were not kept), so it was dropped again.
