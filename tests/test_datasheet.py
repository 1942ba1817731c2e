# ------------------------------------------------------------------------------
# test_datasheet.py   readers of the datasheet script
# ------------------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import pytest

from lunagap import datasheet, plots
from lunagap.boxtc import SweepError
from lunagap.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"
VALUES = CASES / "datasheet_values.csv"


def lines_of(values, row):
    return {datasheet.condition_text(line.condition): line
            for line in datasheet.over_corners(values[row])}


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

def test_min_typ_max_over_corners():
    values = datasheet.read_values(VALUES)

    tc = lines_of(values, "tc")[""]
    assert (tc.least, tc.typical, tc.greatest) == (5.85, 5.85, 15.31)

    # the extremes swap places against tc
    noise = lines_of(values, "noise_10k")[""]
    assert (noise.least, noise.typical, noise.greatest) == (22.07, 35.87, 72.64)

    supply = lines_of(values, "supply_current")[""]
    assert (supply.least, supply.typical, supply.greatest) == (None, 77.46, None)


def test_one_line_per_condition():
    startup = lines_of(datasheet.read_values(VALUES), "startup")
    assert set(startup) == {"-40 C, 10 us ramp, 3.0 V", "125 C, 1 ms ramp, 3.0 V"}
    cold = startup["-40 C, 10 us ramp, 3.0 V"]
    assert (cold.least, cold.typical, cold.greatest) == (355.8, 523.3, 715.9)
    hot = startup["125 C, 1 ms ramp, 3.0 V"]
    assert (hot.least, hot.typical, hot.greatest) == (0.0, 0.0, 1.75)


def test_samples():
    drawn = datasheet.over_samples(datasheet.read_values(VALUES)["tc_mismatch"])
    assert (drawn.count, drawn.least, drawn.greatest, drawn.corners) == (3, 4.61, 20.09, ("tt",))
    assert drawn.mean == pytest.approx((7.69 + 20.09 + 4.61) / 3)
    assert datasheet.over_samples(datasheet.read_values(VALUES)["tc"]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_start_up_in_either_order(tmp_path, order):
    lines = VALUES.read_text().splitlines()
    values = tmp_path / "values.csv"
    values.write_text("\n".join(lines[:1] + lines[1:][::order]) + "\n")
    slowest = datasheet.greatest(datasheet.read_values(values)["startup"])
    assert slowest.value == 715.9
    assert slowest.folder == "slow_cold_temp_-40_tramp_10u_vdd_3.0"
    assert slowest.ramp_s == pytest.approx(10e-6)


def test_model_record():
    record = datasheet.read_record(CASES / "datasheet_model_yield.txt", datasheet.YIELD_COLUMNS)
    assert record.comment == "written by a typed-in test case of the datasheet reader"
    rows = datasheet.by_corner(record)
    assert rows["slow_cold"]["code_min"] == 0.0
    assert rows["fast_hot"]["tc_worst_ppm"] == 35.2


def test_noise_comparison():
    record = datasheet.read_record(CASES / "datasheet_model_noise.txt", datasheet.NOISE_COLUMNS)
    compared = datasheet.compare_noise(record)

    # the largest difference comes last at tt and first at slow_cold
    largest = {corner: (one.difference_pct, one.difference_hz) for corner, one in compared.items()}
    assert largest["tt"] == pytest.approx((-10.0, 1e4))
    assert largest["slow_cold"] == pytest.approx((10.0, 1e4))
    assert largest["fast_hot"] == pytest.approx((25.0, 1e5))
    assert (compared["tt"].model_10k, compared["tt"].transistor_10k) == (36.0, 40.0)
    assert (compared["tt"].lowest_hz, compared["tt"].highest_hz) == (1e3, 1e4)


def test_printed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: op\nrout_mohm = 1.3076702899e+00\nshift_1na_mv = 1.3e+00\n")
    assert datasheet.read_printed(log, "rout_mohm") == pytest.approx(1.3076702899)


# ------------------------------------------------------------------------------
# inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_row():
    with pytest.raises(DatasheetError, match="psrr_1k"):
        datasheet.require(datasheet.read_values(VALUES), "psrr_1k")


def test_garbled_value():
    with pytest.raises(DatasheetError, match="'15.3l' is not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_garbled_record():
    with pytest.raises(DatasheetError, match="in_window_pct"):
        datasheet.read_record(CASES / "datasheet_model_yield_garbled.txt", datasheet.YIELD_COLUMNS)


def test_missing_files(tmp_path):
    with pytest.raises(DatasheetError, match="values file not found"):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError, match="record not found"):
        datasheet.read_record(tmp_path / "model_noise.txt", datasheet.NOISE_COLUMNS)
    with pytest.raises(SweepError, match="not found"):
        plots.load_curves(tmp_path, "tt_temp_-40_tramp_10u_vdd_3.0")


def test_figure_printed_twice(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code = 31\ncode = 32\n")
    with pytest.raises(DatasheetError, match="printed 2 times"):
        datasheet.read_printed(log, "code")


def test_lowest_rejection_in_either_order():
    curves = {"tt": ([1e3, 5e3, 1e4], [55.0, 52.0, 60.0]),
              "fast_hot": ([1e3, 5.6e3, 1e4], [56.0, 48.3, 58.0])}
    assert datasheet.lowest_rejection(curves) == ("fast_hot", 48.3, 5.6e3)
    assert datasheet.lowest_rejection(dict(reversed(list(curves.items())))) == ("fast_hot", 48.3, 5.6e3)


def test_empty_rejection_curve_fails():
    with pytest.raises(DatasheetError, match="empty"):
        datasheet.lowest_rejection({"tt": ([], [])})


def test_record_with_a_code_above_the_6_bit_string_fails(tmp_path):
    lines = (CASES / "datasheet_model_yield.txt").read_text().splitlines()
    lines[-1] = lines[-1].replace(" 63 ", " 64 ")
    path = tmp_path / "model_yield.txt"
    path.write_text("\n".join(lines) + "\n")
    record = datasheet.read_record(path, datasheet.YIELD_COLUMNS)
    with pytest.raises(DatasheetError, match="code 64 lies above 63"):
        datasheet.check_earlier_string(record, "code_max")
    typed = datasheet.read_record(CASES / "datasheet_model_yield.txt", datasheet.YIELD_COLUMNS)
    datasheet.check_earlier_string(typed, "code_max")


# ------------------------------------------------------------------------------
# every configured row is placed
# ------------------------------------------------------------------------------

def test_project_configuration_rows_are_all_placed():
    datasheet.check_placed(datasheet.read_config(datasheet.CONFIG))


def test_a_row_with_no_place_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "extra.toml").write_text(
        'include = "signoff/lunagap.toml"\n\n[[spec]]\nname = "tc_extra"\n'
        'figure = "tc.tc_ppm"\nmax = 40\n')
    for name in ("lunagap.toml", "lunagap.limits.toml"):
        (tmp_path / "signoff" / name).write_text(
            (datasheet.ROOT / "signoff" / name).read_text())
    config = datasheet.read_config("signoff/extra.toml", tmp_path)
    with pytest.raises(DatasheetError, match="tc_extra"):
        datasheet.check_placed(config)


# ------------------------------------------------------------------------------
# the source named beside each figure
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figure, kind", [
    ("tc.tc_ppm", "extracted core"),
    ("model.tc_ppm", "model"),
    ("model.tc_error_ppm", "model"),
    ("two_point.model_tc_error_ppm", "model"),
    ("two_point.tc_ppm", "extracted core"),
])
def test_model_figures_are_named_as_the_model(figure, kind):
    inputs = SimpleNamespace(run=SimpleNamespace(kind="extracted core"))
    assert datasheet.run_source(inputs, {"figure": figure}) == f"signoff run, {kind}"


# ------------------------------------------------------------------------------
# fixed text of the generator against the committed datasheet
# ------------------------------------------------------------------------------

COMMITTED = datasheet.ROOT / "doc" / "datasheet.rst"


def appears(lines, text):
    return "\n".join(lines).strip() in text


def test_code_pins_are_valid_from_the_start_of_the_ramp():
    pins = datasheet.pins()
    assert sum(datasheet.CODE_VALID in line for line in pins) == 2
    assert appears(pins, COMMITTED.read_text())
    assert appears(datasheet.startup_conditions(), COMMITTED.read_text())


def test_records_of_the_6_bit_string_are_labelled():
    committed = COMMITTED.read_text()
    tables = datasheet.ROOT / "tables"

    model_yield = datasheet.read_record(tables / "model_yield.txt", datasheet.YIELD_COLUMNS)
    table = datasheet.model_yield_table(model_yield)
    assert ".. list-table:: Model trim yield of the 6-bit string" in table
    assert appears(table, committed)

    corners = datasheet.read_record(tables / "corners.txt", datasheet.CORNERS_COLUMNS,
                                    until_blank=True)
    assert appears(datasheet.earlier_step_text(corners), committed)
    spec = datasheet.spec_row(datasheet.read_config(datasheet.CONFIG), "trim_step")
    row = datasheet.earlier_step_row(corners, spec, "mV")
    assert row[0].endswith("mismatch samples of the 6-bit string")
    assert row[-1] == "tables/corners.txt, 6-bit string, schematic"
    cells = datasheet.list_table(["Parameter"] * len(row), [row])
    assert appears(cells[cells.index(f"   * - {row[0]}"):], committed)
