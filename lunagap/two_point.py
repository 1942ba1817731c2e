# ------------------------------------------------------------------------------
# two_point.py   two-point curvature trim, its rule and bench
# ------------------------------------------------------------------------------
"""The two-point trim as a test program runs it.

    python3 -m lunagap.two_point bench
    python3 -m lunagap.two_point setting TERMS.json [TERMS.json ...] [--record FILE]

At 27 C the 27 C code is trimmed with r3code at its default and vref is read
at every r3 code; at the second temperature T2 vref is read at every r3 code
again, with the step to the next main code at both temperatures. choose()
turns these readings into the r3 code and the final 27 C code. The command
bench applies it to the transistors, and the model applies it to its own
Vref(T).
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lunagap import boxtc, model
from lunagap.netlist import R3_TAPS, TAPS, NetlistError
from lunagap.tables import SimulationError

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Test program setting
# ------------------------------------------------------------------------------
# Chosen by the model for the least worst TC over tt, slow_cold and fast_hot,
# with the neighbouring offsets (make two-point-setting, tables/two_point_setting.txt).
T2_C = 125.0
OFFSET_V = -0.6e-3
T2_CHOICES = (85.0, 105.0, 125.0)
OFFSET_CHOICES_V = tuple(np.round(np.arange(-2.0, 1.0001, 0.1), 1) * 1e-3)

READING = re.compile(r"^reading\s+(.*)$")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)

# The two runs of one part must see one mismatch draw: the second run's vref at
# 27 C is checked against the first run's readings within this much.
SAME_DRAW_V = 0.5e-3


class TwoPointError(RuntimeError):
    pass


@dataclass
class Readings:
    """What the tester logs of one part."""
    code27: int             # 27 C code, r3code at its default
    t2_c: float
    step27: float           # vref at code27 + 1 less vref at code27, at 27 C
    step_t2: float          # the same at T2
    vref27: np.ndarray      # vref at code27 for each r3 code, 27 C
    vref_t2: np.ndarray     # the same at T2

    def check(self):
        if not 0 <= self.code27 < TAPS:
            raise TwoPointError(f"27 C code {self.code27} is not a code from 0 to {TAPS - 1}")
        for name in ("vref27", "vref_t2"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (R3_TAPS,) or not np.all(np.isfinite(values)):
                raise TwoPointError(f"{name}: expected {R3_TAPS} finite readings, one an r3 code")
        if not (np.isfinite(self.step27) and np.isfinite(self.step_t2)
                and self.step27 > 0 and self.step_t2 > 0):
            raise TwoPointError(f"the main code's step must rise at both temperatures, read "
                                f"{self.step27:g} and {self.step_t2:g} V")


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def choose(readings, target, offset_v=OFFSET_V):
    """The r3 code and the final 27 C code of one part.

    For each r3 code the 27 C retrim that would bring vref to the target is
    taken unrounded, so the main code's rounding cannot pick the r3 code. The
    r3 code whose V(T2) - V(27 C) after that retrim lands nearest offset_v is
    taken, and the 27 C code is then moved by the real, rounded number of
    steps. Returns (r3 code, code, gap of every r3 code in volts)."""
    readings.check()
    vref27 = np.asarray(readings.vref27, dtype=float)
    vref_t2 = np.asarray(readings.vref_t2, dtype=float)
    shift = (target - vref27) / readings.step27
    gap = vref_t2 - vref27 + shift * (readings.step_t2 - readings.step27)
    r3_code = int(np.argmin(np.abs(gap - offset_v)))
    code = readings.code27 + int(np.round(shift[r3_code]))
    if not 0 <= code < TAPS:
        raise TwoPointError(f"r3 code {r3_code} needs 27 C code {code}, outside 0 to {TAPS - 1}")
    return r3_code, code, gap


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_readings(terms, target, t2_c, draw=None):
    """The readings that the model predicts for a part."""
    index = np.flatnonzero(np.isclose(terms.temp_c, t2_c))
    if index.size != 1:
        raise TwoPointError(f"T2 of {t2_c:g} C is not a temperature of the model's sweep")
    code27 = model.trim_code(terms, target, draw)
    if code27 + 1 >= TAPS:
        raise TwoPointError(f"the 27 C code {code27} has no code above it to read the step")

    def at(values):
        return model.at_nominal(terms, values), values[index[0]]

    low27, low_t2 = at(model.vref(terms, code27, draw))
    high27, high_t2 = at(model.vref(terms, code27 + 1, draw))
    pairs = [at(model.vref(terms, code27, draw, r3_code)) for r3_code in range(R3_TAPS)]
    return Readings(code27, float(t2_c), high27 - low27, high_t2 - low_t2,
                    np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs]))


def model_trim(terms, target, t2_c=T2_C, offset_v=OFFSET_V, draw=None):
    """The model's two-point trim: (r3 code, code, Vref(T), box TC)."""
    readings = model_readings(terms, target, t2_c, draw)
    r3_code, code, _ = choose(readings, target, offset_v)
    curve = model.vref(terms, code, draw, r3_code)
    return r3_code, code, curve, model.box_tc(terms, curve)


def setting(terms_by_corner, target, t2_choices=T2_CHOICES, offset_choices=OFFSET_CHOICES_V):
    """T2 and offset for the least worst TC over the corners. A tester's
    setting must hold when the part sits a little off the model, so each trial
    is scored by its own worst TC and that of its neighbouring offsets, and the
    higher T2 wins a tie. Returns the best trial and every trial as (t2, offset,
    worst TC, TC of each corner, score)."""
    if not terms_by_corner:
        raise TwoPointError("no corner's terms to choose the setting from")
    worst = {}
    tcs = {}
    for t2_c in t2_choices:
        for offset_v in offset_choices:
            tcs[t2_c, offset_v] = {name: model_trim(terms, target, t2_c, offset_v)[3]
                                   for name, terms in terms_by_corner.items()}
            worst[t2_c, offset_v] = max(tcs[t2_c, offset_v].values())
    trials = []
    for t2_c in t2_choices:
        for index, offset_v in enumerate(offset_choices):
            near = offset_choices[max(index - 1, 0):index + 2]
            score = max(worst[t2_c, near_v] for near_v in near)
            trials.append((t2_c, offset_v, worst[t2_c, offset_v], tcs[t2_c, offset_v], score))
    best = min(trials, key=lambda trial: (trial[4], trial[2], -trial[0]))
    return best, trials


# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------

def parse_readings(log, t2_c):
    codes, steps, vrefs = [], {}, {}
    for line in log.splitlines():
        match = READING.match(line.strip())
        if match is None:
            continue
        fields = match.group(1).split()
        try:
            if fields[0] == "code27" and len(fields) == 2:
                codes.append(int(fields[1]))
            elif fields[0] == "step" and len(fields) == 3:
                steps[float(fields[1])] = float(fields[2])
            elif fields[0] == "vref" and len(fields) == 4:
                vrefs[float(fields[1]), int(fields[2])] = float(fields[3])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise TwoPointError(f"garbled reading line: {line.strip()!r}") from None
    if len(codes) != 1:
        raise TwoPointError(f"{len(codes)} 27 C codes read, expected one")
    temps = (model.NOMINAL_C, float(t2_c))
    if sorted(steps) != sorted(temps):
        raise TwoPointError(f"steps read at {sorted(steps)} C, expected {list(temps)}")
    wanted = {(temp, r3_code) for temp in temps for r3_code in range(R3_TAPS)}
    if set(vrefs) != wanted:
        raise TwoPointError(f"{len(vrefs)} vref readings, expected one at each r3 code at "
                            f"{temps[0]:g} and {temps[1]:g} C")
    readings = Readings(codes[0], float(t2_c), steps[temps[0]], steps[temps[1]],
                        np.array([vrefs[temps[0], code] for code in range(R3_TAPS)]),
                        np.array([vrefs[temps[1], code] for code in range(R3_TAPS)]))
    readings.check()
    return readings


def with_parameter(text, name, value):
    pattern = re.compile(rf"^\.param\s+{name}\s*=\s*\S+\s*$", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise TwoPointError(f"the deck holds no single '.param {name} = ...' line")
    return pattern.sub(f".param {name} = {value}", text)


def deck_body(path, defined):
    """A project deck with its includes typed in and its title line left out,
    so that it can follow the prologue of a command bench's deck."""
    title, _, body = model.include_inline(path, defined).partition("\n")
    if not title.strip() or title.lstrip()[0] in "*.+":
        raise TwoPointError(f"{path}: the first line is not a title line")
    return body


def transistor_trim(corner, folder, target, t2_c=T2_C, offset_v=OFFSET_V):
    """Readings, rule and temperature sweep on the circuit at the corner."""
    defined = model.defined_cells(corner.netlist)
    reading_deck = deck_body(ROOT / "bench" / "two_point.sp", defined)
    reading_deck = with_parameter(reading_deck, "t2", f"{t2_c:g}")
    log = model.run_deck(folder, "two_point_read",
                         corner.prologue("readings of the two-point trim") + reading_deck, [])
    readings = parse_readings(log, t2_c)
    r3_code, code, gap = choose(readings, target, offset_v)

    sweep_deck = deck_body(ROOT / "bench" / "tc.sp", defined)
    sweep_deck = with_parameter(sweep_deck, "trim_code", code)
    sweep_deck = with_parameter(sweep_deck, "r3_code", r3_code)
    log = model.run_deck(folder, "two_point_tc",
                         corner.prologue("temperature sweep after the two-point trim") + sweep_deck,
                         ["tc_sweep.txt"])
    figures = dict((name, float(value)) for name, value in FIGURE.findall(log))
    if "vref_27c_v" not in figures:
        raise TwoPointError(f"{folder / 'two_point_tc.log'}: no vref_27c_v printed")
    expected = readings.vref27[r3_code] + (code - readings.code27) * readings.step27
    if abs(figures["vref_27c_v"] - expected) > SAME_DRAW_V:
        raise TwoPointError(f"vref at 27 C after the trim is {figures['vref_27c_v']:.6f} V where "
                            f"the readings give {expected:.6f} V: the two runs do not see one part")
    temps, volts = boxtc.read_sweep(folder / "tc_sweep.txt")
    return readings, r3_code, code, gap, temps, volts, figures["vref_27c_v"]


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def sampled(corner):
    """True for a mismatch sample, whose header loads the kit's mismatch sections."""
    return "_mismatch" in corner.header.read_text()


def bench():
    """The two-point trim of the transistors at the corner and, at a nominal
    corner, the model's by the same rule beside it."""
    corner = model.Corner.from_environment()
    folder = model.prepare_run(corner.folder / "two_point")
    target = model.datasheet_target()
    readings, r3_code, code, gap, temps, volts, vref_27c = transistor_trim(corner, folder, target)
    tc_transistor = boxtc.box_tc_ppm(temps, volts)
    print(f"code27 = {readings.code27}")
    print(f"r3_code = {r3_code}")
    print(f"code = {code}")
    print(f"gap_mv = {1e3 * gap[r3_code]:.4f}")
    print(f"vref_27c_v = {vref_27c:.6f}")
    print(f"vref_error_mv = {1e3 * abs(vref_27c - target):.4f}")
    print(f"tc_ppm = {tc_transistor:.4f}")
    if sampled(corner):
        return 0

    # The model's terms come from single devices at the nominal corner, so a
    # mismatch sample has no model figure.
    _, terms = model.measure(corner, spread=False)
    model.save_terms(folder / "terms.json", terms)
    if not np.allclose(temps, terms.temp_c):
        raise TwoPointError("the tc deck and the model sweep other temperatures")
    r3_model, code_model, _, tc_model = model_trim(terms, target)
    print(f"model_r3_code = {r3_model}")
    print(f"model_code = {code_model}")
    print(f"model_tc_ppm = {tc_model:.4f}")
    print(f"model_tc_error_ppm = {abs(tc_model - tc_transistor):.4f}")
    return 0


def setting_record(paths, record):
    terms = {}
    for path in paths:
        path = Path(path)
        terms[path.parent.parent.name] = model.load_terms(path)
    target = model.datasheet_target()
    best, trials = setting(terms, target)
    names = list(terms)
    lines = [f"# written by python3 -m lunagap.two_point setting from {len(paths)} model terms "
             f"({', '.join(str(path) for path in paths)})",
             f"# worst box TC over {', '.join(names)} after the model's two-point trim, "
             f"target {target:.4f} V",
             f"{'t2_c':>6} {'offset_mv':>10} {'worst_ppm':>10} "
             + " ".join(f"{name:>10}" for name in names) + f" {'near_ppm':>10}"]
    for t2_c, offset_v, worst, tcs, score in trials:
        lines.append(f"{t2_c:>6.0f} {1e3 * offset_v:>10.1f} {worst:>10.3f} "
                     + " ".join(f"{tcs[name]:>10.3f}" for name in names) + f" {score:>10.3f}")
    lines.append(f"# chosen: T2 = {best[0]:g} C, offset {1e3 * best[1]:.1f} mV, worst "
                 f"{best[2]:.3f} ppm/C, {best[4]:.3f} ppm/C with the neighbouring offsets")
    text = "\n".join(lines) + "\n"
    if record:
        Path(record).write_text(text)
    print(text, end="")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunagap.two_point",
                                     description=__doc__.splitlines()[0])
    actions = parser.add_subparsers(dest="action", required=True)
    actions.add_parser("bench")
    chooser = actions.add_parser("setting")
    chooser.add_argument("terms", nargs="+", help="terms.json of the model bench, one a corner")
    chooser.add_argument("--record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "bench":
            return bench()
        return setting_record(arguments.terms, arguments.record)
    except (TwoPointError, model.ModelError, NetlistError, SimulationError,
            boxtc.SweepError) as error:
        print(f"two_point: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
