# ------------------------------------------------------------------------------
# block_bench.py   runs the block benches at the three corners
# ------------------------------------------------------------------------------
"""Write corner.spice for each corner and run a block bench in its folder.

    python3 -m lunagap.block_bench [BLOCK ...] [--corners tt,slow_cold,fast_hot]
                                   [--jobs 2] [--out build/blocks]

Each run is build/blocks/BLOCK/CORNER/, holding corner.spice, the kit's
.spiceinit and ngspice.log. A run passes only when ngspice exits with 0 and
the deck prints bench_status = pass.
"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
RUN_TIMEOUT_S = 1800

BENCHES = {
    "r3sel": "bench/blocks/r3sel_block.sp",
    "trim": "bench/blocks/trim_block.sp",
    "filter": "bench/blocks/filter_block.sp",
}

# The kit sections of the sign-off corners (signoff/lunagap.limits.toml)
CORNERS = {
    "tt":        {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ",
                  "hbt": "hbt_typ", "temp": 27, "vdd": 3.3},
    "slow_cold": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs",
                  "hbt": "hbt_wcs", "temp": -40, "vdd": 3.0},
    "fast_hot":  {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs",
                  "hbt": "hbt_bcs", "temp": 125, "vdd": 3.6},
}

FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|pass|fail)\s*$")
PER_CODE = re.compile(r"^code_\d+_")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner file and run folder
# ------------------------------------------------------------------------------

def corner_text(name):
    corner = CORNERS[name]
    return "\n".join([
        f"* corner.spice   {name}, written by lunagap/block_bench.py",
        f".lib cornerMOShv.lib {corner['mos']}",
        f".lib cornerRES.lib {corner['res']}",
        f".lib cornerCAP.lib {corner['cap']}",
        f".lib cornerHBT.lib {corner['hbt']}",
        f".temp {corner['temp']}",
        f".param vdd = {corner['vdd']}",
        ".control",
        f"let corner_temp = {corner['temp']}",
        ".endc",
        "",
    ])


def spiceinit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BenchError(f"no {path}")
    return path


def prepare(out, block, corner):
    folder = out / block / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "corner.spice").write_text(corner_text(corner))
    shutil.copy(spiceinit(), folder / ".spiceinit")
    return folder


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def figures(log_text):
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def run(out, block, corner):
    folder = prepare(out, block, corner)
    deck = ROOT / BENCHES[block]
    environment = dict(os.environ, PDK=KIT)
    log_path = folder / "ngspice.log"
    try:
        with log_path.open("w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                                    env=environment, stdout=log,
                                    stderr=subprocess.STDOUT,
                                    timeout=RUN_TIMEOUT_S)
        code = result.returncode
    except subprocess.TimeoutExpired:
        code = None
    found = figures(log_path.read_text(errors="replace"))
    if code is None:
        problem = f"timed out after {RUN_TIMEOUT_S} s"
    elif found.get("bench_status") != "pass":
        problem = f"bench_status {found.get('bench_status', 'not printed')}, exit {code}"
    elif code != 0:
        problem = f"exit {code}"
    else:
        problem = ""
    return block, corner, folder, found, problem


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def summary(block, corners, results):
    names = []
    for corner in corners:
        for name in results[corner][1]:
            if not PER_CODE.match(name) and name not in names:
                names.append(name)
    width = max([len(name) for name in names] + [6])
    lines = [f"{block}: bench {BENCHES[block]}",
             f"{'figure':<{width}s} " + " ".join(f"{corner:>14s}" for corner in corners)]
    for name in names:
        values = [results[corner][1].get(name, "-") for corner in corners]
        lines.append(f"{name:<{width}s} " + " ".join(f"{value:>14s}" for value in values))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run block benches at the corners.")
    parser.add_argument("blocks", nargs="*", default=["r3sel"],
                        help=f"blocks to run ({', '.join(BENCHES)}; default r3sel)")
    parser.add_argument("--corners", default=",".join(CORNERS),
                        help="comma-separated corners (default: all three)")
    parser.add_argument("--jobs", type=int, default=2, help="parallel runs (default 2)")
    parser.add_argument("--out", default=str(ROOT / "build" / "blocks"),
                        help="folder of the runs (default build/blocks)")
    args = parser.parse_args(argv)

    corners = [name for name in args.corners.split(",") if name]
    unknown = [name for name in corners if name not in CORNERS]
    unknown += [name for name in args.blocks if name not in BENCHES]
    if unknown or not corners:
        print(f"block_bench: error: unknown or no corner or block: {', '.join(unknown)}",
              file=sys.stderr)
        return 2
    if args.jobs < 1:
        print("block_bench: error: --jobs must be 1 or more", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("block_bench: error: ngspice is not on the path", file=sys.stderr)
        return 2

    out = pathlib.Path(args.out)
    try:
        spiceinit()
    except BenchError as error:
        print(f"block_bench: error: {error}", file=sys.stderr)
        return 2

    tasks = [(block, corner) for block in args.blocks for corner in corners]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(run, out, block, corner) for block, corner in tasks]
        for future in concurrent.futures.as_completed(futures):
            block, corner, folder, found, problem = future.result()
            results[(block, corner)] = (folder, found, problem)
            status = f"FAILED, {problem}" if problem else "pass"
            print(f"{block} {corner}: {status} ({folder / 'ngspice.log'})", flush=True)

    failed = 0
    for block in args.blocks:
        by_corner = {corner: results[(block, corner)] for corner in corners}
        print()
        print("\n".join(summary(block, corners, by_corner)))
        failed += sum(1 for corner in corners if by_corner[corner][2])
    print()
    if failed:
        print(f"block_bench: {failed} of {len(tasks)} runs failed")
        return 1
    print(f"block_bench: all {len(tasks)} runs passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
