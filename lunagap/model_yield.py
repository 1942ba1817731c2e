# ------------------------------------------------------------------------------
# model_yield.py   trim yield from the kit's mismatch draws
# ------------------------------------------------------------------------------
"""Draw parts from the kit's mismatch and trim each one through the model.

    python3 -m lunagap.model_yield RUN [--samples 1000] [--seed 1]
                                   [--compare SCHEMATIC_RUN --corners-record tables/corners.txt]
    python3 -m lunagap.model_yield RUN --two-point [--samples 1000] [--seed 1]

RUN is a `signoff sim ... model` folder; each corner's measured terms are read
from RUN/spec/model/CORNER/model/terms.json. With --two-point the same draws
are put through the two-point rule and only tables/model_two_point.txt is
written.
"""

import argparse
import datetime
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from lunagap import model, two_point
from lunagap.model import Draw, ModelError

CORNERS = ("tt", "slow_cold", "fast_hot")
KIT = "ihp-sg13g2"
WINDOW_MV = 1.5
RECORD = Path("tables")
# TC bins of the two-point record, the last open above
TC_BINS_PPM = (0, 2, 4, 6, 8, 10, 12, 15, 20, 1e9)


# ------------------------------------------------------------------------------
# kit mismatch
# ------------------------------------------------------------------------------

def kit_models(pdk_root):
    return Path(pdk_root) / KIT / "libs.tech" / "ngspice" / "models"


def hbt_area_sigma(models):
    path = models / "sg13g2_hbt_mod_mismatch.lib"
    text = _read(path)
    start = re.search(r"^\.subckt\s+npn13G2\s", text, re.MULTILINE | re.IGNORECASE)
    if start is None:
        raise ModelError(f"{path}: no npn13G2 subcircuit")
    match = re.search(r"qarea\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)", text[start.start():])
    if match is None:
        raise ModelError(f"{path}: no qarea draw in npn13G2")
    return float(match.group(1))


def mos_sigmas(models):
    """Pelgrom terms of the hv MOS: sigma(VTH) in V um and of the mobility factor in um."""
    path = models / "sg13g2_moshv_mismatch.lib"
    text = _read(path)
    sigmas = {}
    for kind in ("nmos", "pmos"):
        values = []
        for key in ("delvto", "factuo"):
            match = re.search(rf"sg13g2_hv_{kind}_{key}_mm\s*=\s*([0-9.eE+-]+)", text)
            if match is None:
                raise ModelError(f"{path}: no sg13g2_hv_{kind}_{key}_mm")
            values.append(float(match.group(1)))
        sigmas[kind] = tuple(values)
    return sigmas


def _read(path):
    try:
        return Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise ModelError(f"{path}: cannot read the kit's mismatch ({error})") from None


# ------------------------------------------------------------------------------
# one part
# ------------------------------------------------------------------------------

class Sampler:
    """Draws of one corner's devices, turned into the model's errors."""

    def __init__(self, terms, area_sigma, mos, rng):
        self.terms = terms
        self.area_sigma = area_sigma
        self.mos = mos
        self.rng = rng
        if not terms.transistors or not terms.spread or not terms.units:
            raise ModelError("the terms hold no mismatch data (transistors, spread, units)")
        self.thermal = model.thermal_voltage(terms.temp_c)
        nominal = np.isclose(terms.temp_c, model.NOMINAL_C)
        self.ptat_thermal = float(((terms.vbe1 - terms.vbe2) / math.log(terms.q2_units))[nominal][0])
        self.vbe3_thermal = float(self.thermal[nominal][0])

    def current_error(self, name):
        """Relative drain-current error of one MOS at a fixed gate voltage."""
        transistor = self.terms.transistors[name]
        vth, factor = self.mos[transistor.kind.removeprefix("sg13_hv_")]
        area = transistor.width_um * transistor.length_um
        shift = self.rng.normal(0.0, vth / math.sqrt(area))
        gain = self.rng.normal(0.0, factor / math.sqrt(area))
        return -transistor.gm_over_id * shift + gain

    def units(self, name):
        return self.rng.normal(0.0, self.terms.spread[name], self.terms.units[name])

    def draw(self):
        terms = self.terms
        q1 = 1.0 + self.rng.normal(0.0, self.area_sigma)
        q2 = 1.0 + self.rng.normal(0.0, self.area_sigma, terms.q2_units)
        q3 = 1.0 + self.rng.normal(0.0, self.area_sigma, terms.q3_units)

        c1 = self.current_error("mirror_c1")
        c2 = self.current_error("mirror_c2")
        out = np.mean([self.current_error("mirror_out")
                       for _ in range(terms.units["mirror_out"])], axis=0)

        pair = self.current_error("amp_pair") - self.current_error("amp_pair")
        load = self.current_error("amp_load") - self.current_error("amp_load")
        offset = (pair + load) / terms.transistors["amp_pair"].gm_over_id
        self.amplifier_offset = float(offset[np.isclose(terms.temp_c, model.NOMINAL_C)][0])

        r1 = np.mean(self.units("r1"))
        unit_ohm = terms.r2[1] - terms.r2[0]
        r2a_ohm = terms.r2[0]
        r2a = np.mean(self.units("r2a"))
        string = np.concatenate([[0.0], np.cumsum(self.rng.normal(
            0.0, terms.spread["string"], model.TAPS - 1))])
        nominal = np.isclose(terms.temp_c, model.NOMINAL_C)
        unit_share = float(unit_ohm[nominal][0])
        r2 = (float(r2a_ohm[nominal][0]) * r2a + unit_share * string) / terms.r2[:, nominal][:, 0]

        return Draw(delta_v=self.ptat_thermal * math.log(np.mean(q2) / q1),
                    offset=offset + self.thermal * (c1 - c2),
                    mirror=out - c2,
                    ratio=r2 - r1,
                    vbe3=-self.vbe3_thermal * math.log(np.mean(q3)),
                    r3=np.mean(self.units("r3")))


def trim_part(terms, target, draw):
    code = model.trim_code(terms, target, draw)
    volts = model.vref(terms, code, draw)
    error_mv = 1e3 * abs(model.at_nominal(terms, volts) - target)
    return code, model.box_tc(terms, volts), error_mv


def run_corner(terms, target, samples, seed, area_sigma, mos):
    sampler = Sampler(terms, area_sigma, mos, np.random.default_rng(seed))
    parts = [trim_part(terms, target, sampler.draw()) for _ in range(samples)]
    return np.array(parts, dtype=float)


def two_point_part(terms, target, draw):
    """Fail bin, r3 code, 27 C code, box TC and error at 27 C in mV of one part
    after the two-point trim; a rejected part has no TC or error, and no codes
    when no r3 code keeps its retrim in range."""
    choice, curve, tc = two_point.model_trim(terms, target, draw=draw)
    if choice.r3_code is None:
        return choice.fail_bin, math.nan, math.nan, math.nan, math.nan
    if not choice.passed:
        return choice.fail_bin, choice.r3_code, choice.code, math.nan, math.nan
    error_mv = 1e3 * abs(model.at_nominal(terms, curve) - target)
    return choice.fail_bin, choice.r3_code, choice.code, tc, error_mv


def run_two_point(terms, target, samples, seed, area_sigma, mos):
    sampler = Sampler(terms, area_sigma, mos, np.random.default_rng(seed))
    parts = [two_point_part(terms, target, sampler.draw()) for _ in range(samples)]
    return np.array(parts, dtype=float)


# ------------------------------------------------------------------------------
# records
# ------------------------------------------------------------------------------

def summary_line(corner, parts):
    codes, tcs, errors = parts[:, 0], parts[:, 1], parts[:, 2]
    return (f"{corner:<10} {len(parts):>7} {100 * np.mean(errors <= WINDOW_MV):>13.1f} "
            f"{int(codes.min()):>8} {int(np.median(codes)):>11} {int(codes.max()):>8} "
            f"{100 * np.mean((codes == 0) | (codes == model.TAPS - 1)):>12.1f} "
            f"{np.mean(tcs):>11.2f} {np.percentile(tcs, 99.7):>11.2f} {tcs.max():>12.2f}")


SUMMARY_HEADER = ("corner     samples  in_window_pct  code_min  code_median  code_max  "
                  "end_code_pct  tc_mean_ppm  tc_p997_ppm  tc_worst_ppm")


TWO_POINT_HEADER = ("corner     samples  yield_pct  pass  miss_bin  range_bin  r3_min  r3_median  "
                    "r3_max  tc_mean_ppm  tc_p997_ppm  tc_worst_ppm  error_max_mv")


def two_point_line(corner, parts):
    """One corner of the two-point record. Yield counts the parts that pass the
    rule and land within the window at 27 C; the r3 codes are those the rule
    chose, rejected parts with a code included; TC and error are over the
    passing parts."""
    bins, r3_codes, tcs, errors = parts[:, 0], parts[:, 1], parts[:, 3], parts[:, 4]
    passed = bins == two_point.PASS_BIN
    good = passed & (errors <= WINDOW_MV)
    chosen = r3_codes[np.isfinite(r3_codes)]
    if not passed.any() or not chosen.size:
        raise ModelError(f"{corner}: the two-point rule rejects every one of {len(parts)} parts")
    counts = [int(np.sum(bins == bin_)) for bin_ in (two_point.PASS_BIN, two_point.MISS_BIN,
                                                      two_point.RANGE_BIN)]
    if sum(counts) != len(parts):
        raise ModelError(f"{corner}: a part with a fail bin other than "
                         f"{two_point.PASS_BIN}, {two_point.MISS_BIN} or {two_point.RANGE_BIN}")
    tcs = tcs[passed]
    return (f"{corner:<10} {len(parts):>7} {100 * np.mean(good):>10.1f} {counts[0]:>5} "
            f"{counts[1]:>9} {counts[2]:>10} {int(chosen.min()):>7} {np.median(chosen):>10g} "
            f"{int(chosen.max()):>7} {np.mean(tcs):>12.2f} {np.percentile(tcs, 99.7):>12.2f} "
            f"{tcs.max():>13.2f} {np.max(errors[passed]):>13.3f}")


def r3_histogram_line(corner, parts):
    chosen = parts[:, 1][np.isfinite(parts[:, 1])].astype(int)
    counts = np.bincount(chosen, minlength=model.R3_TAPS)
    return f"{corner:<10} " + " ".join(f"{count:>4}" for count in counts)


def tc_histogram_line(corner, parts):
    tcs = parts[:, 3][parts[:, 0] == two_point.PASS_BIN]
    counts, _ = np.histogram(np.minimum(tcs, TC_BINS_PPM[-1] - 1e-9), TC_BINS_PPM)
    return f"{corner:<10} " + " ".join(f"{count:>6}" for count in counts)


def histogram_line(corner, codes):
    counts = np.bincount(codes.astype(int) // 8, minlength=8)
    return f"{corner:<10} " + " ".join(f"{count:>7}" for count in counts)


def transistor_samples(path, corner="tt"):
    """Code and TC of each mismatch sample of a make corners record."""
    rows = []
    for line in _read(path).splitlines():
        fields = line.split()
        if len(fields) == 9 and fields[0] == corner and fields[1].isdigit():
            try:
                rows.append((int(fields[2]), float(fields[6])))
            except ValueError:
                raise ModelError(f"{path}: garbled sample line {line!r}") from None
    if not rows:
        raise ModelError(f"{path}: no {corner} mismatch samples")
    return np.array(rows, dtype=float)


def offset_samples(run):
    """Untrimmed vref at code 64 and the amplifier offset of each sample of an
    offset-deck run at tt."""
    folders = sorted(Path(run).glob("spec/offset/tt_sample_*"))
    if not folders:
        raise ModelError(f"{run}: no tt samples of the offset deck")
    values = []
    for folder in folders:
        text = _read(folder / "run.log")
        found = []
        for name in ("vref_code64_v", "vos_mv"):
            match = re.findall(rf"^{name} = ([0-9.eE+-]+)\s*$", text, re.MULTILINE)
            if len(match) != 1:
                raise ModelError(f"{folder / 'run.log'}: {len(match)} values of {name}")
            found.append(float(match[0]))
        values.append(found)
    return np.array(values)


def spread_lines(terms, sampler, target, count, transistor):
    vref64, offsets = [], []
    for _ in range(count):
        draw = sampler.draw()
        vref64.append(model.at_nominal(terms, model.vref(terms, model.CODE_PROBE, draw)))
        offsets.append(sampler.amplifier_offset)
    return ["",
            f"untrimmed spread at 27 C   model ({count} draws)  transistor ({len(transistor)} "
            f"samples)",
            f"vref_code64_sigma_mv   {1e3 * np.std(vref64, ddof=1):>13.2f} "
            f"{1e3 * np.std(transistor[:, 0], ddof=1):>22.2f}",
            f"amp_offset_sigma_mv    {1e3 * np.std(offsets, ddof=1):>13.3f} "
            f"{np.std(transistor[:, 1], ddof=1):>22.3f}"]


def comparison(model_parts, transistor):
    count = min(len(model_parts), len(transistor))
    lines = ["rank  model_code  model_tc_ppm  transistor_code  transistor_tc_ppm"]
    model_codes = np.sort(model_parts[:count, 0])
    model_tcs = np.sort(model_parts[:count, 1])
    codes = np.sort(transistor[:count, 0])
    tcs = np.sort(transistor[:count, 1])
    for rank in range(count):
        lines.append(f"{rank + 1:>4} {int(model_codes[rank]):>11} {model_tcs[rank]:>13.2f} "
                     f"{int(codes[rank]):>16} {tcs[rank]:>18.2f}")
    lines.append("")
    lines.append("figure               model  transistor")
    for name, left, right in (("code_mean", model_codes.mean(), codes.mean()),
                              ("code_sigma", model_codes.std(ddof=1), codes.std(ddof=1)),
                              ("tc_mean_ppm", model_tcs.mean(), tcs.mean()),
                              ("tc_sigma_ppm", model_tcs.std(ddof=1), tcs.std(ddof=1)),
                              ("tc_worst_ppm", model_tcs.max(), tcs.max())):
        lines.append(f"{name:<16} {left:>9.2f} {right:>11.2f}")
    return lines


def two_point_record(arguments, corners, head, target, area_sigma, mos):
    summary, codes, tcs = [], [], []
    for index, corner in enumerate(corners):
        terms = model.load_terms(Path(arguments.run) / "spec" / "model" / corner / "model"
                                 / "terms.json")
        parts = run_two_point(terms, target, arguments.samples, arguments.seed + index,
                              area_sigma, mos)
        summary.append(two_point_line(corner, parts))
        codes.append(r3_histogram_line(corner, parts))
        tcs.append(tc_histogram_line(corner, parts))
        print(summary[-1])
    edges = TC_BINS_PPM
    lines = head + [
        f"# two-point trim at T2 = {two_point.T2_C:g} C, offset {1e3 * two_point.OFFSET_V:.1f} mV, "
        f"r3 codes read {', '.join(map(str, two_point.READ_CODES))}",
        f"# yield: passes the rule and trimmed within {WINDOW_MV} mV of the target {target} V; "
        f"miss_bin: gap more than half a step from the aim; range_bin: no r3 code with the "
        f"27 C retrim in range",
        f"# r3 codes: chosen by the rule, rejected parts with a code included; TC and error: "
        f"passing parts; tc_p997: 99.7th percentile",
        TWO_POINT_HEADER] + summary + [
        "",
        "# parts at each r3 code from 0 to 31",
        "corner     " + " ".join(f"{code:>4}" for code in range(model.R3_TAPS))] + codes + [
        "",
        "# passing parts in bins of box TC (ppm/C), the last open above",
        "corner     " + " ".join(f"{f'{low:g}-{high:g}' if high < 1e9 else f'>{low:g}':>6}"
                                 for low, high in zip(edges, edges[1:]))] + tcs
    (Path(arguments.out) / "model_two_point.txt").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunagap.model_yield",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--compare", help="a schematic model run folder, for tt")
    parser.add_argument("--corners-record", default="tables/corners.txt")
    parser.add_argument("--offset-run", help="a signoff sim run of the offset deck at tt, "
                                             "schematic, with many samples")
    parser.add_argument("--out", default=str(RECORD))
    parser.add_argument("--command", default="python3 -m lunagap.model_yield",
                        help="the command named in the records")
    parser.add_argument("--two-point", action="store_true",
                        help="the two-point trim's record alone, tables/model_two_point.txt")
    arguments = parser.parse_args(argv)

    try:
        if arguments.samples < 30:
            raise ModelError(f"{arguments.samples} samples is too few for a yield, use 30 or more")
        models = kit_models(os.environ.get("PDK_ROOT", ""))
        area_sigma = hbt_area_sigma(models)
        mos = mos_sigmas(models)
        target = model.datasheet_target()
        stamp = datetime.date.today().isoformat()
        head = [f"# written by {arguments.command} on {stamp}",
                f"# {arguments.samples} model samples a corner, seed {arguments.seed}, terms of "
                f"{arguments.run}; kit draws: npn13G2 area sigma {area_sigma:g}, hv MOS "
                f"sigma(VTH) {mos['nmos'][0]:g} / {mos['pmos'][0]:g} V um (nmos / pmos), "
                f"rppd units from a {200}-unit mismatch run"]

        summary, histogram = [], []
        corners = arguments.corners.split(",")
        unknown = [corner for corner in corners if corner not in CORNERS]
        if unknown:
            raise ModelError(f"no corner {', '.join(unknown)}; the corners are {', '.join(CORNERS)}")
        if arguments.two_point:
            two_point_record(arguments, corners, head, target, area_sigma, mos)
            return 0
        for index, corner in enumerate(corners):
            terms = model.load_terms(Path(arguments.run) / "spec" / "model" / corner / "model"
                                     / "terms.json")
            parts = run_corner(terms, target, arguments.samples, arguments.seed + index,
                               area_sigma, mos)
            summary.append(summary_line(corner, parts))
            histogram.append(histogram_line(corner, parts[:, 0]))
            print(summary[-1])

        out = Path(arguments.out)
        (out / "model_yield.txt").write_text("\n".join(
            head + [f"# in_window: trimmed within {WINDOW_MV} mV of the target {target} V; "
                    f"tc_p997: 99.7th percentile", SUMMARY_HEADER] + summary) + "\n")
        (out / "model_codes.txt").write_text("\n".join(
            head + ["# trimmed codes counted in bins of eight codes",
                    "corner     " + " ".join(f"{8 * b:>3}-{8 * b + 7:<3}" for b in range(8))]
            + histogram) + "\n")

        if arguments.compare:
            terms = model.load_terms(Path(arguments.compare) / "spec" / "model" / "tt" / "model"
                                     / "terms.json")
            transistor = transistor_samples(arguments.corners_record)
            parts = run_corner(terms, target, len(transistor), arguments.seed, area_sigma, mos)
            lines = comparison(parts, transistor)
            if arguments.offset_run:
                sampler = Sampler(terms, area_sigma, mos, np.random.default_rng(arguments.seed))
                offsets = offset_samples(arguments.offset_run)
                lines += spread_lines(terms, sampler, target, 2000, offsets)
            head = [f"# written by {arguments.command} on {stamp}",
                    f"# tt, schematic: {len(transistor)} model samples (terms of "
                    f"{arguments.compare}, seed {arguments.seed}) beside the {len(transistor)} "
                    f"transistor samples of {arguments.corners_record}; each column sorted on "
                    f"its own, the samples are not the same parts"]
            if arguments.offset_run:
                head.append(f"# untrimmed spread: transistor samples of the offset deck in "
                            f"{arguments.offset_run} (signoff sim bench/corners.toml offset "
                            f"--schematic at tt)")
            (out / "model_compare.txt").write_text("\n".join(head + lines) + "\n")
            print("\n".join(lines[-6:]))
    except (ModelError, two_point.TwoPointError) as error:
        print(f"model_yield: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
