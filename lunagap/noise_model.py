# ------------------------------------------------------------------------------
# noise_model.py   vref noise spectrum from single-device benches
# ------------------------------------------------------------------------------
"""Model the noise spectrum of vref and set it beside the whole reference's .noise.

    python3 -m lunagap.noise_model bench                     command bench of signoff
    python3 -m lunagap.noise_model record RUN --out TABLE    the corners of one run
"""

import argparse
import datetime
import math
import os
import re
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lunagap import model
from lunagap.model import ModelError
from lunagap.netlist import NetlistError, geometry
from lunagap.tables import SimulationError, prepare_run

ROOT = model.ROOT
LIMITS = ROOT / "signoff" / "lunagap.limits.toml"
BOLTZMANN = 1.380649e-23

SWEEP = "dec 10 1 1meg"
FREQUENCY_HZ = 10.0 ** (np.arange(61) / 10.0)
BAND_HZ = (10.0, 1e5)
SPOT_HZ = 1e4
LOAD = "2p"

SPECTRUM = "noise_spectrum.txt"
COLUMNS = ("frequency_hz", "model_nv_rthz", "transistor_nv_rthz")
RECORD_COLUMNS = ("corner",) + COLUMNS

# Base-current sources of the kit's npn13G2 (VBIC) by their .noise names. The
# rest of a unit's noise (collector shot and the series resistances) is taken
# as collector noise.
HBT_INSTANCE = "qnpn13g2"
BASE_SOURCES = ("ib", "ibep", "1overfbe", "1overfbep")

PRINTED = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)
CODE = re.compile(r"^code = (\d+)\s*$", re.MULTILINE)


class NoiseError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# small-signal values of the core
# ------------------------------------------------------------------------------

@dataclass
class Bias:
    """The core at the corner's temperature, resistances in ohm."""
    code: int
    i_core: float           # through R1, and in each c1 and c2 mirror unit
    i_out: float            # through the string and Q3
    r1: float
    r2: float               # X up to the tap of the code
    r3: float
    beta3: float
    r_q1: float             # diode resistance of Q1
    r_q2: float             # of the Q2 units together
    r_q3: float             # of the Q3 units together, as diodes
    q2_units: int
    q3_units: int
    out_units: int          # mirror units into top

    @property
    def mirror(self):
        return self.i_out / self.i_core

    @property
    def x_impedance(self):
        return self.r_q3 + self.r3 / (self.beta3 + 1.0)

    @property
    def source_resistance(self):
        return self.r2 + self.x_impedance

    @property
    def loop(self):
        return self.r1 + self.r_q2 - self.r_q1

    @property
    def core_gain(self):
        return self.mirror * self.source_resistance / self.loop


@dataclass
class Spectra:
    """Densities measured on single devices and blocks, over FREQUENCY_HZ."""
    frequency: np.ndarray
    filter_gain: np.ndarray     # vref over the tap's open-circuit voltage
    filter_noise: np.ndarray    # V/rtHz at vref, the filter's own resistors
    amplifier: np.ndarray       # V/rtHz at the amplifier's input
    mirror_c1: np.ndarray       # A/rtHz, drain noise of one mirror unit
    mirror_c2: np.ndarray
    mirror_out: np.ndarray
    q1: np.ndarray              # V/rtHz across Q1 fed by a current source
    q2: np.ndarray              # across one Q2 unit
    q3_collector: np.ndarray    # A/rtHz, one Q3 unit
    q3_base: np.ndarray
    r1: np.ndarray              # V/rtHz of the whole chain
    r2: np.ndarray
    r3: np.ndarray


# ------------------------------------------------------------------------------
# sources at vref
# ------------------------------------------------------------------------------
# Every core source is a Thevenin voltage at the tap behind the tap's source
# resistance R2(code) + z_x, which the filter's gain H(f) takes to vref.
#
# The amplifier holds v(c1) = v(c2). With the diode resistances r_q1 and r_q2,
# the core current moves by
#     i = (v_amp + v_q1 - v_q2 - v_r1 + r_q1 i_c1 - (r_q2 + R1) i_c2) / (R1 + r_q2 - r_q1)
# and the output branch by N i plus the noise of its own mirror units. The
# output current sees R2(code) + z_x to the tap, where the impedance at X is
#     z_x = r_q3 + R3 / (beta3 + 1)
# because Q3's base is fed from X through R3. Q3's collector noise sees z_x and
# its base noise R3 - z_x. The loop through Q3 holds its base still, so the
# noise of R3 appears whole at X. The string above the tap carries the output
# current from a current source and adds nothing.
#
# The cascodes, the cascode bias, the start-up and the selector are left out.
# In the whole reference's .noise they carry under 0.1 % of the noise power,
# and against its named sources every source here is within 2.5 % up to
# 10 kHz at the three corners. Above, the loop gain falls and the sources
# that pass the loop read high (10 % at 100 kHz at tt), where the filter
# leaves little of them. The selector's on-resistance, missing from the tap's
# source resistance, puts the filter's gain about 1 % high at 10 kHz.

def amplifier(bias, spectra):
    return spectra.filter_gain * bias.core_gain * spectra.amplifier


def mirror_c1(bias, spectra):
    transfer = bias.mirror * bias.source_resistance * bias.r_q1 / bias.loop
    return spectra.filter_gain * transfer * spectra.mirror_c1


def mirror_c2(bias, spectra):
    transfer = bias.mirror * bias.source_resistance * (bias.r_q2 + bias.r1) / bias.loop
    return spectra.filter_gain * transfer * spectra.mirror_c2


def mirror_out(bias, spectra):
    units = math.sqrt(bias.out_units)
    return spectra.filter_gain * bias.source_resistance * units * spectra.mirror_out


def q1(bias, spectra):
    return spectra.filter_gain * bias.core_gain * spectra.q1


def q2(bias, spectra):
    return spectra.filter_gain * bias.core_gain * spectra.q2 / math.sqrt(bias.q2_units)


def q3(bias, spectra):
    collector = spectra.q3_collector * bias.x_impedance
    base = spectra.q3_base * (bias.r3 - bias.x_impedance)
    return spectra.filter_gain * math.sqrt(bias.q3_units) * np.hypot(collector, base)


def r1(bias, spectra):
    return spectra.filter_gain * bias.core_gain * spectra.r1


def r2(bias, spectra):
    return spectra.filter_gain * spectra.r2


def r3(bias, spectra):
    return spectra.filter_gain * spectra.r3


def filter_resistors(bias, spectra):
    return spectra.filter_noise


SOURCES = {
    "amplifier":  amplifier,
    "mirror_c1":  mirror_c1,
    "mirror_c2":  mirror_c2,
    "mirror_out": mirror_out,
    "q1":         q1,
    "q2":         q2,
    "q3":         q3,
    "r1":         r1,
    "r2":         r2,
    "r3":         r3,
    "filter":     filter_resistors,
}


def model_spectrum(bias, spectra):
    """Total density at vref and each source's share, in V/rtHz."""
    columns = {name: np.asarray(source(bias, spectra), dtype=float)
               for name, source in SOURCES.items()}
    for name, values in columns.items():
        if values.shape != spectra.frequency.shape or not np.all(np.isfinite(values)):
            raise NoiseError(f"source {name} is not a finite spectrum over the sweep")
    total = np.sqrt(sum(values ** 2 for values in columns.values()))
    return total, columns


def thermal_density(ohms, temp_c):
    return math.sqrt(4.0 * BOLTZMANN * (temp_c + 273.15) * ohms)


# ------------------------------------------------------------------------------
# spectrum figures
# ------------------------------------------------------------------------------

def grid_index(frequency, hertz):
    index = np.flatnonzero(np.isclose(frequency, hertz, rtol=1e-6, atol=0.0))
    if index.size != 1:
        raise NoiseError(f"the spectrum has no point at {hertz:g} Hz")
    return int(index[0])


def integrated(frequency, density, low=BAND_HZ[0], high=BAND_HZ[1]):
    """RMS over low to high, each interval a power law between its points."""
    start, stop = grid_index(frequency, low), grid_index(frequency, high)
    if stop <= start:
        raise NoiseError(f"the band {low:g} to {high:g} Hz is empty")
    power = np.asarray(density, dtype=float) ** 2
    total = 0.0
    for index in range(start, stop):
        f1, f2 = frequency[index], frequency[index + 1]
        s1, s2 = power[index], power[index + 1]
        if s1 <= 0.0 or s2 <= 0.0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        slope = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(slope + 1.0) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (slope + 1.0) * ((f2 / f1) ** (slope + 1.0) - 1.0)
    return math.sqrt(total)


def worst_ratio(frequency, modelled, simulated, low=BAND_HZ[0], high=BAND_HZ[1]):
    """Model over transistors where the two are farthest apart, and its frequency."""
    start, stop = grid_index(frequency, low), grid_index(frequency, high)
    ratio = np.asarray(modelled[start:stop + 1]) / np.asarray(simulated[start:stop + 1])
    if not np.all(np.isfinite(ratio)) or np.any(ratio <= 0):
        raise NoiseError("a density of the band is zero or not finite")
    index = int(np.argmax(np.abs(np.log(ratio))))
    return float(ratio[index]), float(frequency[start + index])


def figures(frequency, modelled, simulated):
    spot = grid_index(frequency, SPOT_HZ)
    ratio, where = worst_ratio(frequency, modelled, simulated)
    return {
        "density_10k_model_nv":      1e9 * modelled[spot],
        "density_10k_transistor_nv": 1e9 * simulated[spot],
        "integrated_model_uv":       1e6 * integrated(frequency, modelled),
        "integrated_transistor_uv":  1e6 * integrated(frequency, simulated),
        "worst_ratio":               ratio,
        "worst_ratio_hz":            where,
    }


# ------------------------------------------------------------------------------
# deck results
# ------------------------------------------------------------------------------

def read_table(path):
    """Header and finite rows of a text table, '#' lines skipped."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"{path}: cannot read ({error})") from None
    lines = [line.split() for line in text.splitlines()
             if line.strip() and not line.startswith("#")]
    if not lines:
        raise NoiseError(f"{path}: no header line")
    header = lines[0]
    if len(set(header)) != len(header):
        raise NoiseError(f"{path}: a column is named twice")
    rows = []
    for number, fields in enumerate(lines[1:], start=1):
        if len(fields) != len(header):
            raise NoiseError(f"{path}: data line {number} has {len(fields)} fields, "
                             f"expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise NoiseError(f"{path}: data line {number} holds a non-number: "
                             f"{' '.join(fields)!r}") from None
    table = np.array(rows, dtype=float).reshape(-1, len(header))
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return header, table


def read_columns(path, names):
    """Named columns of a wrdata file with vector names."""
    header, table = read_table(path)
    missing = [name for name in names if name not in header]
    if missing:
        raise NoiseError(f"{path}: no column {', '.join(missing)}")
    return {name: table[:, header.index(name)] for name in names}


def spectrum_columns(path, names):
    """A noise spectrum that a deck wrote over exactly the model's sweep."""
    columns = read_columns(path, ("frequency",) + tuple(names))
    frequency = columns["frequency"]
    if frequency.shape != FREQUENCY_HZ.shape or not np.allclose(frequency, FREQUENCY_HZ,
                                                                rtol=1e-6):
        raise NoiseError(f"{path}: not the sweep {SWEEP}")
    for name in names:
        if np.any(columns[name] < 0):
            raise NoiseError(f"{path}: {name} is negative")
    return columns


def printed(log, name, where):
    values = [value for key, value in PRINTED.findall(log) if key == name]
    if len(values) != 1:
        raise NoiseError(f"{where}: {len(values)} values of {name} printed, expected one")
    try:
        return float(values[0])
    except ValueError:
        raise NoiseError(f"{where}: {name} = {values[0]} is not a number") from None


def control(lines):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            "op"] + lines + [".endc", ".end"]


def noise_run(node, source, output, extra=()):
    # ngspice keeps each source's spectrum only when a summary interval is given
    sweep = f"{SWEEP} 1" if extra else SWEEP
    return [f"noise v({node}) {source} {sweep}", "setplot previous",
            f"wrdata {output} onoise_spectrum inoise_spectrum {' '.join(extra)}".rstrip()]


def run_bench(corner, folder, name, devices, lines, outputs):
    text = "\n".join([corner.prologue(name)] + devices + control(lines)) + "\n"
    return model.run_deck(folder, name, text, outputs)


# ------------------------------------------------------------------------------
# single-device and single-block benches
# ------------------------------------------------------------------------------

def resistor_chains(corner, core, folder, chains):
    """Each chain's rppd units, one of each geometry at the chain's current."""
    devices, lines, parts = [], [], []
    for chain, (units, current) in chains.items():
        counts = Counter(geometry(device) for device in units)
        cards = {geometry(device): device.card() for device in units}
        for shape, count in sorted(counts.items()):
            index = len(parts)
            devices += [f"i{index} 0 n{index} dc {current:.9e} ac 1",
                        f"xr{index} n{index} 0 0 {cards[shape]}"]
            lines += noise_run(f"n{index}", f"i{index}", f"resistor_{index}.txt")
            parts.append((chain, count))
    run_bench(corner, folder, "resistors", devices, lines,
        [f"resistor_{index}.txt" for index in range(len(parts))])

    power = {chain: np.zeros(FREQUENCY_HZ.size) for chain in chains}
    for index, (chain, count) in enumerate(parts):
        unit = spectrum_columns(folder / f"resistor_{index}.txt", ["onoise_spectrum"])
        power[chain] += count * unit["onoise_spectrum"] ** 2
    return {chain: np.sqrt(values) for chain, values in power.items()}


def bipolar_diodes(corner, core, folder, i_core, i_out):
    """Q1, one Q2 unit and one Q3 unit as diodes fed by their currents."""
    units = {"q1": (core.q1[0], i_core),
             "q2": (core.q2[0], i_core / len(core.q2)),
             "q3": (core.q3[0], i_out / len(core.q3))}
    base = [f"onoise_q.xq3.{HBT_INSTANCE}_{source}" for source in BASE_SOURCES]
    devices, lines = [], []
    for name, (device, current) in units.items():
        devices += [f"i{name} 0 n{name} dc {current:.9e} ac 1",
                    f"x{name} n{name} n{name} 0 0 {device.card()}"]
        lines += noise_run(f"n{name}", f"i{name}", f"{name}.txt", base if name == "q3" else ())
    run_bench(corner, folder, "bipolars", devices, lines, [f"{name}.txt" for name in units])

    result = {}
    for name in units:
        extra = base if name == "q3" else []
        columns = spectrum_columns(folder / f"{name}.txt",
                                   ["onoise_spectrum", "inoise_spectrum"] + extra)
        voltage, current = columns["onoise_spectrum"], columns["inoise_spectrum"]
        if np.any(current <= 0):
            raise NoiseError(f"{folder / (name + '.txt')}: no input noise to scale by")
        resistance = voltage / current
        base_power = sum(columns[column] ** 2 for column in extra)
        result[name] = (voltage, resistance, base_power)
    return result


def mirror_units(corner, core, folder, i_core, i_out):
    """One mirror unit of each branch as a diode, as the netlist has it."""
    units = {"c1": (core.mirror["c1"][0], i_core),
             "c2": (core.mirror["c2"][0], i_core),
             "top": (core.mirror["top"][0], i_out / len(core.mirror["top"]))}
    devices = ["vdd vdd 0 dc {vdd}"]
    lines = ["let gate_v = v(gc2)", "print gate_v"]
    for name, (device, current) in units.items():
        devices += [f"i{name} g{name} 0 dc {current:.9e} ac 1",
                    f"xm{name} g{name} g{name} vdd vdd {device.card()}"]
        lines += noise_run(f"g{name}", f"i{name}", f"mirror_{name}.txt")
    log = run_bench(corner, folder, "mirror", devices, lines,
              [f"mirror_{name}.txt" for name in units])

    # A diode fed by a current source, so the input noise is the drain noise.
    # The unit runs at VSD = VSG here, above its VSD behind the cascode in the
    # core. The two read under 1 % apart in the whole reference at tt.
    currents = {name: spectrum_columns(folder / f"mirror_{name}.txt",
                                       ["inoise_spectrum"])["inoise_spectrum"]
                for name in units}
    return currents, printed(log, "gate_v", folder / "mirror.log")


def amplifier_input(corner, folder, common_mode, gate):
    """Input noise of lunagap_amp with its output held at the mirror's gate level."""
    # The servo sets the output's operating point through a pole near 1e-10 Hz,
    # so the amplifier runs open loop over the sweep. The tail's gate is held at
    # the gate level too: tied to the output, as in the top cell, it let the
    # operating point settle with the tail off.
    devices = ["vdd vdd 0 dc {vdd}",
               f"vcm cm 0 dc {common_mode:.9e}",
               "vin inp cm dc 0 ac 1",
               "xamp vdd 0 inp inn out gate lunagap_amp",
               "rservo out slow 1e9 noisy=0",
               "cservo slow 0 1",
               f"vgate gate 0 dc {gate:.9e}",
               "eservo inn cm slow gate 1"]
    lines = ["let out_v = v(out)", "print out_v"] + noise_run("out", "vin", "amplifier.txt")
    log = run_bench(corner, folder, "amplifier", devices, lines, ["amplifier.txt"])
    settled = printed(log, "out_v", folder / "amplifier.log")
    if abs(settled - gate) > 0.01:
        raise NoiseError(f"{folder / 'amplifier.log'}: the output sits at {settled:.4f} V, "
                         f"not at the gate level {gate:.4f} V")
    columns = spectrum_columns(folder / "amplifier.txt", ["inoise_spectrum"])
    return columns["inoise_spectrum"]


def filter_block(corner, folder, source_resistance, level):
    """Gain and own noise of lunagap_filter behind the tap's resistance, 2 pF load."""
    devices = [f"vtap tap 0 dc {level:.9e} ac 1",
               f"rtap tap in {source_resistance:.9e} noisy=0",
               "xfilter in out 0 lunagap_filter",
               f"cload out 0 {LOAD}"]
    lines = [f"ac {SWEEP}", "let gain = mag(v(out))", "wrdata filter_gain.txt gain"]
    lines += noise_run("out", "vtap", "filter_noise.txt")
    run_bench(corner, folder, "filter", devices, lines, ["filter_gain.txt", "filter_noise.txt"])
    gain = spectrum_columns(folder / "filter_gain.txt", ["gain"])["gain"]
    noise = spectrum_columns(folder / "filter_noise.txt", ["onoise_spectrum"])
    return gain, noise["onoise_spectrum"]


def measure_spectra(corner, core, terms, code, index, folder):
    i_core, i_out = terms.i_core[index], terms.i_out[index]
    beta3 = terms.beta3[index]
    chains = {"r1": (core.r1, i_core),
              "r2": (core.r2(code), i_out),
              "r3": (core.r3, i_out / (beta3 + 1.0))}
    resistors = resistor_chains(corner, core, folder, chains)
    diodes = bipolar_diodes(corner, core, folder, i_core, i_out)
    mirror, gate = mirror_units(corner, core, folder, i_core, i_out)
    amp = amplifier_input(corner, folder, terms.vbe1[index], gate)

    bias = Bias(code=code, i_core=i_core, i_out=i_out, r1=terms.r1[index],
                r2=terms.r2[code][index], r3=terms.r3[index], beta3=beta3,
                r_q1=diodes["q1"][1][0], r_q2=diodes["q2"][1][0] / len(core.q2),
                r_q3=diodes["q3"][1][0] / len(core.q3), q2_units=len(core.q2),
                q3_units=len(core.q3), out_units=len(core.mirror["top"]))
    level = model.vref(terms, code)[index]
    gain, own = filter_block(corner, folder, bias.source_resistance, level)

    q3_voltage, q3_resistance, q3_base = diodes["q3"]
    collector = np.sqrt(np.maximum(q3_voltage ** 2 - q3_base, 0.0))
    spectra = Spectra(frequency=FREQUENCY_HZ, filter_gain=gain, filter_noise=own,
                      amplifier=amp, mirror_c1=mirror["c1"], mirror_c2=mirror["c2"],
                      mirror_out=mirror["top"], q1=diodes["q1"][0], q2=diodes["q2"][0],
                      q3_collector=collector / q3_resistance,
                      q3_base=np.sqrt(q3_base) / q3_resistance,
                      r1=resistors["r1"], r2=resistors["r2"], r3=resistors["r3"])
    return bias, spectra


# ------------------------------------------------------------------------------
# transistors through .noise
# ------------------------------------------------------------------------------

def transistor_noise(corner, folder):
    defined = model.defined_cells(corner.netlist)
    lines = [corner.prologue("whole reference through .noise"),
             "vsup   vsup  0     dc {vdd} ac 1",
             "rsup   vsup  vdd   10",
             model.include_inline(ROOT / "bench" / "pins.inc", defined),
             model.include_inline(ROOT / "bench" / "trim_search.inc", defined),
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "set wr_vecnames",
             'echo "code = $best"',
             "option temp = $corner_temp",
             f"noise v(vref) vsup {SWEEP}",
             "setplot previous",
             "wrdata transistor_noise.txt onoise_spectrum",
             ".endc",
             ".end"]
    log = model.run_deck(folder, "transistors", "\n".join(lines) + "\n",
                         ["transistor_noise.txt"])
    codes = CODE.findall(log)
    if len(codes) != 1:
        raise NoiseError(f"{folder / 'transistors.log'}: {len(codes)} trimmed codes printed, "
                         f"expected one")
    columns = spectrum_columns(folder / "transistor_noise.txt", ["onoise_spectrum"])
    return int(codes[0]), columns["onoise_spectrum"]


# ------------------------------------------------------------------------------
# spectrum file
# ------------------------------------------------------------------------------

def write_spectrum(path, frequency, modelled, simulated, sources, comments=()):
    names = list(COLUMNS) + [f"{name}_nv_rthz" for name in sources]
    table = np.column_stack([frequency, 1e9 * modelled, 1e9 * simulated]
                            + [1e9 * values for values in sources.values()])
    lines = [f"# {comment}" for comment in comments]
    lines.append(" ".join(f"{name:>16}" for name in names))
    lines += [f"{row[0]:16.9g} " + " ".join(f"{value:16.6g}" for value in row[1:])
              for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def read_spectrum(path):
    """The columns of a noise_spectrum.txt, in Hz and V/rtHz."""
    header, table = read_table(path)
    columns = {name: table[:, index] for index, name in enumerate(header)}
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise NoiseError(f"{path}: no column {', '.join(missing)}")
    if len(columns["frequency_hz"]) < 2:
        raise NoiseError(f"{path}: {len(columns['frequency_hz'])} data lines, a spectrum "
                         f"needs more")
    frequency = columns["frequency_hz"]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: the frequencies do not rise from above zero")
    for name in header[1:]:
        if np.any(columns[name] < 0):
            raise NoiseError(f"{path}: {name} is negative")
        columns[name] = columns[name] * 1e-9
    if np.any(columns["model_nv_rthz"] <= 0) or np.any(columns["transistor_nv_rthz"] <= 0):
        raise NoiseError(f"{path}: a total density is zero")
    return columns


# ------------------------------------------------------------------------------
# command bench
# ------------------------------------------------------------------------------

def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        return float(text)
    except ValueError:
        raise NoiseError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None


def temperature_index(terms, temp_c):
    index = np.flatnonzero(np.isclose(terms.temp_c, temp_c))
    if index.size != 1:
        raise NoiseError(f"the model's terms hold no point at {temp_c:g} C")
    return int(index[0])


def bench():
    corner = model.Corner.from_environment()
    temp_c = corner_temperature()
    core, terms = model.measure(corner, spread=False)
    code = model.trim_code(terms, model.datasheet_target())
    index = temperature_index(terms, temp_c)
    folder = prepare_run(corner.folder / "noise")

    bias, spectra = measure_spectra(corner, core, terms, code, index, folder)
    modelled, sources = model_spectrum(bias, spectra)
    transistor_code, simulated = transistor_noise(corner, folder)

    comments = [f"lunagap noise at vref, corner {corner.name} at {temp_c:g} C, code {code} "
                f"(model) and {transistor_code} (transistors), nV/rtHz"]
    write_spectrum(corner.folder / SPECTRUM, FREQUENCY_HZ, modelled, simulated, sources,
                   comments)

    print(f"code = {code}")
    print(f"code_transistor = {transistor_code}")
    print(f"mirror = {bias.mirror:.5f}")
    print(f"core_gain = {bias.core_gain:.4f}")
    print(f"source_resistance_kohm = {1e-3 * bias.source_resistance:.4f}")
    for name, value in figures(FREQUENCY_HZ, modelled, simulated).items():
        print(f"{name} = {value:.5g}")
    return 0


# ------------------------------------------------------------------------------
# record of a run
# ------------------------------------------------------------------------------

def corner_names(limits=LIMITS):
    try:
        with open(limits, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise NoiseError(f"{limits}: cannot read the corners ({error})") from None
    names = [corner.get("name") for corner in corners]
    if not names or not all(isinstance(name, str) for name in names):
        raise NoiseError(f"{limits}: no named corners")
    return names


def record(run_dir, out, corners, command):
    run_dir = Path(run_dir)
    spectra = {}
    for corner in corners:
        path = run_dir / "spec" / "model_noise" / corner / SPECTRUM
        if not path.is_file():
            raise NoiseError(f"{path}: missing, so corner {corner} has no spectrum")
        spectra[corner] = read_spectrum(path)

    lines = [f"# written by {command}, {datetime.date.today().isoformat()}",
             "# noise density at vref, model and whole reference through .noise",
             "#",
             "# corner       density at 10 kHz, nV/rtHz   10 Hz to 100 kHz, uVrms   worst ratio",
             "#                  model    transistors        model   transistors"]
    for corner, columns in spectra.items():
        values = figures(columns["frequency_hz"], columns["model_nv_rthz"],
                         columns["transistor_nv_rthz"])
        lines.append(f"# {corner:<12}"
                     f"{values['density_10k_model_nv']:9.2f}"
                     f"{values['density_10k_transistor_nv']:15.2f}"
                     f"{values['integrated_model_uv']:13.2f}"
                     f"{values['integrated_transistor_uv']:14.2f}"
                     f"   {values['worst_ratio']:.3f} at {values['worst_ratio_hz']:.0f} Hz")
    lines.append("#")
    lines.append(" ".join(RECORD_COLUMNS))
    for corner, columns in spectra.items():
        for frequency, modelled, simulated in zip(columns["frequency_hz"],
                                                  columns["model_nv_rthz"],
                                                  columns["transistor_nv_rthz"]):
            lines.append(f"{corner:<10} {frequency:12.6g} {1e9 * modelled:13.6g} "
                         f"{1e9 * simulated:18.6g}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    return spectra


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunagap.noise_model",
                                     description=__doc__.splitlines()[0])
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("bench", help="command bench of signoff (SIGNOFF_* set)")
    gather = actions.add_parser("record", help="gather the corners of a signoff sim run")
    gather.add_argument("run_dir", type=Path)
    gather.add_argument("--out", type=Path, required=True)
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "bench":
            return bench()
        command = (f"python3 -m lunagap.noise_model record {arguments.run_dir} "
                   f"--out {arguments.out}")
        record(arguments.run_dir, arguments.out, corner_names(), command)
        print(f"noise_model: wrote {arguments.out}")
        return 0
    except (NoiseError, ModelError, NetlistError, SimulationError) as error:
        print(f"noise_model: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
