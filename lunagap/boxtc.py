# ------------------------------------------------------------------------------
# boxtc.py   box-method temperature coefficient of a Vref sweep
# ------------------------------------------------------------------------------

import math
import numbers
import re

import numpy as np

REACH_TOLERANCE_C = 0.01

# Python's float() also takes underscores and padded words, so tokens are matched strictly.
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class SweepError(ValueError):
    pass


# ------------------------------------------------------------------------------
# box method
# ------------------------------------------------------------------------------

def _as_vector(values, name):
    try:
        vector = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise SweepError(f"{name}: not a list of numbers ({error})") from None
    if vector.ndim != 1:
        raise SweepError(f"{name}: expected a flat list of numbers, got shape {vector.shape}")
    if vector.size and vector.dtype.kind not in "iuf":
        raise SweepError(f"{name}: expected numbers, got {vector.dtype} values")
    return vector.astype(float)


def _check_limit(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise SweepError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise SweepError(f"{name} must be finite, got {value}")
    return value


def box_tc_ppm(temps_c, volts, t_min=-40.0, t_max=125.0, t_nom=27.0):
    t_min = _check_limit(t_min, "t_min")
    t_max = _check_limit(t_max, "t_max")
    t_nom = _check_limit(t_nom, "t_nom")
    if not t_min < t_max:
        raise SweepError(f"t_min ({t_min} C) must be below t_max ({t_max} C)")
    if not t_min <= t_nom <= t_max:
        raise SweepError(f"t_nom ({t_nom} C) lies outside {t_min} to {t_max} C")

    temps = _as_vector(temps_c, "temperatures")
    vref = _as_vector(volts, "voltages")
    if temps.size != vref.size:
        raise SweepError(f"{temps.size} temperatures but {vref.size} voltages")
    if temps.size < 3:
        raise SweepError(f"{temps.size} point(s) in the sweep, at least 3 are needed")
    for name, vector in (("temperature", temps), ("voltage", vref)):
        bad = np.flatnonzero(~np.isfinite(vector))
        if bad.size:
            raise SweepError(f"{name} at point {bad[0] + 1} is not a finite number "
                             f"({vector[bad[0]]})")

    order = np.argsort(temps, kind="stable")
    temps = temps[order]
    vref = vref[order]

    repeated = np.flatnonzero(np.diff(temps) == 0.0)
    if repeated.size:
        raise SweepError(f"temperature {temps[repeated[0]]} C appears more than once")
    if temps[0] > t_min + REACH_TOLERANCE_C or temps[-1] < t_max - REACH_TOLERANCE_C:
        raise SweepError(f"sweep covers {temps[0]} to {temps[-1]} C, "
                         f"it must reach {t_min} to {t_max} C")

    v_nom = float(np.interp(t_nom, temps, vref))
    if not v_nom > 0.0:
        raise SweepError(f"Vref at {t_nom} C is {v_nom} V, it must be positive")

    span = float(vref.max() - vref.min())
    return span / (v_nom * (t_max - t_min)) * 1e6


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

def _is_number(token):
    return NUMBER.fullmatch(token) is not None


def read_sweep(path):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise SweepError(f"{path}: sweep file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise SweepError(f"{path}: cannot read sweep file ({error})") from None

    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise SweepError(f"{path}: sweep file is empty")

    header_number, header = numbered[0]
    if len(header) != 2 or any(_is_number(token) for token in header):
        raise SweepError(f"{path}:{header_number}: missing header, expected two vector names "
                         f"but found {' '.join(header)!r}")

    temps = []
    volts = []
    for number, tokens in numbered[1:]:
        if len(tokens) != 2:
            raise SweepError(f"{path}:{number}: expected 2 columns, found {len(tokens)}")
        for token in tokens:
            if not _is_number(token):
                raise SweepError(f"{path}:{number}: {token!r} is not a number")
            if not math.isfinite(float(token)):
                raise SweepError(f"{path}:{number}: {token!r} overflows a float")
        temps.append(float(tokens[0]))
        volts.append(float(tokens[1]))

    if not temps:
        raise SweepError(f"{path}: no data lines after the header")
    return np.array(temps), np.array(volts)
