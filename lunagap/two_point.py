# ------------------------------------------------------------------------------
# two_point.py   two-point curvature trim, its rule and bench
# ------------------------------------------------------------------------------
"""The two-point trim as a test program runs it.

    python3 -m lunagap.two_point bench
    python3 -m lunagap.two_point interpolation
    python3 -m lunagap.two_point setting TERMS.json [TERMS.json ...] [--record FILE]

At 27 C the 27 C code is trimmed with r3code at its default and vref is read
at a few r3 codes; at the second temperature T2 the same r3 codes are read
again, with the step to the next main code at both temperatures. choose()
turns these readings into the r3 code and the final 27 C code, or into a fail
bin. The command bench applies it to the transistors, and the model applies it
to its own Vref(T).
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lunagap import boxtc, model
from lunagap.netlist import R3_DEFAULT, R3_TAPS, TAPS, NetlistError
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

# r3 codes read at each insertion; the rule takes vref as straight between them
# (error against every code: python3 -m lunagap.two_point interpolation). The
# main code's step is read at the default r3 code, where the 27 C code was
# trimmed, so that code is one of them.
READ_CODES = (0, R3_DEFAULT, R3_TAPS - 1)

# fail bins of the rule
PASS_BIN = 0
MISS_BIN = 1
RANGE_BIN = 2
HALF_STEP = 0.5

READING = re.compile(r"^reading\s+(.*)$")
PRECISE = re.compile(r"^precise vref\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.MULTILINE)
CODE_LIST = re.compile(r"^(\s*foreach\s+r3)\s+[0-9 ]+$", re.MULTILINE)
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
    vref27: np.ndarray      # vref at code27 at each r3 code read, 27 C
    vref_t2: np.ndarray     # the same at T2
    r3_codes: tuple = tuple(range(R3_TAPS))

    def check(self):
        if not 0 <= self.code27 < TAPS:
            raise TwoPointError(f"27 C code {self.code27} is not a code from 0 to {TAPS - 1}")
        codes = list(self.r3_codes)
        if (len(codes) < 2 or codes[0] != 0 or codes[-1] != R3_TAPS - 1
                or any(not isinstance(code, (int, np.integer)) for code in codes)
                or any(high <= low for low, high in zip(codes, codes[1:]))):
            raise TwoPointError(f"r3 codes read {codes}: expected rising whole codes from 0 to "
                                f"{R3_TAPS - 1}, both ends among them")
        for name in ("vref27", "vref_t2"):
            values = np.asarray(getattr(self, name), dtype=float)
            if values.shape != (len(codes),) or not np.all(np.isfinite(values)):
                raise TwoPointError(f"{name}: expected {len(codes)} finite readings, one at "
                                    f"each r3 code read")
        if not (np.isfinite(self.step27) and np.isfinite(self.step_t2)
                and self.step27 > 0 and self.step_t2 > 0):
            raise TwoPointError(f"the main code's step must rise at both temperatures, read "
                                f"{self.step27:g} and {self.step_t2:g} V")

    def at_codes(self, r3_codes):
        """The same part as read at fewer r3 codes."""
        index = [list(self.r3_codes).index(code) for code in r3_codes]
        return Readings(self.code27, self.t2_c, self.step27, self.step_t2,
                        np.asarray(self.vref27)[index], np.asarray(self.vref_t2)[index],
                        tuple(r3_codes))

    def every_code(self):
        """vref at code27 at each of the 32 r3 codes, 27 C and T2, taken as
        straight between the codes read."""
        self.check()
        codes = np.arange(R3_TAPS)
        return (np.interp(codes, self.r3_codes, np.asarray(self.vref27, dtype=float)),
                np.interp(codes, self.r3_codes, np.asarray(self.vref_t2, dtype=float)))


@dataclass
class Choice:
    """The rule's verdict on one part. r3_code and code are None when no r3
    code keeps the 27 C retrim in range."""
    fail_bin: int
    gap: np.ndarray         # V(T2) - V(27 C) after the unrounded retrim, each r3 code
    r3_code: int = None
    code: int = None
    miss: float = None      # distance of the chosen gap from the aim, in steps of the gap

    @property
    def passed(self):
        return self.fail_bin == PASS_BIN

    def reason(self):
        if self.fail_bin == PASS_BIN:
            return "pass"
        if self.fail_bin == MISS_BIN:
            return (f"reject: gap misses the aim by {self.miss:.2f} steps at r3 code "
                    f"{self.r3_code}")
        return f"reject: no r3 code keeps the 27 C retrim within 0 to {TAPS - 1}"


# ------------------------------------------------------------------------------
# Rule
# ------------------------------------------------------------------------------

def choose(readings, target, offset_v=OFFSET_V):
    """The r3 code and the final 27 C code of one part, or its fail bin.

    For each r3 code the 27 C retrim that would bring vref to the target is
    taken unrounded, so the main code's rounding cannot pick the r3 code. Of the
    r3 codes whose rounded retrim stays within the string, the one whose
    V(T2) - V(27 C) after that retrim lands nearest offset_v is taken, and the
    27 C code is then moved by the real, rounded number of steps. A part whose
    chosen gap lies more than half a step from the aim is rejected; the step is
    the gap's change to the next r3 code on the aim's side (to the only one at
    an end)."""
    vref27, vref_t2 = readings.every_code()
    shift = (target - vref27) / readings.step27
    gap = vref_t2 - vref27 + shift * (readings.step_t2 - readings.step27)
    falls = np.flatnonzero(np.diff(gap) <= 0)
    if falls.size:
        raise TwoPointError(f"the gap does not rise from r3 code {falls[0]} to {falls[0] + 1}: "
                            f"the readings are not of a working part")
    codes = readings.code27 + np.round(shift).astype(int)
    allowed = np.flatnonzero((codes >= 0) & (codes < TAPS))
    if allowed.size == 0:
        return Choice(RANGE_BIN, gap)

    r3_code = int(allowed[np.argmin(np.abs(gap[allowed] - offset_v))])
    toward = r3_code + 1 if offset_v > gap[r3_code] else r3_code - 1
    if not 0 <= toward < R3_TAPS:
        toward = 2 * r3_code - toward
    miss = abs(gap[r3_code] - offset_v) / abs(gap[toward] - gap[r3_code])
    fail_bin = MISS_BIN if miss > HALF_STEP else PASS_BIN
    return Choice(fail_bin, gap, r3_code, int(codes[r3_code]), float(miss))


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def model_readings(terms, target, t2_c, draw=None, r3_codes=READ_CODES):
    """The readings that the model predicts for a part, at the r3 codes that
    the tester reads."""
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
    pairs = [at(model.vref(terms, code27, draw, r3_code)) for r3_code in r3_codes]
    return Readings(code27, float(t2_c), high27 - low27, high_t2 - low_t2,
                    np.array([pair[0] for pair in pairs]), np.array([pair[1] for pair in pairs]),
                    tuple(r3_codes))


def model_trim(terms, target, t2_c=T2_C, offset_v=OFFSET_V, draw=None, r3_codes=READ_CODES):
    """The model's two-point trim: (choice, Vref(T), box TC), the last two None
    for a rejected part."""
    readings = model_readings(terms, target, t2_c, draw, r3_codes)
    choice = choose(readings, target, offset_v)
    if not choice.passed:
        return choice, None, None
    curve = model.vref(terms, choice.code, draw, choice.r3_code)
    return choice, curve, model.box_tc(terms, curve)


def setting(terms_by_corner, target, t2_choices=T2_CHOICES, offset_choices=OFFSET_CHOICES_V):
    """T2 and offset for the least worst TC over the corners. A tester's
    setting must hold when the part sits a little off the model, so each trial
    is scored by its own worst TC and that of its neighbouring offsets, and the
    higher T2 wins a tie. A corner that the rule rejects scores an infinite TC.
    Returns the best trial and every trial as (t2, offset, worst TC, TC of each
    corner, score)."""
    if not terms_by_corner:
        raise TwoPointError("no corner's terms to choose the setting from")
    worst = {}
    tcs = {}
    for t2_c in t2_choices:
        for offset_v in offset_choices:
            tcs[t2_c, offset_v] = {}
            for name, terms in terms_by_corner.items():
                tc = model_trim(terms, target, t2_c, offset_v)[2]
                tcs[t2_c, offset_v][name] = math.inf if tc is None else tc
            worst[t2_c, offset_v] = max(tcs[t2_c, offset_v].values())
    trials = []
    for t2_c in t2_choices:
        for index, offset_v in enumerate(offset_choices):
            near = offset_choices[max(index - 1, 0):index + 2]
            score = max(worst[t2_c, near_v] for near_v in near)
            trials.append((t2_c, offset_v, worst[t2_c, offset_v], tcs[t2_c, offset_v], score))
    best = min(trials, key=lambda trial: (trial[4], trial[2], -trial[0]))
    if math.isinf(best[2]):
        raise TwoPointError("the rule rejects a corner at every setting")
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
                temp = float(fields[1])
                if temp in steps:
                    raise ValueError
                steps[temp] = float(fields[2])
            elif fields[0] == "vref" and len(fields) == 4:
                key = float(fields[1]), int(fields[2])
                if key in vrefs:
                    raise ValueError
                vrefs[key] = float(fields[3])
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise TwoPointError(f"garbled or repeated reading line: {line.strip()!r}") from None
    if len(codes) != 1:
        raise TwoPointError(f"{len(codes)} 27 C codes read, expected one")
    temps = (model.NOMINAL_C, float(t2_c))
    if sorted(steps) != sorted(temps):
        raise TwoPointError(f"steps read at {sorted(steps)} C, expected {list(temps)}")
    read = [sorted(code for temp, code in vrefs if temp == insertion) for insertion in temps]
    if len(vrefs) != len(read[0]) + len(read[1]) or read[0] != read[1]:
        raise TwoPointError(f"vref read at r3 codes {read[0]} at {temps[0]:g} C and {read[1]} at "
                            f"{temps[1]:g} C, expected the same codes at both and no other "
                            f"temperature")
    r3_codes = tuple(read[0])
    readings = Readings(codes[0], float(t2_c), steps[temps[0]], steps[temps[1]],
                        np.array([vrefs[temps[0], code] for code in r3_codes]),
                        np.array([vrefs[temps[1], code] for code in r3_codes]), r3_codes)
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
    """Readings and rule on the circuit at the corner, and the temperature
    sweep at the chosen codes of a part that passes. Returns the readings, the
    choice, and the sweep's temperatures, volts and vref at 27 C (None for a
    rejected part)."""
    defined = model.defined_cells(corner.netlist)
    reading_deck = deck_body(ROOT / "bench" / "two_point.sp", defined)
    reading_deck = with_parameter(reading_deck, "t2", f"{t2_c:g}")
    log = model.run_deck(folder, "two_point_read",
                         corner.prologue("readings of the two-point trim") + reading_deck, [])
    readings = parse_readings(log, t2_c)
    choice = choose(readings, target, offset_v)
    if not choice.passed:
        return readings, choice, None, None, None

    sweep_deck = deck_body(ROOT / "bench" / "tc.sp", defined)
    sweep_deck = with_parameter(sweep_deck, "trim_code", choice.code)
    sweep_deck = with_parameter(sweep_deck, "r3_code", choice.r3_code)
    log = model.run_deck(folder, "two_point_tc",
                         corner.prologue("temperature sweep after the two-point trim") + sweep_deck,
                         ["tc_sweep.txt"])
    figures = dict((name, float(value)) for name, value in FIGURE.findall(log))
    if "vref_27c_v" not in figures:
        raise TwoPointError(f"{folder / 'two_point_tc.log'}: no vref_27c_v printed")
    vref27, _ = readings.every_code()
    expected = vref27[choice.r3_code] + (choice.code - readings.code27) * readings.step27
    if abs(figures["vref_27c_v"] - expected) > SAME_DRAW_V:
        raise TwoPointError(f"vref at 27 C after the trim is {figures['vref_27c_v']:.6f} V where "
                            f"the readings give {expected:.6f} V: the two runs do not see one part")
    temps, volts = boxtc.read_sweep(folder / "tc_sweep.txt")
    return readings, choice, temps, volts, figures["vref_27c_v"]


def every_code_deck(reading_deck):
    """The readings deck at all 32 r3 codes, with each vref echoed once more
    in uV above 1 V, six digits to 0.1 uV, where the reading line has 10 uV."""
    if len(CODE_LIST.findall(reading_deck)) != 1:
        raise TwoPointError("the readings deck holds no single 'foreach r3' list of codes")
    deck = CODE_LIST.sub(lambda match: match.group(1) + " "
                         + " ".join(str(code) for code in range(R3_TAPS)), reading_deck)
    line = '    echo "reading vref $insertion $r3 $&reading"\n'
    if deck.count(line) != 1:
        raise TwoPointError("the readings deck holds no single echo of the vref reading")
    return deck.replace(line, line + '    let reading_uv = 1e6 * (reading - 1)\n'
                                     '    echo "precise vref $insertion $r3 $&reading_uv"\n')


def precise_readings(log, readings):
    """The readings with vref taken from the precise lines of the log."""
    values = {}
    for temp, code, microvolts in PRECISE.findall(log):
        try:
            values[float(temp), int(code)] = 1.0 + 1e-6 * float(microvolts)
        except ValueError:
            raise TwoPointError(f"garbled precise reading: {temp} {code} {microvolts}") from None
    temps = (model.NOMINAL_C, readings.t2_c)
    wanted = {(temp, code) for temp in temps for code in readings.r3_codes}
    if set(values) != wanted:
        raise TwoPointError(f"{len(values)} precise readings, expected {len(wanted)}")
    for temp, coarse in zip(temps, (readings.vref27, readings.vref_t2)):
        fine = np.array([values[temp, code] for code in readings.r3_codes])
        if np.max(np.abs(fine - coarse)) > 10e-6:
            raise TwoPointError(f"the precise readings at {temp:g} C stray from the log's")
    return Readings(readings.code27, readings.t2_c, readings.step27, readings.step_t2,
                    np.array([values[temps[0], code] for code in readings.r3_codes]),
                    np.array([values[temps[1], code] for code in readings.r3_codes]),
                    readings.r3_codes)


def interpolation():
    """The readings at every r3 code beside the rule's few, on the circuit at
    the corner: how far the straight line between the codes read moves vref,
    the gap and the choice."""
    corner = model.Corner.from_environment()
    folder = model.prepare_run(corner.folder / "two_point")
    target = model.datasheet_target()
    defined = model.defined_cells(corner.netlist)
    reading_deck = deck_body(ROOT / "bench" / "two_point.sp", defined)
    reading_deck = every_code_deck(with_parameter(reading_deck, "t2", f"{T2_C:g}"))
    log = model.run_deck(folder, "two_point_every_code",
                         corner.prologue("two-point readings at every r3 code") + reading_deck, [])
    every = precise_readings(log, parse_readings(log, T2_C))
    few = every.at_codes(READ_CODES)
    lines = few.every_code()
    whole, read = choose(every, target), choose(few, target)
    gap_error = np.max(np.abs(read.gap - whole.gap))
    aims = np.round(np.arange(-3.0, 3.0001, 0.01), 2) * 1e-3

    def verdict(readings, aim):
        choice = choose(readings, target, aim)
        return choice.fail_bin, choice.r3_code, choice.code

    changed = sum(verdict(every, aim) != verdict(few, aim) for aim in aims)
    print(f"r3_code_every = {whole.r3_code}")
    print(f"code_every = {whole.code}")
    print(f"r3_code_read = {read.r3_code}")
    print(f"code_read = {read.code}")
    print(f"line_error_27c_uv = {1e6 * np.max(np.abs(lines[0] - every.vref27)):.2f}")
    print(f"line_error_t2_uv = {1e6 * np.max(np.abs(lines[1] - every.vref_t2)):.2f}")
    print(f"gap_error_uv = {1e6 * gap_error:.2f}")
    print(f"gap_error_steps = {gap_error / np.min(np.diff(whole.gap)):.4f}")
    print(f"gap_step_uv = {1e6 * np.mean(np.diff(whole.gap)):.1f}")
    print(f"aims_changed = {changed}")
    print(f"aims = {len(aims)}")
    return 0


def print_choice(choice, prefix, who):
    """The rule's figures; a rejected part also prints its bin's reason."""
    if choice.r3_code is not None:
        print(f"{prefix}r3_code = {choice.r3_code}")
        print(f"{prefix}code = {choice.code}")
        print(f"{prefix}gap_mv = {1e3 * choice.gap[choice.r3_code]:.4f}")
        print(f"{prefix}miss_steps = {choice.miss:.4f}")
    print(f"{prefix}fail_bin = {choice.fail_bin}")
    if not choice.passed:
        print(f"bin of the {who}: {choice.reason()}")


# ------------------------------------------------------------------------------
# Command bench
# ------------------------------------------------------------------------------

def sampled(corner):
    """True for a mismatch sample, whose header loads the kit's mismatch sections."""
    return "_mismatch" in corner.header.read_text()


def bench():
    """The two-point trim of the transistors at the corner and, at a nominal
    corner, the model's by the same rule beside it. A rejected part prints its
    fail bin and no TC."""
    corner = model.Corner.from_environment()
    folder = model.prepare_run(corner.folder / "two_point")
    target = model.datasheet_target()
    readings, choice, temps, volts, vref_27c = transistor_trim(corner, folder, target)
    print(f"code27 = {readings.code27}")
    print_choice(choice, "", "transistors")
    if choice.passed:
        tc_transistor = boxtc.box_tc_ppm(temps, volts)
        print(f"vref_27c_v = {vref_27c:.6f}")
        print(f"vref_error_mv = {1e3 * abs(vref_27c - target):.4f}")
        print(f"tc_ppm = {tc_transistor:.4f}")
    if sampled(corner):
        return 0

    # The model's terms come from single devices at the nominal corner, so a
    # mismatch sample has no model figure.
    _, terms = model.measure(corner, spread=False)
    model.save_terms(folder / "terms.json", terms)
    model_choice, _, tc_model = model_trim(terms, target)
    print_choice(model_choice, "model_", "model")
    if model_choice.passed:
        print(f"model_tc_ppm = {tc_model:.4f}")
    if model_choice.passed and choice.passed:
        if not np.allclose(temps, terms.temp_c):
            raise TwoPointError("the tc deck and the model sweep other temperatures")
        print(f"model_tc_error_ppm = {abs(tc_model - tc_transistor):.4f}")
    return 0


def tc_text(tc):
    return f"{'reject':>10}" if math.isinf(tc) else f"{tc:>10.3f}"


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
             f"target {target:.4f} V, r3 codes read {', '.join(map(str, READ_CODES))}; "
             f"reject: the rule rejects the corner",
             f"{'t2_c':>6} {'offset_mv':>10} {'worst_ppm':>10} "
             + " ".join(f"{name:>10}" for name in names) + f" {'near_ppm':>10}"]
    for t2_c, offset_v, worst, tcs, score in trials:
        lines.append(f"{t2_c:>6.0f} {1e3 * offset_v:>10.1f} {tc_text(worst)} "
                     + " ".join(tc_text(tcs[name]) for name in names) + f" {tc_text(score)}")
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
    actions.add_parser("interpolation")
    chooser = actions.add_parser("setting")
    chooser.add_argument("terms", nargs="+", help="terms.json of the model bench, one a corner")
    chooser.add_argument("--record")
    arguments = parser.parse_args(argv)
    try:
        if arguments.action == "bench":
            return bench()
        if arguments.action == "interpolation":
            return interpolation()
        return setting_record(arguments.terms, arguments.record)
    except (TwoPointError, model.ModelError, NetlistError, SimulationError,
            boxtc.SweepError) as error:
        print(f"two_point: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
