# ------------------------------------------------------------------------------
# test_model.py   model equations, trim code and bench outputs
# ------------------------------------------------------------------------------

from pathlib import Path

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

CASES = Path(__file__).parent / "cases"
UNIT_COLUMNS = ["ohm0", "ohm1"]


def test_sweep_parts_cover_the_temperatures_once():
    temps = model.sweep_temperatures()
    assert sorted(temps) == list(model.TEMPS_C)
    assert len(set(temps)) == len(temps)
    assert temps[0] == model.NOMINAL_C


def test_sweep_part_off_its_stop_fails():
    with pytest.raises(ModelError, match="does not end"):
        model.sweep_temperatures(((30, 124, 5),))


def test_sweep_lines_write_every_part():
    lines = model.temperature_sweep({"ve2": "v(e2)", "gm": "@n.m1[gm]"}, "core.txt",
                                    ["v(e2)", "@n.m1[gm]"])
    assert lines[0] == "save v(e2) @n.m1[gm]"
    sweeps = [line for line in lines if line.startswith("dc temp")]
    assert sweeps == [f"dc temp {start} {stop} {step}" for start, stop, step in model.SWEEP_PARTS]
    assert lines.count("wrdata core.txt ve2 gm") == len(model.SWEEP_PARTS)


def test_sweep_rows_sorted_from_the_parts():
    table = model.sweep_rows(CASES / "model_sweep_units.txt", UNIT_COLUMNS)
    assert table.shape == (len(model.TEMPS_C), 3)
    assert np.allclose(table[:, 0], model.TEMPS_C)
    assert np.all(np.diff(table[:, 1]) > 0)
    nominal = table[np.isclose(table[:, 0], 27.0)][0]
    assert nominal[1] == pytest.approx(1.9995470285e4, rel=1e-12)


@pytest.mark.parametrize("case, message", [
    ("model_sweep_missing_row.txt", "34 rows"),
    ("model_sweep_repeated_part.txt", "36 rows"),
    ("model_sweep_nan.txt", "non-number"),
    ("model_sweep_no_header.txt", "header"),
    ("model_sweep_short_row.txt", "2 fields"),
])
def test_bad_sweep_fails(case, message):
    with pytest.raises(ModelError, match=message):
        model.sweep_rows(CASES / case, UNIT_COLUMNS)


def test_sweep_of_other_columns_fails():
    with pytest.raises(ModelError, match="header"):
        model.sweep_rows(CASES / "model_sweep_units.txt", ["ohm0", "ohm2"])


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.sweep_rows(tmp_path / "units.txt", UNIT_COLUMNS)


def test_current_follows_temperature():
    currents = 4e-6 + 1e-8 * TEMPS
    expression = model.follow_temperature(model.TEMPS_C, currents)
    assert expression.startswith("pwl(temper,")
    assert expression.endswith(")")
    numbers = [float(field) for field in
               expression.removeprefix("pwl(temper,").rstrip(")").replace("+", " ").replace(",", " ")
               .split()]
    assert np.allclose(numbers[0::2], model.TEMPS_C, rtol=0, atol=0)
    assert np.allclose(numbers[1::2], currents, rtol=1e-12, atol=0)


def bipolar_table(forced_scale=1.0):
    currents = {"q1": np.full(TEMPS.size, 4e-6), "q3": np.full(TEMPS.size, 5e-6)}
    columns = [TEMPS]
    for current in currents.values():
        columns += [np.full(TEMPS.size, 0.7), current / 401, current * forced_scale]
    return np.column_stack(columns), currents


def test_unit_terms_give_beta():
    table, currents = bipolar_table()
    terms = model.unit_terms(table, currents, "case")
    assert np.allclose(terms["q3"][1], 400)
    assert np.allclose(terms["q1"][0], 0.7)


def test_unit_at_another_current_fails():
    table, currents = bipolar_table()
    table[12, 6] *= 1 + 1e-6
    with pytest.raises(ModelError, match="q3 ran at"):
        model.unit_terms(table, currents, "case")


def test_unit_without_base_current_fails():
    table, currents = bipolar_table()
    table[3, 2] = 0.0
    with pytest.raises(ModelError, match="no base current"):
        model.unit_terms(table, currents, "case")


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


def test_tc_sweep_read_in_temperature_order(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    corner = model.Corner(header, netlist, tmp_path, "tt")
    parts = model.sweep_temperatures()

    def run_deck(folder, name, text, outputs):
        rows = "\n".join(f"{temp:.8e} {1.0 + 1e-4 * temp:.8e}" for temp in parts)
        (folder / "tc_sweep.txt").write_text(f" temp-sweep v(vref)\n{rows}\n")
        return "code = 64\n"

    monkeypatch.setattr(model, "run_deck", run_deck)
    code, temps, volts = model.transistor_tc(corner, None, tmp_path)
    assert code == 64
    assert np.allclose(temps, model.TEMPS_C)
    assert np.allclose(volts, 1.0 + 1e-4 * TEMPS)
