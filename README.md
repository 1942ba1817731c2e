# lunagap

lunagap is a curvature-compensated bandgap voltage reference hard block for IHP SG13G2. It runs
from 3.0 to 3.6 V over -40 to 125 C and serves sensor chips whose ADCs need a quiet, flat
reference. A PTAT core sets I = VT ln 8 / R1 in two diode-connected npn13G2 branches (Q1 one
unit, Q2 eight units with R1 in its emitter), held by a two-stage Miller error amplifier that
drives a cascoded sg13_hv PMOS mirror. The mirror copies 4 I into the output branch, where the
current flows down a 128-tap rppd string into the collector of Q3, whose base is fed through R3.
The drop R3 IB3 grows faster than T because beta falls with temperature, and it cancels the bow
of VBE3:

    Vref(T) = VBE3(T) + 4 (R2(code) / R1) VT ln 8 + R3 IC3 / beta(T)

A 7-bit selector of sg13_hv pass gates picks one tap without DC current, and a two-section
rhigh and cap_cmim low-pass filter drives the pin. R3 is a string of 31 rppd segments of 20
kohm hanging from X, and a 5-bit decoder with one sg13_hv switch a tap joins the tap that the
r3code pins select to the base of Q3. With r3code at its default of 5 (100 kohm) the block is
trimmed once at 27 C. A second trim at 125 C picks the r3 code for each part, which removes the
curvature that the HBT corners and mismatch leave (section 3). The design follows the
exponential curvature compensation of "SiGe BiCMOS Precision Voltage References for Extreme
Temperature Range Electronics" (Najafizadeh, Zhu, Krithivasan, Cressler et al.), Section III.

The datasheet is doc/datasheet.rst, written on 2026-12-26 by `make datasheet
RUN=build/datasheet/run` from a copy of the sign-off run of the clean-clone CI run at fb955b2
(section 2), with its leakage run made again; each table names its run and whether its figures
come from the extracted core, the schematic or the model.

## 1. Block diagram

    vdd ─┬──────────────────┬──────────────────────────────────────┐
         │                  │  cascoded PMOS mirror (pgate, pcas)  │
      start-up ─> pgate <─ amplifier (+ c2, - c1)    x1     x1    x4
      (senses top)                                   │      │     │
                                                     c1     c2    top ── tap126 ... tap0 ── R2a
                                                     │      │                                │
                                                     Q1     Q2 (8 units)                     X ── R3 taps ── r3 selector ── base of Q3
                                                     │      R1                               Q3 (4 units)
                                                    vss    vss                              vss

      tap0 ... top ── trim selector (code[6:0]) ── rhigh ──┬── rhigh ──┬── vref (2 pF load)
                                                  cap_cmim ┴  cap_cmim ┴── vss

The pins are listed in the following table.

| Pin         | Direction | Description                                                           |
|-------------|-----------|-----------------------------------------------------------------------|
| vdd         | supply    | 3.0 to 3.6 V                                                          |
| vss         | ground    | substrate and ground                                                  |
| vref        | output    | filtered reference, 2 pF load at most, no DC load                     |
| code[6:0]   | input     | 27 C trim code, static CMOS levels on vdd, at its final level from the start of the supply ramp (datasheet section 6); code 0 is the lowest |
| r3code[4:0] | input     | curvature code, static CMOS levels on vdd, at its final level from the start of the supply ramp (datasheet section 6), R3 = 20 kohm times the code; tie to 5 for the one-point trim |

## 2. Results

The following table holds the figures of the spec group of `signoff run signoff/lunagap.toml`
in a clean-clone run of `make test` (.ci/run, empty HOME) made on 2026-12-26 at commit 4af6fc3,
where every one of its 26 rows passed, with r3code at its default of 5 for the locked rows. Its
decks ran the extracted core (lunagap_core, drawn by layout/lunagap_core.py) with the amplifier,
start-up, both selectors and the filter as schematics. The figures of model_agreement, model_tc
and model_two_point are the model's: model_tc is its own TC, and the other two are its difference
from the transistors of the same runs. The worst value over the corners, the
mismatch samples at tt and the rows' temperatures, supplies and ramps is given.

| Row                          | Limit        | Figure                                            |
|------------------------------|--------------|---------------------------------------------------|
| tc                           | 40 ppm/C     | 15.40 at slow_cold, 5.81 at tt                    |
| tc_mismatch                  | 60 ppm/C     | 14.59, worst of 30 samples at tt                  |
| tc_typical, tc_stretch       | 40, 15 ppm/C | 5.81                                              |
| tc_bow                       | 0.7          | 0.651                                             |
| vref_trim                    | 1.5 mV       | 0.921 at slow_cold                                |
| vref_trim_mismatch           | 1.5 mV       | 0.901, worst of 30 samples                        |
| trim_step                    | 2.0 mV       | 1.920 at slow_cold, 27 C, over all 128 codes      |
| noise_10k                    | 100 nV/rtHz  | 62.03 at fast_hot                                 |
| noise_integrated             | 40 uVrms     | 18.69 at tt (the 20 uVrms stretch row is met)     |
| psrr_1k                      | 50 dB        | 67.97 at slow_cold                                |
| supply_current               | 100 uA       | 77.39 at tt                                       |
| startup                      | 1000 us      | 717.0 at slow_cold, -40 C, 10 us ramp             |
| startup_final                | 1 %          | 0.200 at fast_hot, 125 C                          |
| vce_max                      | 1.2 V        | 0.945 at slow_cold, -40 C, 10 us ramp             |
| phase_margin                 | 45 deg       | 62.67 at fast_hot, -40 C, 3.6 V                   |
| model_agreement              | 5 ppm/C      | 0.088 at slow_cold                                |
| model_tc (own)               | 40 ppm/C     | 15.32 at slow_cold                                |
| tc_two_point (own)           | 10 ppm/C     | 5.59 at fast_hot, 5.55 tt, 5.08 slow_cold         |
| tc_two_point_mismatch (own)  | 12 ppm/C     | 5.90, worst of 10 samples at tt                   |
| two_point_bin (own)          | 0            | 0 at every corner and sample                      |
| vref_trim_two_point (own)    | 1.5 mV       | 0.916 at slow_cold                                |
| model_two_point (own)        | 5 ppm/C      | 1.51 at fast_hot                                  |
| noise_10k_r3max (own)        | 100 nV/rtHz  | 70.01 at fast_hot, r3code 31                      |
| noise_integrated_r3max (own) | 40 uVrms     | 26.64 at tt, r3code 31                            |
| vce_max_r3max (own)          | 1.2 V        | 0.990 at fast_hot, -40 C, 10 us ramp, r3code 31   |
| startup_r3max (own)          | 1000 us      | 716.1 at slow_cold, -40 C, 10 us ramp, r3code 31  |

The four planted faults of the configuration were caught in the same run (R3 ten times too large
by tc_typical and by model_tc, the Miller capacitor at a tenth by phase_margin, the two-point
offset's sign slipped by tc_two_point), and `signoff run signoff/lunagap_core.toml` ended SIGNOFF
PASS (DRC, LVS, extraction, tc_core and the layout fault).

The amplifier's input offset is 0.179 mV sigma at tt over 30 samples on the schematic
(`signoff sim bench/corners.toml offset --schematic --corner tt --samples 30`, run on 2026-12-26
at fdedc75), against 0.418 mV with the earlier pair (design review, section 6.4). The
vref pin's DC output resistance is 0.79 to 1.89 Mohm on the extracted core (`signoff sim
bench/corners.toml leakage --corner tt,slow_cold,fast_hot`, run by make datasheet-check in the
clean clone at 4af6fc3), so vref takes no DC load and must be read through a buffer.

## 3. Two-point trim

The one-point trim leaves the curvature that the HBT corners and the part's mismatch set, 15.40
ppm/C at slow_cold (row tc of the clean-clone sign-off run of section 2, extracted core).
The two-point trim takes two insertions, as a production test does:

1. At 27 C, with r3code at 5, trim the 27 C code as usual. Read vref at that code with r3code at
   0, 5 and 31, and at the code above it with r3code at 5.
2. At 125 C, take the same four readings again.
3. Apply the rule of lunagap/two_point.py to the eight readings. It takes vref as straight
   between the r3 codes read, and for each r3 code it takes the 27 C retrim unrounded and
   predicts V(125 C) - V(27 C) after it. Among the r3 codes whose rounded retrim stays within
   codes 0 to 127, it picks the one whose prediction lands nearest -0.6 mV, then moves the 27 C
   code by the rounded number of steps.
4. Reject the part when the chosen prediction lies more than half a step of the r3 code from
   -0.6 mV (fail bin 1) or when no r3 code keeps the retrim in range (fail bin 2).

Against readings at all 32 r3 codes, the straight line moved the predicted gap by at most 4.2
uV at tt and 8.4 uV at slow_cold, about a hundredth of one r3 step, and changed no choice
(`signoff sim bench/corners.toml two_point_every_code --corner tt,slow_cold`, extracted core,
run on 2026-12-26 at 000b640).

The model chose 125 C and -0.6 mV (`make two-point-setting`, tables/two_point_setting.txt).
vref must be read through a buffer or a meter of 20 Gohm or more, because the pin's DC output
resistance is up to 1.89 Mohm: a 20 Gohm meter then loads vref by 0.098 mV, and a 10 Gohm meter
by 0.195 mV. The two-point bench runs this procedure on the circuit, and the model runs it on its
own Vref(T). The following table holds the figures of the two-point bench in the clean-clone
sign-off run of section 2 (offset -0.6 mV, extracted core).

| Corner    | r3 code | 27 C code | TC (ppm/C) | Model TC (ppm/C) | Vref at 27 C (mV off) |
|-----------|---------|-----------|------------|------------------|-----------------------|
| tt        | 6       | 64        | 5.55       | 5.53             | 0.467                 |
| slow_cold | 3       | 61        | 5.08       | 5.05             | 0.916                 |
| fast_hot  | 10      | 66        | 5.59       | 4.08             | 0.658                 |

At fast_hot the readings put the -0.6 mV aim nearly midway between r3 codes 10 and 11 (0.4985
of a step from code 10), and the transistors and the model fell on either side of it. A code
whose neighbour toward the aim is in range is never rejected, because the nearer of two codes
lies within half of their step. The ten
mismatch samples at tt of the same run (row tc_two_point_mismatch) trimmed to r3 codes 4 to 8
with TC of 4.07 to 5.90 ppm/C and a Vref error of 0.758 mV at most, every one in bin 0.

## 4. Use

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`), with
ngspice and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

Set up a fresh machine and run the whole reference at typical (the layout is drawn first):

    python3 -m pip install pytest numpy matplotlib klayout && make typ

From a fresh clone at 14fbcc0 with an empty HOME and nothing built, on 8 cores, this line took
6 min 45 s of wall time and 23.1 CPU minutes (/usr/bin/time -v: 404.5 s wall, 1372.9 s user and
14.6 s system, on 2026-12-26), the layout and the extraction included. At 4af6fc3, whose make typ
runs the same decks, it took 4 min 21 s and 14.4 CPU minutes earlier on the same day.

Run the tests, the open list and the whole sign-off:

    make test

In a clean clone at 14fbcc0 with an empty HOME on 8 cores, `bash .ci/run` (which calls make
test) took 28 min 45 s of wall time and 157.7 CPU minutes (/usr/bin/time -v: 1725.4 s wall,
9387.7 s user and 73.0 s system, on 2026-12-26). That is within CI's 30 minutes but over its 150
CPU minutes, the cap that is set so that a 2-core machine finishes within 120 minutes (no run on
2 cores was made), and the excess stands in signoff/pending. `signoff run signoff/lunagap.toml`
took 971 s for its 26 rows and 346 s for its four faults in that run. The decks are those of
4af6fc3, where the same command took 20 min 12 s and 106.6 CPU minutes (1212.0 s wall, 6340.5 s
user, 52.9 s system) earlier on 2026-12-26, and a clean-clone run at feb36f0, made earlier the same
evening, took 26 min 28 s and 145.0 CPU minutes. After the run at feb36f0 the tc deck at
tt took 36.2 CPU s (`signoff sim signoff/lunagap.toml tc --corner tt --samples 0 -j 1`) against
the 24.7 s of design review section 9.3, so the same runs cost about 1.5 times the CPU time on
the machine that day.

Plots need matplotlib (`python3 -m lunagap.plots`). `make tables` writes the device tables of tables/ (gm/ID, Ic-VBE and beta(T)) and the R3 sizing
record tables/r3_sizing.txt. `make blocks` types out the regular netlists, `make blocks-bench` runs the block benches of bench/blocks/ (the R3 selector at every r3 code and the trim selector at every code by default, BLOCK_BENCHES="r3sel trim"; make test runs them) at tt, slow_cold and fast_hot into build/blocks/, `make layout` draws the core into
build/layout/lunagap_core.gds (doc/layout.png with `make layout-png`), and
`python3 -m lunagap.noise_contrib` lists the noise of each block after `make typ`.

Records too long for CI are make targets whose tables are committed in tables/ with the command
that wrote them in their first line:

| Target              | Record                          | Contents                                                        |
|---------------------|---------------------------------|-----------------------------------------------------------------|
| make corners        | tables/corners.txt              | trim code, TC and largest step of 30 mismatch samples a corner  |
| make contributors   | tables/contributors_BLOCK.txt   | the same at tt with the mismatch of one block switched off      |
| make crossings      | tables/crossings.txt            | each block's shortest bench at the crossing corners             |
| make rules          | printed                         | own measurement of LU.b and the wide-metal spacing on the core  |
| make model          | tables/model_*.txt              | model against the tc deck, 1,000-sample yield of both trims, noise spectrum against .noise |
| make datasheet      | doc/datasheet.rst, doc/*.png    | the datasheet and its plots from a fresh sign-off run           |
| make two-point-setting | tables/two_point_setting.txt | T2 and offset of the two-point rule, chosen by the model        |
| make two-point-samples | tables/two_point_samples.txt | two-point trim of the ten mismatch samples of tc_two_point_mismatch (extracted core) |
| make startup-codes  | tables/startup_codes.txt        | start-up and Q3's VCE at every r3 code, -40 C, 10 us ramp, 3.0 and 3.6 V (extracted core) |

`make startup-codes` ends with an error status by design: startup_final, a row of the default
r3 code alone, prints as not measured at the other codes. Its record puts the largest VCE of Q3
in start-up at 1.001 V (fast_hot, r3 code 20, -40 C, 3.6 V, 10 us ramp) and the slowest settling
at 717.1 us, both within the specification's limits.

`make corners TRIM=N` applies code N in place of the trim search, and a code outside 0 to 127 is
refused. The corners, contributors and model records in tables/ were written for the 6-bit string
and the earlier amplifier and are not yet written again (signoff/pending).

## 5. Files

| Folder   | Contents                                                                 |
|----------|--------------------------------------------------------------------------|
| ip/      | one subcircuit a file: startup, ptat, amp, output, trim, R3 selector, filter, core, top |
| bench/   | ngspice testbenches of the sign-off rows; bench/blocks/ holds block benches |
| layout/  | KLayout script of the drawn core and its picture                         |
| lunagap/ | box-method TC, bow ratio, device tables, R3 sizing, netlist generators, the model, the datasheet |
| tables/  | generated device tables and the records of the long runs                 |
| tests/   | pytest tests, test inputs (cases/) and planted faults (faults/)          |
| signoff/ | configuration, locked limits and the open list (pending)                 |
| doc/     | design review, design failures and plots                                 |
