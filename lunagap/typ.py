# ------------------------------------------------------------------------------
# typ.py   table of the typical-corner runs
# ------------------------------------------------------------------------------
"""Print the figures that `signoff sim` left for the typical corner.

    python3 -m lunagap.typ [--build build/signoff]
"""

import argparse
import csv
import pathlib
import sys

from lunagap.boxtc import SweepError, read_sweep

BENCHES = ("tc", "trim", "noise", "psrr", "supply", "startup", "loop")


def rows(build):
    for bench in BENCHES:
        path = build / f"lunagap.sim.{bench}" / "spec" / "values.csv"
        if not path.is_file():
            raise SystemExit(f"typ: error: no results for the {bench} bench ({path})")
        with path.open(newline="") as handle:
            for row in csv.DictReader(handle):
                yield bench, row


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build/signoff")
    build = pathlib.Path(parser.parse_args(argv).build)

    print(f"{'row':<26}{'where':<34}{'value':>14}  unit")
    for bench, row in rows(build):
        print(f"{row['row']:<26}{row['where']:<34}{float(row['value']):>14.4f}  {row['unit']}")

    sweep = build / "lunagap.sim.tc" / "spec" / "tc" / "tt" / "tc_sweep.txt"
    try:
        temps, volts = read_sweep(sweep)
    except SweepError as error:
        raise SystemExit(f"typ: error: {error}")
    print("\nVref over temperature at the trimmed code, tt (extracted core, other blocks schematic)")
    for temp, volt in zip(temps, volts):
        if temp % 15 == 5 or temp in (27.0, 125.0, -40.0):
            print(f"{temp:>8.1f} C  {volt:.6f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
