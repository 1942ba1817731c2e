# ------------------------------------------------------------------------------
# model.py   Vref(T), trim code and TC from single-device benches
# ------------------------------------------------------------------------------
"""Predict the trimmed Vref(T) of lunagap from measured terms.

    Vref(T) = VBE3(T) + N (R2(code) / R1) dV(T) + R3 IC3 / beta(T)

dV(T) = I(T) R1 is the PTAT voltage that the core sets across R1, taken from
the core's own current, so base currents and the amplifier's offset are in it.
N(T) is the measured mirror ratio, VBE3(T) and beta(T) come from a Q3 unit at
its current, and every resistor is the sum of its rppd units as the netlist
has them, each unit measured at the corner.

    python3 -m lunagap.model bench     command bench of signoff (SIGNOFF_* set)
"""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lunagap import boxtc
from lunagap.netlist import (R3_DEFAULT, R3_TAPS, TAPS, Amplifier, Core, NetlistError, geometry,
                             number, resistance)
from lunagap.tables import SimulationError, prepare_run
from lunagap.tables import run_deck as run_kit_deck

ROOT = Path(__file__).resolve().parents[1]
TEMPS_C = tuple(sorted(set(range(-40, 126, 5)) | {27}))
NOMINAL_C = 27.0
CODE_PROBE = 64
UNIT_PROBE_V = 0.05
CURRENT_TOLERANCE = 1e-9
BOLTZMANN_OVER_Q = 8.617333262e-5

# 27 C alone, then outward from it. Each dc sweep starts from zero and carries
# its solution from point to point, so no start from zero lies above 30 C,
# where the direct Newton iteration of an npn13G2 with self-heating gives NaN.
SWEEP_PARTS = ((27, 27, 1), (25, -40, -5), (30, 125, 5))

TARGET = re.compile(r"^\.param\s+vref_target\s*=\s*([0-9.]+)\s*$", re.MULTILINE)

# The extracted core's dummy units and rppd bodies make ngspice warn of
# singular matrices and vmax on its way to each operating point, as in the
# decks of signoff, so only failures void a run here. A failed gmin stepping
# is not one: ngspice goes on to true gmin and source stepping, and only when
# those fail too does it fall back to a transient op, which voids the run.
FAILED = re.compile(r"^\s*error|\berror:|abort|fatal|timestep too small|transient op|"
                    r"no convergence|cannot|can't|undefined|"
                    r"unknown (model|subckt|device|parameter)|could not find", re.IGNORECASE)


class ModelError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# measured terms
# ------------------------------------------------------------------------------

@dataclass
class Terms:
    """Measured terms of one corner, each an array over temp_c."""
    temp_c: np.ndarray
    r1: np.ndarray
    r3: np.ndarray
    r2: np.ndarray          # [code, temperature], X up to each tap
    i_core: np.ndarray      # current of the Q2 branch, through R1
    i_out: np.ndarray       # current of the output branch, through R2
    vbe1: np.ndarray        # Q1 unit at i_core
    vbe2: np.ndarray        # one Q2 unit at i_core / q2_units
    vbe3: np.ndarray        # one Q3 unit at i_out / q3_units
    beta3: np.ndarray
    q2_units: int
    q3_units: int
    transistors: dict = None    # name: Transistor
    spread: dict = None         # rppd chain: relative sigma of one of its units
    units: dict = None          # rppd chain: unit count

    @property
    def delta_v(self):
        return self.i_core * self.r1

    @property
    def mirror(self):
        return self.i_out / self.i_core


@dataclass
class Transistor:
    """A MOS that the mismatch draws reach, at its bias in the reference."""
    kind: str
    width_um: float
    length_um: float
    gm_over_id: np.ndarray
    current: np.ndarray


@dataclass
class Draw:
    """Errors of one part against the nominal terms."""
    delta_v: float = 0.0        # added to dV, volts at 27 C, PTAT
    offset: float = 0.0         # added to dV, volts, constant or over temp_c
    mirror: float = 0.0         # relative error of N, constant or over temp_c
    ratio: float = 0.0          # relative error of R2 / R1, or one for each code
    vbe3: float = 0.0           # added to VBE3, volts at 27 C, PTAT
    r3: float = 0.0             # relative error of R3


def r3_at(terms, r3_code=None):
    """R3 over temp_c at an r3 code; the default code when none is given. Every
    segment is one unit of one geometry (measure checks it), so R3 scales with
    the code."""
    if r3_code is None:
        return terms.r3
    if not 0 <= r3_code < R3_TAPS:
        raise ModelError(f"r3 code {r3_code} is not a code from 0 to {R3_TAPS - 1}")
    return terms.r3 * r3_code / R3_DEFAULT


def vref(terms, code, draw=None, r3_code=None):
    """The model's Vref(T) at a code, in volts."""
    draw = draw or Draw()
    scale = (terms.temp_c + 273.15) / (NOMINAL_C + 273.15)
    delta_v = terms.delta_v + draw.delta_v * scale + draw.offset
    ratio_error = np.asarray(draw.ratio, dtype=float)
    if ratio_error.ndim:
        ratio_error = ratio_error[code]
    ratio = terms.r2[code] / terms.r1 * (1.0 + ratio_error)
    mirror = terms.mirror * (1.0 + draw.mirror)
    i_out = mirror * delta_v / terms.r1
    beta = terms.beta3
    vbe3 = terms.vbe3 + draw.vbe3 * scale + BOLTZMANN_OVER_Q * (terms.temp_c + 273.15) \
        * np.log(i_out / terms.i_out)
    ic3 = i_out * beta / (beta + 1.0)
    return vbe3 + mirror * ratio * delta_v + r3_at(terms, r3_code) * (1.0 + draw.r3) * ic3 / beta


def at_nominal(terms, values):
    index = np.flatnonzero(np.isclose(terms.temp_c, NOMINAL_C))
    if index.size != 1:
        raise ModelError(f"the terms hold {index.size} points at {NOMINAL_C:g} C, expected one")
    return values[index[0]]


def trim_code(terms, target, draw=None, r3_code=None):
    """The code of the 27 C trim: seven successive-approximation steps, then the
    code above is taken when it lands nearer, as the trim search at the pin."""
    def at_code(code):
        return at_nominal(terms, vref(terms, code, draw, r3_code))

    code = CODE_PROBE if at_code(CODE_PROBE) <= target else 0
    for bit in (32, 16, 8, 4, 2, 1):
        if at_code(code + bit) <= target:
            code += bit
    if code + 1 < TAPS and abs(at_code(code + 1) - target) < abs(at_code(code) - target):
        code += 1
    return code


def box_tc(terms, volts):
    return boxtc.box_tc_ppm(terms.temp_c, volts)


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (np.asarray(temp_c) + 273.15)


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------

class Corner:
    """Header, netlist and run folder that signoff hands a command bench."""

    def __init__(self, header, netlist, folder, name):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.name = name
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is not a file")

    @classmethod
    def from_environment(cls):
        keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER")
        missing = [key for key in keys if not os.environ.get(key)]
        if missing:
            raise ModelError(f"not run by signoff: {', '.join(missing)} not set")
        return cls(*(os.environ[key] for key in keys))

    def prologue(self, title):
        return (f"lunagap model: {title}\n"
                f".include {self.header}\n"
                f".include {self.netlist}\n")


def run_deck(folder, name, text, outputs):
    return run_kit_deck(folder, name, text, outputs, bad_log=FAILED)


def sweep_temperatures(parts=SWEEP_PARTS):
    """The temperatures of the sweep parts in the order that ngspice solves them."""
    temps = []
    for start, stop, step in parts:
        count = int(round((stop - start) / step)) + 1
        if count < 1 or not np.isclose(start + step * (count - 1), stop):
            raise ModelError(f"dc temp {start} {stop} {step} does not end on its stop")
        temps += [start + step * index for index in range(count)]
    return temps


def temperature_sweep(vectors, data, saves=()):
    """Control lines that solve the deck at every temperature of the sweep parts
    and append vectors, {name: expression}, to the file data."""
    lines = [f"save {' '.join(saves)}"] if saves else []
    lines += ["set wr_singlescale", "set wr_vecnames", "set appendwrite"]
    for start, stop, step in SWEEP_PARTS:
        lines.append(f"dc temp {start} {stop} {step}")
        lines += [f"let {name} = {expression}" for name, expression in vectors.items()]
        lines += [f"wrdata {data} {' '.join(vectors)}", "unset wr_vecnames"]
    return lines


def sweep_rows(path, names, where=None):
    """The columns that temperature_sweep wrote, one row a temperature of
    TEMPS_C in ascending order, the temperature first."""
    path = Path(path)
    where = where or path
    try:
        lines = [line.split() for line in path.read_text(encoding="ascii").splitlines()
                 if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise ModelError(f"{where}: cannot read the sweep ({error})") from None
    header = ["temp-sweep"] + list(names)
    if not lines or lines[0] != header:
        found = " ".join(lines[0]) if lines else "an empty file"
        raise ModelError(f"{where}: expected the header {' '.join(header)!r}, found {found!r}")
    values = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise ModelError(f"{where}: row {number} has {len(fields)} fields, "
                             f"expected {len(header)}")
        if not all(boxtc.NUMBER.fullmatch(field) for field in fields):
            raise ModelError(f"{where}: row {number} holds a non-number: {' '.join(fields)!r}")
        values.append([float(field) for field in fields])
    table = np.array(values, dtype=float).reshape(-1, len(header))
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{where}: a value is not finite")
    table = table[np.argsort(table[:, 0], kind="stable")]
    if table.shape[0] != len(TEMPS_C) or not np.allclose(table[:, 0], TEMPS_C, rtol=0,
                                                          atol=1e-6):
        raise ModelError(f"{where}: {table.shape[0]} rows at "
                         f"{', '.join(f'{temp:g}' for temp in table[:, 0])} C, expected one at "
                         f"each of {', '.join(f'{temp:g}' for temp in TEMPS_C)} C")
    return table


def include_inline(path, defined, root=ROOT):
    """A project deck with its includes typed in, less the cells the netlist defines."""
    path = Path(str(path).replace("$ROOT", str(root)))
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    cells = re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if cells and all(cell.lower() in defined for cell in cells):
        return f"* {path.name}: its cells come from the netlist\n"
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            lines.append(include_inline(match.group(1), defined, root))
        elif re.match(r"^\s*\.end\s*$", line, re.IGNORECASE):
            continue
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines) + "\n"


def defined_cells(netlist):
    text = Path(netlist).read_text()
    return {cell.lower() for cell in re.findall(r"^\s*\.subckt\s+(\S+)", text,
                                                 re.MULTILINE | re.IGNORECASE)}


def datasheet_target(root=ROOT):
    path = Path(root) / "bench" / "trim_search.inc"
    try:
        found = TARGET.findall(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error})") from None
    if len(found) != 1:
        raise ModelError(f"{path}: {len(found)} lines '.param vref_target = VALUE', "
                         f"expected one")
    return float(found[0])


# ------------------------------------------------------------------------------
# single-device benches
# ------------------------------------------------------------------------------

def unit_resistors(corner, core, folder):
    """Each rppd geometry of the chains, one unit at UNIT_PROBE_V."""
    shapes = core.geometries()
    lines = [corner.prologue("rppd units against temperature")]
    for index, (width, length, bends) in enumerate(shapes):
        lines += [f"vr{index} r{index} 0 {UNIT_PROBE_V}",
                  f"xr{index} r{index} 0 0 rppd w={width} l={length} b={bends}"]
    vectors = {f"ohm{index}": f"{UNIT_PROBE_V} / (-i(vr{index}))" for index in range(len(shapes))}
    control = [".control", "set num_threads=1", "set numdgt=10"]
    control += temperature_sweep(vectors, "units.txt") + [".endc", ".end"]
    run_deck(folder, "units", "\n".join(lines + control) + "\n", ["units.txt"])
    table = sweep_rows(folder / "units.txt", vectors)
    values = {shape: table[:, index + 1] for index, shape in enumerate(shapes)}
    for shape, ohms in values.items():
        if np.any(ohms <= 0):
            raise ModelError(f"rppd {shape}: a unit measured {ohms.min():g} ohm")
    return values


def mos_probes(core, amplifier):
    """MOS whose mismatch the model draws: a mirror unit of each branch, and one
    device of the amplifier's input pair and of its load."""
    units = {"mirror_c1": (core.mirror["c1"][0], f"xdut.xcore.{core.mirror['c1'][0].name.lower()}"),
             "mirror_c2": (core.mirror["c2"][0], f"xdut.xcore.{core.mirror['c2'][0].name.lower()}"),
             "mirror_out": (core.mirror["top"][0],
                            f"xdut.xcore.{core.mirror['top'][0].name.lower()}"),
             "amp_pair": (amplifier.pair[0], amplifier.probe(amplifier.pair[0])),
             "amp_load": (amplifier.load[0], amplifier.probe(amplifier.load[0]))}
    return units


def core_bench(corner, core, amplifier, folder, r1, r2_full):
    """The whole reference at code 64: the currents of R1 and of the string, and
    gm and ID of the MOS that the mismatch draws reach."""
    defined = defined_cells(corner.netlist)
    probes = {"e2": core.probe(core.e2), "top": core.probe("top"), "x": core.probe(core.x)}
    mos = mos_probes(core, amplifier)
    lines = [corner.prologue("core currents against temperature"),
             "vsup   vsup  0     dc {vdd}",
             "rsup   vsup  vdd   10",
             include_inline(ROOT / "bench" / "pins.inc", defined)]
    vectors = {"ve2": f"v({probes['e2']})", "vtop": f"v({probes['top']})",
               "vx": f"v({probes['x']})"}
    saves = [f"v({probe})" for probe in probes.values()]
    for name, (device, path) in mos.items():
        instance = f"@n.{path}.n{device.model.lower()}"
        vectors[f"gm_{name}"] = f"{instance}[gm]"
        vectors[f"id_{name}"] = f"abs({instance}[ids])"
        saves += [f"{instance}[gm]", f"{instance}[ids]"]

    # code 64 on the pins
    control = [".control", "set num_threads=1", "set numdgt=10",
               "let level = @vsup[dc]",
               "alter vc6 dc = $&level"]
    control += temperature_sweep(vectors, "core.txt", saves) + [".endc", ".end"]
    run_deck(folder, "core", "\n".join(lines + control) + "\n", ["core.txt"])
    table = sweep_rows(folder / "core.txt", vectors)
    i_core = table[:, 1] / r1
    i_out = (table[:, 2] - table[:, 3]) / r2_full
    if np.any(i_core <= 0) or np.any(i_out <= 0):
        raise ModelError(f"{folder / 'core.sp'}: the core carries no current at some temperature")
    transistors = {}
    for index, (name, (device, _)) in enumerate(mos.items()):
        gm, drain = table[:, 4 + 2 * index], table[:, 5 + 2 * index]
        if np.any(gm <= 0) or np.any(drain <= 0):
            raise ModelError(f"{folder / 'core.sp'}: {name} has no gm or no drain current")
        transistors[name] = Transistor(device.model.lower(), number(device.param("w")) * 1e6,
                                       number(device.param("l")) * 1e6, gm / drain, drain)
    return i_core, i_out, transistors


def resistor_spread(corner, shapes, folder, count=200):
    """Relative sigma of one unit of each rppd geometry under the kit's
    mismatch draws, from count instances at 27 C."""
    header = corner.header.read_text()
    mismatch = re.sub(r"(cornerRES\.lib\s+res_\w+?)(\s*)$", r"\1_mismatch\2", header,
                      flags=re.MULTILINE)
    if mismatch == header:
        raise ModelError(f"{corner.header}: no cornerRES.lib section to draw mismatch from")
    (folder / "header_mismatch.spice").write_text(mismatch)
    lines = ["lunagap model: rppd unit mismatch",
             f".include {folder / 'header_mismatch.spice'}",
             f"vr r 0 {UNIT_PROBE_V}"]
    for index, (width, length, bends) in enumerate(shapes):
        lines += [f"vs{index}_{unit} r s{index}_{unit} 0\n"
                  f"xr{index}_{unit} s{index}_{unit} 0 0 rppd w={width} l={length} b={bends}"
                  for unit in range(count)]
    control = [".control", "set num_threads=1", "set numdgt=10", "option temp = 27", "op"]
    for index in range(len(shapes)):
        for unit in range(count):
            control.append(f"echo \"unit {index} $&i(vs{index}_{unit})\"")
    control += [".endc", ".end"]
    log = run_deck(folder, "spread", "\n".join(lines + control) + "\n", [])
    currents = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "unit":
            currents.setdefault(int(fields[1]), []).append(float(fields[2]))
    spread = {}
    for index, shape in enumerate(shapes):
        values = np.array(currents.get(index, []))
        if values.size != count or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise ModelError(f"{folder / 'spread.sp'}: {values.size} good units of {shape}, "
                             f"expected {count}")
        spread[shape] = float(np.std(1.0 / values, ddof=1) / np.mean(1.0 / values))
    return spread


def follow_temperature(temps, values):
    """A B-source expression that takes each value at its temperature of a sweep."""
    pairs = [f"{temp:g}, {value:.12e}" for temp, value in zip(temps, values)]
    lines = ["pwl(temper,"]
    for start in range(0, len(pairs), 3):
        lines.append("+ " + ", ".join(pairs[start:start + 3])
                     + ("," if start + 3 < len(pairs) else ")"))
    return "\n".join(lines)


def bipolar_units(corner, core, folder, i_core, i_out):
    """Q1, one Q2 unit and one Q3 unit, each diode-connected at its current."""
    units = {"q1": (core.q1[0], i_core),
             "q2": (core.q2[0], i_core / len(core.q2)),
             "q3": (core.q3[0], i_out / len(core.q3))}
    lines = [corner.prologue("npn13G2 units against temperature")]

    # Each current follows temper, so one sweep sets every unit's own current,
    # and the current that each unit ran at is read back.
    vectors = {}
    for name, (device, current) in units.items():
        lines += [f"vs{name} 0 s{name} 0",
                  f"b{name} s{name} c{name} i = {follow_temperature(TEMPS_C, current)}",
                  f"v{name} c{name} b{name} 0",
                  f"x{name} c{name} b{name} 0 0 {device.card()}"]
        vectors.update({f"vbe_{name}": f"v(c{name})", f"ib_{name}": f"i(v{name})",
                        f"is_{name}": f"i(vs{name})"})
    control = [".control", "set num_threads=1", "set numdgt=10"]
    control += temperature_sweep(vectors, "bipolar.txt") + [".endc", ".end"]
    run_deck(folder, "bipolar", "\n".join(lines + control) + "\n", ["bipolar.txt"])
    table = sweep_rows(folder / "bipolar.txt", vectors)
    return unit_terms(table, {name: current for name, (_, current) in units.items()},
                      folder / "bipolar.sp")


def unit_terms(table, currents, where):
    """VBE and beta of each unit from the bipolar sweep, whose columns are VBE,
    base current and forced current of each unit in turn. Every unit must have
    run at the current that it was given."""
    if table.shape[1] != 1 + 3 * len(currents):
        raise ModelError(f"{where}: {table.shape[1]} columns for {len(currents)} units")
    result = {}
    for index, (name, current) in enumerate(currents.items()):
        vbe, base, forced = table[:, 1 + 3 * index:4 + 3 * index].T
        mismatch = np.abs(forced / current - 1)
        if not np.all(mismatch <= CURRENT_TOLERANCE):
            worst = int(np.argmax(mismatch))
            raise ModelError(f"{where}: {name} ran at {forced[worst]:.6e} A at "
                             f"{table[worst, 0]:g} C, set {current[worst]:.6e} A")
        if np.any(base <= 0) or np.any(vbe <= 0):
            raise ModelError(f"{where}: {name} has no base current or VBE")
        result[name] = (vbe, (current - base) / base)
    return result


def measure(corner, spread=True):
    """Every term of the model at the corner that signoff set."""
    folder = prepare_run(corner.folder / "model")
    core = Core(corner.netlist)
    amplifier = Amplifier(corner.netlist)
    units = unit_resistors(corner, core, folder)
    r1 = resistance(core.r1, units)
    r3 = resistance(core.r3, units)
    segments = {tuple(geometry(device) for device in segment) for segment in core.r3_segments}
    if len(segments) != 1 or len(segments.pop()) != 1:
        raise ModelError(f"{corner.netlist}: the R3 segments are not one unit of one geometry each")
    r2 = np.array([resistance(core.r2(code), units) for code in range(TAPS)])
    i_core, i_out, transistors = core_bench(corner, core, amplifier, folder, r1, r2[-1])
    bipolar = bipolar_units(corner, core, folder, i_core, i_out)
    terms = Terms(np.array(TEMPS_C, dtype=float), r1, r3, r2, i_core, i_out,
                  bipolar["q1"][0], bipolar["q2"][0], bipolar["q3"][0], bipolar["q3"][1],
                  len(core.q2), len(core.q3), transistors)
    if spread:
        chains = {"r1": core.r1, "r3": core.r3, "r2a": core.r2a, "string": core.string[0]}
        shapes = {name: {geometry(device) for device in chain} for name, chain in chains.items()}
        if any(len(shape) != 1 for shape in shapes.values()):
            raise ModelError("a chain mixes rppd geometries; its spread is not one unit's")
        sigma = resistor_spread(corner, core.geometries(), folder)
        terms.spread = {name: sigma[shape.pop()] for name, shape in shapes.items()}
        terms.units = {name: len(chain) for name, chain in chains.items()}
        terms.units.update({f"mirror_{branch}": len(core.mirror[node])
                            for branch, node in (("c1", "c1"), ("c2", "c2"), ("out", "top"))})
    return core, terms


def save_terms(path, terms):
    record = {}
    for key, value in vars(terms).items():
        if isinstance(value, np.ndarray):
            record[key] = value.tolist()
        elif key == "transistors":
            record[key] = {name: {field: (item.tolist() if isinstance(item, np.ndarray) else item)
                                  for field, item in vars(transistor).items()}
                           for name, transistor in (value or {}).items()}
        else:
            record[key] = value
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load_terms(path):
    path = Path(path)
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: cannot read the model's terms ({error})") from None
    try:
        transistors = {name: Transistor(item["kind"], item["width_um"], item["length_um"],
                                        np.array(item["gm_over_id"]), np.array(item["current"]))
                       for name, item in record.pop("transistors").items()}
        arrays = {key: np.array(value, dtype=float) for key, value in record.items()
                  if isinstance(value, list)}
        others = {key: value for key, value in record.items() if not isinstance(value, list)}
        terms = Terms(transistors=transistors, **arrays, **others)
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"{path}: garbled model terms ({error})") from None
    for key, value in arrays.items():
        if not np.all(np.isfinite(value)):
            raise ModelError(f"{path}: {key} holds a value that is not finite")
    if terms.temp_c.shape != (len(TEMPS_C),) or terms.r2.shape != (TAPS, len(TEMPS_C)):
        raise ModelError(f"{path}: the terms are not on the model's sweep")
    return terms


# ------------------------------------------------------------------------------
# transistors through the tc deck
# ------------------------------------------------------------------------------

def transistor_tc(corner, core, folder):
    defined = defined_cells(corner.netlist)
    lines = [corner.prologue("whole reference through the tc deck"),
             include_inline(ROOT / "bench" / "tc_sweep.inc", defined),
             ".end"]
    log = run_deck(folder, "tc", "\n".join(lines) + "\n", ["tc_sweep.txt"])
    codes = re.findall(r"^code = (\d+)\s*$", log, re.MULTILINE)
    if len(codes) != 1:
        raise ModelError(f"{folder / 'tc.log'}: {len(codes)} trimmed codes printed, expected one")
    temps, volts = boxtc.read_sweep(folder / "tc_sweep.txt")

    # The tc deck writes its sweep in rising order; sorting it here as well
    # keeps the comparison with the model's temperatures off the deck's order.
    order = np.argsort(temps, kind="stable")
    return int(codes[0]), temps[order], volts[order]


# ------------------------------------------------------------------------------
# command bench
# ------------------------------------------------------------------------------

def bench():
    corner = Corner.from_environment()
    core, terms = measure(corner)
    target = datasheet_target()
    code = trim_code(terms, target)
    predicted = vref(terms, code)
    tc_model = box_tc(terms, predicted)

    folder = corner.folder / "model"
    save_terms(folder / "terms.json", terms)
    circuit_code, temps, volts = transistor_tc(corner, core, folder)
    tc_circuit = boxtc.box_tc_ppm(temps, volts)
    if temps.shape != terms.temp_c.shape or not np.allclose(temps, terms.temp_c):
        raise ModelError("the tc deck and the model sweep other temperatures")

    ideal = thermal_voltage(terms.temp_c) * np.log(terms.q2_units)
    table = np.column_stack([terms.temp_c, predicted, volts, terms.vbe3, terms.delta_v, ideal,
                             terms.mirror, terms.beta3, terms.r3 * terms.i_out / (terms.beta3 + 1)])
    np.savetxt(folder / "model_sweep.txt", table, fmt="%.9g",
               header="temp_c vref_model_v vref_transistor_v vbe3_v delta_v_v vt_ln8_v "
                      "mirror beta3 r3_drop_v")

    print(f"code = {code}")
    print(f"code_transistor = {circuit_code}")
    error = at_nominal(terms, vref(terms, circuit_code)) - at_nominal(terms, volts)
    print(f"vref_27c_error_mv = {1e3 * error:.4f}")
    print(f"mirror_27c = {at_nominal(terms, terms.mirror):.5f}")
    print(f"beta3_27c = {at_nominal(terms, terms.beta3):.3f}")
    print(f"tc_transistor_ppm = {tc_circuit:.4f}")
    print(f"tc_ppm = {tc_model:.4f}")
    print(f"tc_error_ppm = {abs(tc_model - tc_circuit):.4f}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunagap.model",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=["bench"])
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "bench":
            return bench()
    except (ModelError, NetlistError, SimulationError, boxtc.SweepError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 1


if __name__ == "__main__":
    sys.exit(main())
