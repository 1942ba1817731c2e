# ------------------------------------------------------------------------------
# test_bow.py   bow ratio against R3 shorted
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lunagap.bow import KELVIN, best_trim_tc, bow_ratio
from lunagap.boxtc import SweepError, box_tc_ppm

# 5 C steps, the trim point and the centre of the range, where the parabolas peak
GRID = np.sort(np.append(np.arange(-40.0, 126.0, 5.0), [27.0, 42.5]))
PTAT = (GRID + KELVIN) / (27.0 + KELVIN)
V0 = 1.034
CURVE = -2e-6


def bow(scale):
    """Parabola centred in the range, so no PTAT term can reduce it."""
    return scale * CURVE * (GRID - 42.5) ** 2


def parabola_tc(scale):
    # span of a centred parabola over the nominal value at 27 C
    v_nom = V0 + scale * CURVE * 15.5 ** 2
    return abs(scale * CURVE) * 82.5 ** 2 / (v_nom * 165.0) * 1e6


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

def test_best_trim_of_a_centred_parabola():
    assert best_trim_tc(GRID, V0 + bow(1.0)) == pytest.approx(parabola_tc(1.0), rel=1e-9)


def test_best_trim_removes_a_ptat_slope():
    sloped = V0 + bow(1.0) + 40e-3 * PTAT
    assert box_tc_ppm(GRID, sloped) > 1.5 * parabola_tc(1.0)
    assert best_trim_tc(GRID, sloped) == pytest.approx(parabola_tc(1.0), rel=1e-9)


def test_half_of_the_bow_removed():
    vref = V0 + bow(0.5) + 2e-3 * PTAT
    drop = -bow(0.5) + 3e-3 * PTAT
    expected = parabola_tc(0.5) / parabola_tc(1.0)
    assert bow_ratio(GRID, vref, GRID, drop) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.5, rel=1e-3)


def test_flipped_drop_adds_bow():
    vref = V0 + bow(1.5)
    drop = bow(0.5)
    expected = parabola_tc(1.5) / parabola_tc(1.0)
    assert bow_ratio(GRID, vref, GRID, drop) == pytest.approx(expected, rel=1e-9)


def test_ptat_drop_leaves_the_bow():
    drop = 3e-3 * PTAT
    assert bow_ratio(GRID, V0 + bow(1.0) + drop, GRID, drop) == pytest.approx(1.0, rel=1e-9)


def test_either_order():
    vref = V0 + bow(0.5)
    drop = -bow(0.5)
    forward = bow_ratio(GRID, vref, GRID, drop)
    backward = bow_ratio(GRID[::-1], vref[::-1], GRID[::-1], drop[::-1])
    mixed = bow_ratio(GRID, vref, GRID[::-1], drop[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(mixed, rel=1e-12)


# ------------------------------------------------------------------------------
# bad input
# ------------------------------------------------------------------------------

def test_different_grids():
    with pytest.raises(SweepError, match="different temperatures"):
        bow_ratio(GRID, V0 + bow(1.0), GRID + 1.0, bow(0.5))


def test_no_bow_left():
    with pytest.raises(SweepError, match="no bow"):
        bow_ratio(GRID, V0 + bow(1.0), GRID, bow(1.0))


def test_correction_out_of_bracket():
    with pytest.raises(SweepError, match="beyond"):
        best_trim_tc(GRID, V0 + bow(1.0) + 0.8 * PTAT)


@pytest.mark.parametrize("bad", ["nan", "short", "two"])
def test_garbled_drop(bad):
    drop = -bow(0.5)
    temps = GRID
    if bad == "nan":
        drop = drop.copy()
        drop[3] = np.nan
    elif bad == "short":
        drop = drop[:-1]
    else:
        temps, drop = GRID[:2], drop[:2]
    with pytest.raises(SweepError):
        bow_ratio(GRID, V0 + bow(1.0), temps, drop)
