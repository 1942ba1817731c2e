# ------------------------------------------------------------------------------
# r3_sizing.py   trimmed Vref TC against the Q3 base resistor
# ------------------------------------------------------------------------------

import argparse
import sys
import textwrap
from pathlib import Path

import numpy as np

from lunagap.boxtc import SweepError, box_tc_ppm
from lunagap.tables import (CORNERS, MIRROR_RATIO, NOMINAL_C, Q3_UNITS, SimulationError,
                            prepare_run, run_core)

# R3 segment, rppd w=0.5u, 20.0 kohm at tt and 27 C (run r3_tt)
R3_SEGMENT_UM = 39.1
R3_SEGMENT_COUNTS = (0, 1, 2, 3, 4, 5, 7, 10, 15, 20, 30, 40, 60)

# String search
UNIT_STEPS = 0.25
UNIT_LIMIT = 800.0

CORNER_LIMIT_PPM = 25.0
TARGET_STEP_V = 1e-3


class SizingError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Trim arithmetic
# ------------------------------------------------------------------------------

def vref(run, branch, units):
    string = MIRROR_RATIO * run["i_ptat"] * units * run["r_unit"]
    return run["branches"][branch]["vx"] + string


def nominal_index(run):
    match = np.flatnonzero(run["temp_c"] == NOMINAL_C)
    if match.size != 1:
        raise SizingError(f"the sweep holds {match.size} points at {NOMINAL_C} C, expected one")
    return int(match[0])


def tc_ppm(run, branch, units):
    return box_tc_ppm(run["temp_c"], vref(run, branch, units))


def best_units(run, branch):
    """String length, in units, with the lowest box TC (continuous)."""
    grid = np.arange(0.0, UNIT_LIMIT + UNIT_STEPS, UNIT_STEPS)
    scores = np.array([tc_ppm(run, branch, units) for units in grid])
    best = int(np.argmin(scores))
    if best in (0, grid.size - 1):
        raise SizingError(f"branch {branch}: the lowest TC lies at the edge of 0 to "
                          f"{UNIT_LIMIT:g} units")

    # golden-section search inside the bracketing grid cells
    low, high = grid[best - 1], grid[best + 1]
    ratio = (np.sqrt(5.0) - 1.0) / 2.0
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if tc_ppm(run, branch, left) <= tc_ppm(run, branch, right):
            high = right
        else:
            low = left
    return 0.5 * (low + high)


def trim_units(run, branch, target):
    index = nominal_index(run)
    step = MIRROR_RATIO * run["i_ptat"][index] * run["r_unit"][index]
    units = (target - run["branches"][branch]["vx"][index]) / step
    if not 0.0 < units < UNIT_LIMIT:
        raise SizingError(f"branch {branch}: the trim needs {units:.1f} units")
    return units


# ------------------------------------------------------------------------------
# Sizing table
# ------------------------------------------------------------------------------

def branch_name(segments):
    return f"s{segments}"


def size(runs):
    tt = runs["tt"]
    index = nominal_index(tt)
    rows = []
    for segments in R3_SEGMENT_COUNTS:
        branch = branch_name(segments)
        units = best_units(tt, branch)
        target = round(float(vref(tt, branch, units)[index]) / TARGET_STEP_V) * TARGET_STEP_V
        row = {"segments": segments,
               "r3_kohm": float(tt["branches"][branch]["r3"][index]) / 1e3,
               "target": target,
               "units_best": units,
               "continuous": {},
               "quantised": {},
               "error_mv": {}}
        for corner, run in runs.items():
            trimmed = trim_units(run, branch, target)
            code = round(trimmed)
            row["continuous"][corner] = tc_ppm(run, branch, trimmed)
            row["quantised"][corner] = tc_ppm(run, branch, code)
            row["error_mv"][corner] = (float(vref(run, branch, code)[nominal_index(run)])
                                       - target) * 1e3
            if corner == "tt":
                row["units_tt"] = code
        row["worst_continuous"] = max(row["continuous"].values())
        row["worst_quantised"] = max(row["quantised"].values())
        rows.append(row)

    shorted = next(row for row in rows if row["segments"] == 0)["continuous"]["tt"]
    for row in rows:
        row["bow"] = row["continuous"]["tt"] / shorted
    return rows


def choices(rows):
    minimax = min(rows, key=lambda row: row["worst_quantised"])
    inside = [row for row in rows if row["worst_quantised"] <= CORNER_LIMIT_PPM]
    typical = min(inside, key=lambda row: row["quantised"]["tt"]) if inside else None
    return minimax, typical


def describe(row):
    figures = ", ".join(f"{corner} {row['quantised'][corner]:.2f}" for corner in CORNERS)
    continuous = ", ".join(f"{row['continuous'][corner]:.2f}" for corner in CORNERS)
    return (f"R3 = {row['segments']} segments ({row['r3_kohm']:.1f} kohm at tt, 27 C), "
            f"target {row['target']:.3f} V, R2 = {row['units_tt']} units at tt.\n"
            f"    Quantised trim: {figures} ppm/C (continuous {continuous}).")


def report(rows, runs):
    corners = list(CORNERS)
    summary = ("Trimmed box TC over -40 to 125 C against R3, predicted on the core "
               "characterisation bench (runs r3_tt, r3_slow_cold and r3_fast_hot). The bench "
               "holds Q1, eight Q2 units and R1 (120 rppd units) in an ideal loop, copies "
               f"{MIRROR_RATIO} I into Q3 ({Q3_UNITS} units) through a kit rppd R3, and models "
               "R2 as a number of rppd string units, each measured in the same run. Only the "
               "hbt and res sections change between corners because the bench holds no MOS "
               f"and no supply. R3 is built from series rppd w=0.5u l={R3_SEGMENT_UM:g}u "
               "segments and is quoted as measured at tt, 27 C. The target is the 27 C Vref "
               "of the lowest-TC string at tt, rounded to 1 mV. Each corner is trimmed to that "
               "target at 27 C, either with a continuous string (c) or with the nearest whole "
               "unit (q). R2 units is the lowest-TC string at tt. TC figures are in ppm/C, the "
               "bow is the tt continuous TC over its value with R3 shorted.")
    lines = ["# generated by lunagap/r3_sizing.py; do not edit", ""]
    lines += textwrap.wrap(summary, width=80) + [""]

    header = (f"{'R3 seg':>6} {'R3 kohm':>8} {'R2 units':>8} {'target V':>9}"
              + "".join(f" {corner + ' c':>12} {corner + ' q':>12}" for corner in corners)
              + f" {'worst c':>8} {'worst q':>8} {'bow':>6}")
    lines += [header, "-" * len(header)]
    for row in rows:
        text = (f"{row['segments']:>6d} {row['r3_kohm']:>8.1f} {row['units_best']:>8.1f} "
                f"{row['target']:>9.3f}")
        for corner in corners:
            text += f" {row['continuous'][corner]:>12.2f} {row['quantised'][corner]:>12.2f}"
        text += (f" {row['worst_continuous']:>8.2f} {row['worst_quantised']:>8.2f}"
                 f" {row['bow']:>6.3f}")
        lines.append(text)

    largest_error = max(abs(error) for row in rows for error in row["error_mv"].values())
    lines += ["",
              f"The quantised trim leaves Vref(27 C) within {largest_error:.2f} mV of the target.",
              ""]

    minimax, typical = choices(rows)
    lines += ["Choices (quantised trim):",
              "(a) lowest worst-corner TC:",
              "    " + describe(minimax)]
    if typical is None:
        lines += [f"(b) no R3 in the list keeps every corner at or under "
                  f"{CORNER_LIMIT_PPM:g} ppm/C."]
    else:
        lines += [f"(b) lowest tt TC with every corner at or under {CORNER_LIMIT_PPM:g} ppm/C:",
                  "    " + describe(typical)]

    tt = runs["tt"]
    index = nominal_index(tt)
    current = tt["i_ptat"][index]
    unit = tt["r_unit"][index]
    lines += ["",
              f"PTAT current at tt, 27 C: {current * 1e6:.3f} uA, string unit {unit:.2f} ohm, "
              f"trim step {MIRROR_RATIO * current * unit * 1e3:.3f} mV."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunagap.r3_sizing",
                                     description="Predict the trimmed Vref TC against R3.")
    parser.add_argument("--out", default="tables", help="folder for r3_sizing.txt")
    parser.add_argument("--run", default="build/tables", help="ngspice run folder")
    arguments = parser.parse_args(argv)

    branches = [(branch_name(segments), segments, R3_SEGMENT_UM) for segments in R3_SEGMENT_COUNTS]
    try:
        run_dir = prepare_run(arguments.run)
        runs = {corner: run_core(run_dir, corner, branches, f"r3_{corner}") for corner in CORNERS}
        rows = size(runs)
        text = report(rows, runs)
    except (SimulationError, SizingError, SweepError) as error:
        print(f"r3_sizing: {error}", file=sys.stderr)
        return 1

    out_dir = Path(arguments.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    (out_dir / "r3_sizing.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
