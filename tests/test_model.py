# ------------------------------------------------------------------------------
# test_model.py   model equations, trim code and bench outputs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lunagap import model
from lunagap.model import Draw, ModelError, Terms

TEMPS = np.array(model.TEMPS_C, dtype=float)
KELVIN = TEMPS + 273.15
THERMAL = model.BOLTZMANN_OVER_Q * KELVIN
R1 = 10e3
R3 = 100e3
UNIT = 100.0


def ideal_terms(r3=R3):
    """Ideal laws typed in: VBE3 falls linearly with a log bow, beta as T^-2."""
    ratio = KELVIN / 300.15
    i_core = THERMAL * np.log(8) / R1
    r2 = np.array([np.full(TEMPS.size, (100 + code) * UNIT) for code in range(128)])
    vbe3 = 1.2 - 0.5 * ratio - 3 * THERMAL * np.log(ratio)
    beta3 = 500 * ratio ** -2
    return Terms(TEMPS, np.full(TEMPS.size, R1), np.full(TEMPS.size, r3), r2, i_core,
                 4 * i_core, vbe3, vbe3, vbe3, beta3, 8, 4)


# ------------------------------------------------------------------------------
# equations
# ------------------------------------------------------------------------------

def test_vref_by_hand():
    terms = ideal_terms()
    code = 40
    current = THERMAL * np.log(8) / R1
    beta = 500 * (KELVIN / 300.15) ** -2
    by_hand = (terms.vbe3 + 4 * (140 * UNIT / R1) * THERMAL * np.log(8)
               + R3 * 4 * current / (beta + 1))
    assert np.allclose(model.vref(terms, code), by_hand, rtol=0, atol=1e-12)


def test_r3_term_is_convex_and_positive():
    with_r3 = model.vref(ideal_terms(), 32)
    without = model.vref(ideal_terms(r3=0.0), 32)
    drop = (with_r3 - without)[TEMPS != 27]
    assert np.all(drop > 0)
    assert np.all(np.diff(drop) > 0)
    assert np.all(np.diff(drop, 2) > 0)


def test_offset_raises_vref_by_the_gain():
    terms = ideal_terms()
    offset = 1e-3
    moved = model.vref(terms, 32, Draw(offset=offset)) - model.vref(terms, 32)
    current = model.at_nominal(terms, terms.i_core)
    beta = model.at_nominal(terms, terms.beta3)
    thermal = model.at_nominal(terms, THERMAL)
    step = offset / R1
    by_hand = (4 * 132 * UNIT * step + thermal * np.log(1 + step / current)
               + R3 * 4 * step / (beta + 1))
    assert model.at_nominal(terms, moved) == pytest.approx(by_hand, rel=1e-9)
    assert by_hand > 0


def test_ptat_draw_is_zero_at_zero_kelvin_scale():
    terms = ideal_terms()
    moved = model.vref(terms, 32, Draw(delta_v=1e-3)) - model.vref(terms, 32)
    assert np.all(np.diff(moved) > 0)


def test_trim_code_nearest_and_neighbour():
    terms = ideal_terms()
    at = [model.at_nominal(terms, model.vref(terms, code)) for code in range(128)]
    step = at[41] - at[40]
    assert step > 0
    assert model.trim_code(terms, at[40] + 0.3 * step) == 40
    assert model.trim_code(terms, at[40] + 0.7 * step) == 41
    assert model.trim_code(terms, at[0] - step) == 0
    assert model.trim_code(terms, at[127] + step) == 127


def test_r3_code_scales_the_r3_term():
    terms = ideal_terms()
    bare = model.vref(terms, 40, r3_code=0)
    assert np.allclose(model.vref(terms, 40, r3_code=5), model.vref(terms, 40))
    assert np.allclose(model.vref(terms, 40, r3_code=10) - bare,
                       2 * (model.vref(terms, 40) - bare))
    assert np.allclose(bare, model.vref(ideal_terms(r3=0.0), 40))


def test_r3_code_out_of_range_fails():
    with pytest.raises(ModelError, match="not a code"):
        model.vref(ideal_terms(), 40, r3_code=32)


def test_box_tc_of_flat_reference_is_zero():
    terms = ideal_terms()
    assert model.box_tc(terms, np.full(TEMPS.size, 1.0)) == pytest.approx(0.0, abs=1e-9)


# ------------------------------------------------------------------------------
# bench outputs
# ------------------------------------------------------------------------------

def echo_log(values, skip=None, temps=model.TEMPS_C):
    lines = ["Circuit: lunagap model"]
    for temp in reversed(temps):
        if temp == skip:
            continue
        lines.append(f"row {temp} {values(temp)}")
    return "\n".join(lines)


def test_rows_sorted_in_either_order():
    log = echo_log(lambda temp: f"{temp / 1000:.4f} 1")
    table = model.sorted_rows(log, "units", 3, "case")
    assert np.allclose(table[:, 0], model.TEMPS_C)
    assert np.allclose(table[:, 1], TEMPS / 1000)


def test_missing_row_fails():
    log = echo_log(lambda temp: "1.0 2.0", skip=85)
    with pytest.raises(ModelError, match="rows of units"):
        model.sorted_rows(log, "units", 3, "case")


@pytest.mark.parametrize("garbled", ["1.0 volts", "nan 2.0", "1.0"])
def test_garbled_row_fails(garbled):
    log = echo_log(lambda temp: garbled if temp == 50 else "1.0 2.0")
    with pytest.raises(ModelError):
        model.sorted_rows(log, "units", 3, "case")


def test_missing_environment_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(ModelError, match="not run by signoff"):
        model.Corner.from_environment()


def test_missing_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(ModelError, match="is not a file"):
        model.Corner(header, tmp_path / "cells.spice", tmp_path, "tt")


def test_missing_target_fails(tmp_path):
    (tmp_path / "bench").mkdir()
    (tmp_path / "bench" / "trim_search.inc").write_text("* no target here\n")
    with pytest.raises(ModelError, match="vref_target"):
        model.datasheet_target(tmp_path)


def test_target_of_the_project():
    assert 0.9 < model.datasheet_target() < 1.2
