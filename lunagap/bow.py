# ------------------------------------------------------------------------------
# bow.py   curvature left with R3 against R3 shorted
# ------------------------------------------------------------------------------
"""Bow ratio of the curvature compensation.

The tc testbench writes Vref(T) and the drop across R3 (X minus the base of
Q3) at the trimmed code. Vref less that drop is Vref with R3 shorted. The trim
adds or removes a PTAT term, so the bow of a curve is taken as its box-method
TC after the best PTAT correction, which makes the figure independent of the
trim target. The ratio of the two bows tells how much of the VBE bow the R3
term removes.
"""

import numpy as np

from lunagap.boxtc import SweepError, box_tc_ppm

KELVIN = 273.15

# bracket of the PTAT correction at the trim temperature, in V
CORRECTION_LIMIT_V = 0.5
SEARCH_STEPS = 200


def _sorted(temps_c, values, name):
    temps = np.asarray(temps_c, dtype=float)
    values = np.asarray(values, dtype=float)
    if temps.ndim != 1 or temps.shape != values.shape:
        raise SweepError(f"{name}: temperatures and values differ in shape")
    if temps.size < 3:
        raise SweepError(f"{name}: {temps.size} point(s), at least 3 are needed")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(values))):
        raise SweepError(f"{name}: a value is not a finite number")
    order = np.argsort(temps)
    return temps[order], values[order]


def best_trim_tc(temps_c, vref, t_nom=27.0):
    """Box TC after the PTAT correction that makes it smallest."""
    temps, vref = _sorted(temps_c, vref, "vref sweep")
    ptat = (temps + KELVIN) / (t_nom + KELVIN)

    def figure(correction):
        return box_tc_ppm(temps, vref + correction * ptat, t_nom=t_nom)

    # the range is convex in the correction, so a ternary search converges
    low, high = -CORRECTION_LIMIT_V, CORRECTION_LIMIT_V
    for _ in range(SEARCH_STEPS):
        left = low + (high - low) / 3
        right = high - (high - low) / 3
        if figure(left) <= figure(right):
            high = right
        else:
            low = left
    best = (low + high) / 2
    if abs(best) > 0.99 * CORRECTION_LIMIT_V:
        raise SweepError(f"the best PTAT correction lies beyond {CORRECTION_LIMIT_V} V")
    return figure(best)


def shorted_vref(temps_c, vref, drop_temps_c, r3_drop):
    """Vref with R3 shorted, on the sorted temperatures."""
    temps, vref = _sorted(temps_c, vref, "vref sweep")
    drop_temps, drop = _sorted(drop_temps_c, r3_drop, "R3 drop sweep")
    if temps.shape != drop_temps.shape or np.max(np.abs(temps - drop_temps)) > 1e-6:
        raise SweepError("the vref and R3 drop sweeps are on different temperatures")
    return temps, vref - drop


def bow_ratio(temps_c, vref, drop_temps_c, r3_drop, t_nom=27.0):
    """Bow with R3 over bow with R3 shorted."""
    temps, shorted = shorted_vref(temps_c, vref, drop_temps_c, r3_drop)
    bow = best_trim_tc(temps_c, vref, t_nom)
    bow_shorted = best_trim_tc(temps, shorted, t_nom)
    if bow_shorted <= 1e-9:
        raise SweepError("no bow is left with R3 shorted, so the ratio is undefined")
    return bow / bow_shorted
