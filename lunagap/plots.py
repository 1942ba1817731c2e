# ------------------------------------------------------------------------------
# plots.py   datasheet curves from the sign-off runs
# ------------------------------------------------------------------------------
"""Draw the datasheet plots from the bench outputs of a `signoff run`.

    python3 -m lunagap.plots [--build build/signoff/lunagap] [--out doc]
"""

import argparse
import pathlib
import sys

from lunagap.boxtc import SweepError, box_tc_ppm, read_sweep

CORNERS = ("tt", "slow_cold", "fast_hot")
SIZE_INCHES = (6.0, 3.6)
DPI = 100
BAND = 0.01

# files that the decks write into their run folders
TC_SWEEP = "tc_sweep.txt"
NOISE_SPECTRUM = "noise_spectrum.txt"
PSRR_CURVE = "psrr_curve.txt"
TRIM_CURVE = "trim_curve.txt"
STARTUP_VREF = "startup_vref.txt"
STARTUP_FINAL = "startup_final.txt"


# ------------------------------------------------------------------------------
# Curves of a run
# ------------------------------------------------------------------------------

def corner_curves(run, bench, name, suffix=""):
    spec = pathlib.Path(run) / "spec" / bench
    return {corner: read_sweep(spec / f"{corner}{suffix}" / name) for corner in CORNERS}


def startup_curve(run, case):
    folder = pathlib.Path(run) / "spec" / "startup" / case
    times, volts = read_sweep(folder / STARTUP_VREF)
    _, final = read_sweep(folder / STARTUP_FINAL)
    if final.size != 1:
        raise SweepError(f"{folder / STARTUP_FINAL}: expected one operating point, found {final.size}")
    return times, volts, float(final[0])


def load_curves(run, startup_case):
    """Read every curve first, so that a missing file stops before any plot is drawn."""
    return {
        "tc": corner_curves(run, "tc", TC_SWEEP),
        "noise": corner_curves(run, "noise", NOISE_SPECTRUM),
        "psrr": corner_curves(run, "psrr", PSRR_CURVE),
        "trim": corner_curves(run, "trim", TRIM_CURVE, suffix="_temp_27"),
        "startup": startup_curve(run, startup_case),
    }


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _save(figure, axes, out, name, title):
    axes.set_title(title, fontsize="medium")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    target = pathlib.Path(out) / name
    figure.savefig(target, dpi=DPI)
    pyplot().close(figure)
    return target


def vref_temperature(curves, source, out):
    figure, axes = pyplot().subplots(figsize=SIZE_INCHES, dpi=DPI)
    for corner, (temps, volts) in curves["tc"].items():
        tc = box_tc_ppm(temps, volts)
        axes.plot(temps, 1e3 * volts, marker=".", label=f"{corner}, {tc:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("vref (mV)")
    axes.legend()
    return _save(figure, axes, out, "vref_temperature.png", f"Vref after the 27 C trim ({source})")


def noise_spectrum(curves, source, out):
    figure, axes = pyplot().subplots(figsize=SIZE_INCHES, dpi=DPI)
    for corner, (frequency, density) in curves["noise"].items():
        axes.loglog(frequency, 1e9 * density, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.legend()
    return _save(figure, axes, out, "noise_spectrum.png", f"Output noise at the trimmed code ({source})")


def psrr(curves, source, out):
    figure, axes = pyplot().subplots(figsize=SIZE_INCHES, dpi=DPI)
    for corner, (frequency, rejection) in curves["psrr"].items():
        axes.semilogx(frequency, rejection, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.legend()
    return _save(figure, axes, out, "psrr.png", f"Supply rejection at the trimmed code ({source})")


def trim_codes(curves, source, out, target=None):
    figure, axes = pyplot().subplots(figsize=SIZE_INCHES, dpi=DPI)
    for corner, (codes, volts) in curves["trim"].items():
        axes.plot(codes, 1e3 * volts, marker=".", markersize=3, label=corner)
    if target is not None:
        axes.axhline(1e3 * target, color="black", linestyle="--", linewidth=0.8,
                     label="datasheet target")
    axes.set_xlabel("trim code")
    axes.set_ylabel("vref (mV)")
    axes.legend()
    return _save(figure, axes, out, "trim_codes.png", f"Vref against trim code at 27 C ({source})")


def startup(curves, source, out, case, ramp_s=None):
    times, volts, final = curves["startup"]
    figure, axes = pyplot().subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.plot(1e6 * times, volts, label="vref")
    axes.axhspan((1 - BAND) * final, (1 + BAND) * final, color="tab:green", alpha=0.2,
                 label="1 % of the regulated value")
    if ramp_s is not None:
        axes.axvline(1e6 * ramp_s, color="black", linestyle="--", linewidth=0.8,
                     label="end of the supply ramp")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("vref (V)")
    axes.legend(loc="lower right")
    return _save(figure, axes, out, "startup.png", f"Start-up at {case} ({source})")


def draw(curves, source, out, startup_case, target=None, ramp_s=None):
    return [
        vref_temperature(curves, source, out),
        noise_spectrum(curves, source, out),
        psrr(curves, source, out),
        trim_codes(curves, source, out, target),
        startup(curves, source, out, startup_case, ramp_s),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default="build/signoff/lunagap")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args(argv)

    # datasheet imports this module, so it is imported here. The run's own
    # figures pick the start-up case and name the netlists.
    from lunagap import datasheet
    try:
        run = datasheet.read_run(arguments.build)
        case = datasheet.worst_startup(run)
        curves = load_curves(arguments.build, case.folder)
        target = float(datasheet.read_target(datasheet.ROOT / datasheet.TRIM_SEARCH))
    except (datasheet.DatasheetError, SweepError) as error:
        print(f"plots: error: {error}", file=sys.stderr)
        return 1

    for path in draw(curves, f"signoff run, {run.kind}", arguments.out,
                     datasheet.case_text(case), target, case.ramp_s):
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
