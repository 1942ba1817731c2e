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

The datasheet is doc/datasheet.rst, written by `make datasheet` from a sign-off run.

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
| code[6:0]   | input     | 27 C trim code, static CMOS levels on vdd; code 0 is the lowest       |
| r3code[4:0] | input     | curvature code, static CMOS levels on vdd, R3 = 20 kohm times the code; tie to 5 for the one-point trim |

## 2. Results

The following table holds the figures of `signoff run signoff/lunagap.toml` made on 2026-12-25 on
the committed netlists by `make datasheet` (report in build/datasheet/run), which ended SIGNOFF
PASS with every binding row met (the stretch row noise_integrated_stretch is missed) and every
planted fault caught. Its decks ran the extracted core
(lunagap_core, drawn by layout/lunagap_core.py) with the amplifier, start-up, selector and filter
as schematics. signoff prints each row of this models configuration as "met on the schematic"; the
decks probe the flat nets of the extraction, and their TC figures equal those of tc_core in
`signoff run signoff/lunagap_core.toml`. The schematic column holds the same rows on the schematic
core: `make corners` (tables/corners.txt) for the TC, trim and step rows, and `signoff sim
signoff/lunagap.toml BENCH --schematic` for noise, psrr, loop and supply. The worst value over the
corners, the 30 mismatch samples at tt and the rows' temperatures, supplies and ramps is given.

| Row                      | Limit       | Extracted core (signoff run)          | Schematic                              | Status |
|--------------------------|-------------|---------------------------------------|----------------------------------------|--------|
| tc                       | 40 ppm/C    | 15.31 slow_cold, 12.12 fast_hot, 5.85 tt | 9.43 slow_cold, 11.63 fast_hot, 5.51 tt (make corners) | met |
| tc_mismatch              | 60 ppm/C    | 20.09, worst of 30 samples at tt      | 20.18 (make corners)                   | met    |
| tc_typical               | 40 ppm/C    | 5.85                                  | 5.51 (make corners)                    | met    |
| tc_stretch               | 15 ppm/C    | 5.85                                  | 5.51 (make corners)                    | met    |
| tc_bow                   | 0.7         | 0.653                                 | 0.655 (make corners)                   | met    |
| vref_trim                | 1.5 mV      | 0.915 at slow_cold                    | 0.712 at slow_cold (make corners)      | met    |
| vref_trim_mismatch       | 1.5 mV      | 0.948, worst of 30 samples            | 0.920 (make corners)                   | met    |
| trim_step                | 2.0 mV      | 1.920 at slow_cold, 27 C              | 1.921 at slow_cold (make corners)      | met    |
| noise_10k                | 100 nV/rtHz | 72.64 at fast_hot                     | 72.59 (noise --schematic)              | met    |
| noise_integrated         | 40 uVrms    | 24.74 at tt                           | 24.72 (noise --schematic)              | met    |
| noise_integrated_stretch | 20 uVrms    | 24.74 at tt                           | 24.72 (noise --schematic)              | missed |
| psrr_1k                  | 50 dB       | 55.62 at tt                           | 55.63 at tt (psrr --schematic)         | met    |
| supply_current           | 100 uA      | 77.46 at tt                           | 77.52 (supply --schematic)             | met    |
| startup                  | 1000 us     | 715.86 at slow_cold, -40 C, 10 us ramp | not run: the deck probes the extraction | met |
| startup_final            | 1 %         | 0.20 at fast_hot, 125 C               | not run                                | met    |
| vce_max                  | 1.2 V       | 0.80 at slow_cold, -40 C              | not run                                | met    |
| phase_margin             | 45 deg      | 53.66 at fast_hot, -40 C, 3.0 V       | 53.68 (loop --schematic)               | met    |
| model_agreement          | 5 ppm/C     | 0.027 at tt, 0.022 slow_cold, 0.007 fast_hot | 0.012 at tt (`make model`)      | met    |
| model_tc (own row)       | 40 ppm/C    | 15.29 slow_cold, 12.12 fast_hot, 5.83 tt | 5.52 at tt (`make model`)          | met    |

The drawn core meets its own rows in `signoff run signoff/lunagap_core.toml` (SIGNOFF PASS): no DRC
violation, an LVS match of 349 devices and 70 ports, and tc_core of 5.85 / 15.31 / 12.12 ppm/C at
tt / slow_cold / fast_hot. The core is 14,080 um2 (doc/layout.png). The extracted npn13G2 units run
with the kit's self-heating, because the extraction does not carry selft=0. On the schematic with
selft=0 removed the slow_cold TC is also 15.31 ppm/C: the slight heating moves Vref at 27 C enough
to change the trimmed code there from 27 to 28.

Every planted fault is caught in the two sign-off runs above: R3 ten times too large by tc_typical (168.30 ppm/C), a Miller
capacitor a tenth of its size by phase_margin (-80.79 deg), and one Q2 unit left unwired in the
layout by lvs (4 npn13g2 groups in the layout against 3 in the schematic). The R3 fault is
planted a second time against the model's own row model_tc, which it fails with 79.83 to
322.24 ppm/C (signoff run of `make datasheet`).

The Vref target of the datasheet is 1.0340 V (bench/trim_search.inc). Untrimmed, code 32 gives
1.0343 V at tt, and the 63 steps of 1.92 mV span 121 mV (`make corners`, schematic). Over its 90
mismatch samples one fast_hot sample trims to code 63 and ends 4.15 mV from the target, and the
string holds 2.17 to 2.91 sigma of the code spread at each corner (signoff/pending). The
amplifier's input offset is 0.418 mV sigma at tt over 30 samples (`signoff sim bench/corners.toml
offset --schematic --samples 30`) and 0.347 mV over 300 (`make model`, schematic). The vref pin's DC output resistance is 0.78 to 1.89 Mohm on the
extracted core (`signoff sim bench/corners.toml leakage`), so vref takes no DC load.

Vref over temperature at the three corners is drawn in doc/vref_temperature.png
(`python3 -m lunagap.plots`).

## 3. Two-point trim

The one-point trim leaves the curvature that the HBT corners and the part's mismatch set, 15.41
ppm/C at slow_cold (`signoff sim signoff/lunagap.toml tc --corner slow_cold`, extracted core).
The two-point trim takes two insertions, as a production test does:

1. At 27 C, with r3code at 5, trim the 27 C code as usual. Read vref at that code and at the
   code above it, then at every r3 code from 0 to 31.
2. At 125 C, read vref at the 27 C code and the code above it with r3code at 5, then at every r3
   code again.
3. Apply the rule of lunagap/two_point.py to the 66 readings. For each r3 code it takes the 27 C
   retrim unrounded and predicts V(125 C) - V(27 C) after it; it picks the r3 code whose
   prediction lands nearest -0.6 mV, then moves the 27 C code by the rounded number of steps.

The model chose 125 C and -0.6 mV (`make two-point-setting`, tables/two_point_setting.txt).
vref must be read through a buffer or a meter of at least 1 Gohm, because the pin's DC output
resistance is about 1 Mohm. The two-point bench runs this procedure on the circuit, and the
model runs it on its own Vref(T). The following table holds the figures of `signoff sim
signoff/lunagap.toml two_point --corner tt,slow_cold,fast_hot` (extracted core, offset -0.5
mV, which picks the same codes in the model).

| Corner    | r3 code | 27 C code | TC (ppm/C) | Model TC (ppm/C) | Vref at 27 C (mV off) |
|-----------|---------|-----------|------------|------------------|-----------------------|
| tt        | 6       | 64        | 5.55       | 5.53             | 0.467                 |
| slow_cold | 3       | 61        | 5.08       | 5.07             | 0.916                 |
| fast_hot  | 11      | 66        | 4.09       | 4.09             | 0.384                 |

## 4. Use

The project needs `signoff`, the sign-off tool installed on the machine (`signoff help`), with
ngspice and the IHP SG13G2 kit under $PDK_ROOT. Only a last line of SIGNOFF PASS from
`signoff run` is signed off; SIGNOFF OPEN means that every failure stands in signoff/pending.

Set up a fresh machine and run the whole reference at typical (the layout is drawn first):

    python3 -m pip install pytest numpy matplotlib klayout && make typ

Run the tests, the open list and the whole sign-off:

    make test

Plots need matplotlib (`python3 -m lunagap.plots`). `make tables` writes the device tables of tables/ (gm/ID, Ic-VBE and beta(T)) and the R3 sizing
record tables/r3_sizing.txt. `make blocks` types out the regular netlists, `make blocks-bench` runs the block benches of bench/blocks/ (the R3 tap selector by default, BLOCK_BENCHES=r3sel) at tt, slow_cold and fast_hot into build/blocks/, `make layout` draws the core into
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
| make model          | tables/model_*.txt              | model against the tc deck, 1,000-sample trim yield, noise spectrum against .noise |
| make datasheet      | doc/datasheet.rst, doc/*.png    | the datasheet and its plots from a fresh sign-off run           |
| make two-point-setting | tables/two_point_setting.txt | T2 and offset of the two-point rule, chosen by the model        |
| make two-point-samples | tables/two_point_samples.txt | two-point trim of ten mismatch samples at tt (extracted core)   |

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
