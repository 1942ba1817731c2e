# ------------------------------------------------------------------------------
# plots.py   datasheet curves from the sign-off runs
# ------------------------------------------------------------------------------
"""Draw doc/vref_temperature.png from the tc sweeps of `signoff run`.

    python3 -m lunagap.plots [--build build/signoff/lunagap] [--out doc]
"""

import argparse
import pathlib
import sys

from lunagap.boxtc import box_tc_ppm, read_sweep

CORNERS = ("tt", "slow_cold", "fast_hot")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build/signoff/lunagap")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.0, 3.6), dpi=100)
    for corner in CORNERS:
        sweep = pathlib.Path(arguments.build) / "spec" / "tc" / corner / "tc_sweep.txt"
        temps, volts = read_sweep(sweep)
        tc = box_tc_ppm(temps, volts)
        axes.plot(temps, 1e3 * volts, marker=".", label=f"{corner}, {tc:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.set_title("Vref after the 27 C trim, extracted core, signoff run")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    target = pathlib.Path(arguments.out) / "vref_temperature.png"
    figure.savefig(target)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
