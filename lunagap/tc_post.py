# ------------------------------------------------------------------------------
# tc_post.py   box-method figure from the tc testbench sweep
# ------------------------------------------------------------------------------

import argparse
import os
import sys

from lunagap.bow import bow_ratio
from lunagap.boxtc import SweepError, box_tc_ppm, read_sweep

SWEEP_NAME = "tc_sweep.txt"
BOW_NAME = "bow_sweep.txt"


def sweep_path(argument):
    if argument is not None:
        return argument
    signoff_dir = os.environ.get("SIGNOFF_DIR", "")
    if not signoff_dir:
        raise SweepError("SIGNOFF_DIR is not set and no sweep file was given")
    return os.path.join(signoff_dir, SWEEP_NAME)


def bow_path(argument, bow_argument):
    if bow_argument is not None:
        return bow_argument
    if argument is not None:
        return None
    return os.path.join(os.environ["SIGNOFF_DIR"], BOW_NAME)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lunagap.tc_post",
        description=f"Print the box-method TC of a tc sweep (default $SIGNOFF_DIR/{SWEEP_NAME}).")
    parser.add_argument("sweep", nargs="?", help="wrdata sweep file to read instead")
    parser.add_argument("--bow", help="R3 drop sweep; read from $SIGNOFF_DIR unless a sweep is given")
    arguments = parser.parse_args(argv)

    try:
        path = sweep_path(arguments.sweep)
        temps, volts = read_sweep(path)
        try:
            tc_ppm = box_tc_ppm(temps, volts)
        except SweepError as error:
            raise SweepError(f"{path}: {error}") from None
        ratio = None
        drop_path = bow_path(arguments.sweep, arguments.bow)
        if drop_path is not None:
            drop_temps, drop = read_sweep(drop_path)
            try:
                ratio = bow_ratio(temps, volts, drop_temps, drop)
            except SweepError as error:
                raise SweepError(f"{drop_path}: {error}") from None
    except SweepError as error:
        print(f"tc_post: error: {error}", file=sys.stderr)
        return 1

    print(f"tc_ppm = {tc_ppm:.4f}")
    if ratio is not None:
        print(f"bow_ratio = {ratio:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
