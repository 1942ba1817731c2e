# ------------------------------------------------------------------------------
# corners.py   trim code and TC over corners and mismatch samples
# ------------------------------------------------------------------------------
"""Trim every corner and mismatch sample at 27 C, sweep temperature, tabulate.

    python3 -m lunagap.corners [--trim auto|0..127] [--corners tt,slow_cold,fast_hot]
                               [--samples 30] [--quiet BLOCK] [--record FILE]

Each corner runs the tc and trim benches through `signoff sim` with the kit's
fixed-seed mismatch samples. --quiet BLOCK switches the mismatch of one block
off (mm_ok=0 on its kit devices) in a copy of the project under build/, so
that the spread with and without it can be compared.
"""

import argparse
import datetime
import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "bench/corners.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
LAST_CODE = 127
TC_LIMIT = 40.0
ERROR_LIMIT = 1.5
STEP_LIMIT = 2.0

BLOCKS = {
    "startup": "ip/lunagap_startup.spice",
    "ptat": "ip/lunagap_ptat.spice",
    "amp": "ip/lunagap_amp.spice",
    "output": "ip/lunagap_output.spice",
    "trim": "ip/lunagap_trim.spice",
    "filter": "ip/lunagap_filter.spice",
}
KIT_DEVICES = ("npn13G2", "sg13_hv_pmos", "sg13_hv_nmos", "rppd", "rhigh", "cap_cmim")
COPIED = ("ip", "bench", "signoff", "lunagap")

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SAMPLE = re.compile(r"_sample_(\d+)$")


class CornersError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------------------

def trim_setting(text):
    if text == "auto":
        return None
    if not re.fullmatch(r"\d+", text or ""):
        raise argparse.ArgumentTypeError(f"TRIM must be auto or a code from 0 to {LAST_CODE}, got {text!r}")
    code = int(text)
    if code > LAST_CODE:
        raise argparse.ArgumentTypeError(f"TRIM must be auto or a code from 0 to {LAST_CODE}, got {code}")
    return code


def corner_list(text):
    names = [name for name in text.split(",") if name]
    if not names:
        raise argparse.ArgumentTypeError("no corner given")
    return names


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def quiet_copy(block, out):
    """Copy of the project with the mismatch of one block switched off."""
    if block not in BLOCKS:
        raise CornersError(f"unknown block {block!r}; blocks are {', '.join(BLOCKS)}")
    copy = out / f"project_{block}_quiet"
    if copy.exists():
        shutil.rmtree(copy)
    for name in COPIED:
        shutil.copytree(ROOT / name, copy / name, ignore=shutil.ignore_patterns("__pycache__"))
    path = copy / BLOCKS[block]
    lines, changed = [], 0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and any(w in KIT_DEVICES for w in words):
            line += " mm_ok=0"
            changed += 1
        lines.append(line)
    if not changed:
        raise CornersError(f"{path}: no kit device found to quiet")
    path.write_text("\n".join(lines) + "\n")
    return copy


def simulate(project, bench, corner, samples, jobs, out, at):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--schematic",
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    for setting in at:
        command += ["--at", setting]
    with open(out.parent / f"{out.name}.log", "w") as log:
        result = subprocess.run(command, cwd=project, stdout=log, stderr=subprocess.STDOUT)
    runs = out / "spec" / bench
    if not runs.is_dir():
        raise CornersError(f"{' '.join(command)} left no runs (exit {result.returncode}, "
                           f"see {out.parent / (out.name + '.log')})")
    return runs


def figures(folder):
    """Figures that the deck and its post script printed, by name."""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


def runs_of(folder, corner):
    """Nominal run and samples of one corner, as {index or None: folder}."""
    found = {}
    for path in folder.iterdir():
        if not path.is_dir() or not (path.name == corner or path.name.startswith(corner + "_")):
            continue
        match = SAMPLE.search(path.name)
        found[int(match.group(1)) if match else None] = path
    return found


def failure(folder):
    for name in ("run.log", "post.log"):
        path = folder / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if "error" in line.lower() and "OSDI" not in line:
                    return line.strip()[:60]
    return "no figures"


def corner_rows(project, corner, trim, samples, jobs, out, steps):
    at = [] if trim is None else [f"trim_code={trim}"]
    tc_runs = simulate(project, "tc_schematic", corner, samples, jobs, out / f"{corner}_tc", at)
    tc_by_index = runs_of(tc_runs, corner)
    trim_by_index = {}
    if steps:
        trim_runs = simulate(project, "trim", corner, samples, jobs, out / f"{corner}_trim",
                             ["temp=27"])
        trim_by_index = runs_of(trim_runs, corner)
    rows = []
    for index in [None] + list(range(1, samples + 1)):
        row = {"corner": corner, "sample": "nominal" if index is None else str(index)}
        tc_folder, trim_folder = tc_by_index.get(index), trim_by_index.get(index)
        found = figures(tc_folder) if tc_folder else {}
        step = figures(trim_folder) if trim_folder else {}
        needed = ("code", "vref_code64_v", "vref_27c_v", "vref_error_mv", "tc_ppm")
        if tc_folder is None:
            row["status"] = "tc run missing"
        elif any(name not in found for name in needed):
            row["status"] = "tc failed: " + failure(tc_folder)
        elif steps and (trim_folder is None or "step_max_mv" not in step):
            row["status"] = "trim failed" if trim_folder else "trim run missing"
        else:
            row["status"] = "ok"
        for name in needed:
            row[name] = found.get(name)
        row["step_max_mv"] = step.get("step_max_mv")
        rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Table and summary
# ------------------------------------------------------------------------------

def cell(value, digits):
    return "-" if value is None else f"{value:.{digits}f}"


def table(rows):
    lines = [f"{'corner':<10} {'sample':<8} {'code':>4} {'vref_c32_v':>10} {'vref_27c_v':>10} "
             f"{'error_mv':>8} {'tc_ppm':>7} {'step_mv':>7}  status"]
    for row in rows:
        code = "-" if row["code"] is None else str(int(round(row["code"])))
        lines.append(f"{row['corner']:<10} {row['sample']:<8} {code:>4} "
                     f"{cell(row['vref_code64_v'], 5):>10} {cell(row['vref_27c_v'], 5):>10} "
                     f"{cell(row['vref_error_mv'], 3):>8} {cell(row['tc_ppm'], 2):>7} "
                     f"{cell(row['step_max_mv'], 3):>7}  {row['status']}")
    return lines


def mean_sigma(values):
    mean = sum(values) / len(values)
    if len(values) < 2:
        return mean, float("nan")
    return mean, math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def summary(corner, rows):
    samples = [r for r in rows if r["sample"] != "nominal"]
    good = [r for r in samples if r["status"] == "ok"]
    failed = len(samples) - len(good)
    nominal = next((r for r in rows if r["sample"] == "nominal"), None)
    lines = [f"{corner}: {len(good)} of {len(samples)} samples ran ({failed} failed)"]
    if nominal and nominal["status"] == "ok":
        lines.append(f"  nominal      code {int(round(nominal['code']))}, tc {nominal['tc_ppm']:.2f} ppm/C, "
                     f"error {nominal['vref_error_mv']:.3f} mV, step {cell(nominal['step_max_mv'], 3)} mV, "
                     f"code 64 gives {nominal['vref_code64_v']:.5f} V")
    else:
        lines.append(f"  nominal      {nominal['status'] if nominal else 'missing'}")
    if len(good) < 2:
        lines.append("  too few samples for a spread")
        return lines
    codes = [r["code"] for r in good]
    tcs = [r["tc_ppm"] for r in good]
    code_mean, code_sigma = mean_sigma(codes)
    tc_mean, tc_sigma = mean_sigma(tcs)
    untrimmed_mean, untrimmed_sigma = mean_sigma([1000 * r["vref_code64_v"] for r in good])
    ends = sum(1 for c in codes if round(c) in (0, LAST_CODE))
    steps = [r["step_max_mv"] for r in good if r["step_max_mv"] is not None]
    lines += [
        f"  tc           worst {max(tcs):.2f}, mean {tc_mean:.2f}, sigma {tc_sigma:.2f} ppm/C, "
        f"{sum(1 for t in tcs if t > TC_LIMIT)} over {TC_LIMIT:g}",
        f"  code         {int(min(codes))} to {int(max(codes))}, mean {code_mean:.1f}, sigma {code_sigma:.2f}, "
        f"{ends} at code 0 or {LAST_CODE}",
        f"  headroom     {code_mean / code_sigma:.2f} sigma to code 0, "
        f"{(LAST_CODE - code_mean) / code_sigma:.2f} sigma to code {LAST_CODE}",
        f"  untrimmed    code 64 mean {untrimmed_mean:.2f} mV, sigma {untrimmed_sigma:.2f} mV",
        f"  trimmed      worst error {max(r['vref_error_mv'] for r in good):.3f} mV, "
        f"{sum(1 for r in good if r['vref_error_mv'] > ERROR_LIMIT)} over {ERROR_LIMIT:g}",
    ]
    if steps:
        lines.append(f"  step         worst {max(steps):.3f} mV, "
                     f"{sum(1 for s in steps if s > STEP_LIMIT)} over {STEP_LIMIT:g}")
    else:
        lines.append("  step         not run (--no-steps)")
    return lines


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lunagap.corners",
                                     description=__doc__.splitlines()[0])
    parser.add_argument("--trim", type=trim_setting, default=None, metavar="auto|0..127")
    parser.add_argument("--corners", type=corner_list, default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--quiet", metavar="BLOCK", help="block whose mismatch is switched off")
    parser.add_argument("--no-steps", dest="steps", action="store_false",
                        help="leave out the trim deck and its largest step")
    parser.add_argument("--out", default="build/corners")
    parser.add_argument("--record", help="file for the table and summary")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples must be 2 or more")

    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    try:
        project = quiet_copy(args.quiet, out) if args.quiet else ROOT
        rows = []
        for corner in args.corners:
            rows += corner_rows(project, corner, args.trim, args.samples, args.jobs, out, args.steps)
    except CornersError as error:
        print(f"corners: error: {error}", file=sys.stderr)
        return 2

    if args.quiet:
        words = ["make contributors"]
    else:
        words = ["make corners", "TRIM=" + ("auto" if args.trim is None else str(args.trim))]
    command = " ".join(words) + f" (python3 -m lunagap.corners {' '.join(argv or sys.argv[1:])})"
    lines = [f"# written by {command}, {datetime.date.today()}, schematic, signoff sim with "
             f"{args.samples} fixed-seed samples a corner"]
    if args.quiet:
        lines.append(f"# mismatch of lunagap_{args.quiet} switched off (mm_ok=0 on its kit devices)")
    lines += [""] + table(rows) + [""]
    for corner in args.corners:
        lines += summary(corner, [r for r in rows if r["corner"] == corner])
    text = "\n".join(lines) + "\n"
    print(text, end="")
    if args.record:
        pathlib.Path(args.record).write_text(text)
    failed = sum(1 for r in rows if r["status"] != "ok")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
