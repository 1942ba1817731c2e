# ------------------------------------------------------------------------------
# test_model_yield.py   kit draws, records and one trimmed part
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from lunagap import model, model_yield, two_point
from lunagap.model import Draw, ModelError

from test_model import R3, ideal_terms

CASES = Path(__file__).parent / "cases"
TARGET = 1.0340


def kit_folder(tmp_path, hbt="kit_hbt_mismatch.lib", mos="kit_moshv_mismatch.lib"):
    shutil.copy(CASES / hbt, tmp_path / "sg13g2_hbt_mod_mismatch.lib")
    shutil.copy(CASES / mos, tmp_path / "sg13g2_moshv_mismatch.lib")
    return tmp_path


def test_kit_sigmas(tmp_path):
    folder = kit_folder(tmp_path)
    assert model_yield.hbt_area_sigma(folder) == 0.1
    assert model_yield.mos_sigmas(folder) == {"nmos": (0.007, 0.005), "pmos": (0.0045, 0.004)}


def test_missing_kit_term_fails(tmp_path):
    folder = kit_folder(tmp_path)
    text = (folder / "sg13g2_moshv_mismatch.lib").read_text()
    (folder / "sg13g2_moshv_mismatch.lib").write_text(text.replace("pmos_factuo", "pmos_other"))
    with pytest.raises(ModelError, match="pmos_factuo"):
        model_yield.mos_sigmas(folder)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model_yield.hbt_area_sigma(tmp_path)


def test_transistor_samples():
    samples = model_yield.transistor_samples(CASES / "corners_record.txt")
    assert samples.tolist() == [[40, 6.33], [51, 13.44], [23, 10.17]]


def test_garbled_transistor_sample_fails(tmp_path):
    text = (CASES / "corners_record.txt").read_text().replace("13.44", "13,44")
    (tmp_path / "record.txt").write_text(text)
    with pytest.raises(ModelError, match="garbled"):
        model_yield.transistor_samples(tmp_path / "record.txt")


def test_record_without_samples_fails():
    with pytest.raises(ModelError, match="no fast_hot"):
        model_yield.transistor_samples(CASES / "corners_record.txt", "fast_hot")


def test_offset_moves_the_code_by_its_gain():
    terms = ideal_terms()
    target = model.at_nominal(terms, model.vref(terms, 32))
    step = model.at_nominal(terms, model.vref(terms, 33) - model.vref(terms, 32))
    code, _, error_mv = model_yield.trim_part(terms, target, Draw())
    assert (code, error_mv) == (32, pytest.approx(0.0, abs=1e-9))
    gain = 4 * 132 * 100.0 / 10e3
    offset = 10 * step / gain
    code, _, _ = model_yield.trim_part(terms, target, Draw(offset=offset))
    assert code in (22, 23)


def test_summary_takes_the_worst_in_either_order():
    parts = np.array([[0, 5.0, 0.2], [127, 30.0, 2.0], [31, 12.0, 0.4], [32, 8.0, 1.0]])
    for rows in (parts, parts[::-1]):
        fields = model_yield.summary_line("tt", rows).split()
        assert fields[:7] == ["tt", "4", "75.0", "0", "31", "127", "50.0"]
        assert float(fields[-1]) == 30.0


def offset_run(tmp_path, logs):
    for index, text in enumerate(logs, start=1):
        folder = tmp_path / "spec" / "offset" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def test_offset_samples(tmp_path):
    run = offset_run(tmp_path, ["vos_mv = 0.25\nvref_code64_v = 1.04\n",
                                "vref_code64_v = 1.02\nvos_mv = -0.5\n"])
    assert model_yield.offset_samples(run).tolist() == [[1.04, 0.25], [1.02, -0.5]]


def test_offset_sample_without_vos_fails(tmp_path):
    run = offset_run(tmp_path, ["vos_mv = 0.25\nvref_code64_v = 1.04\n", "vref_code64_v = 1.02\n"])
    with pytest.raises(ModelError, match="0 values of vos_mv"):
        model_yield.offset_samples(run)


def test_offset_run_without_samples_fails(tmp_path):
    with pytest.raises(ModelError, match="no tt samples"):
        model_yield.offset_samples(tmp_path)


# ------------------------------------------------------------------------------
# two-point trim
# ------------------------------------------------------------------------------

def test_two_point_part_of_a_nominal_part():
    terms = ideal_terms(r3=5 * R3)
    fail_bin, r3_code, code, tc, error_mv = model_yield.two_point_part(terms, TARGET, Draw())
    choice, curve, by_rule = two_point.model_trim(terms, TARGET)
    assert (fail_bin, r3_code, code) == (two_point.PASS_BIN, choice.r3_code, choice.code)
    assert tc == by_rule
    assert error_mv == pytest.approx(1e3 * abs(model.at_nominal(terms, curve) - TARGET))


def test_two_point_part_follows_r3():
    terms = ideal_terms(r3=5 * R3)
    nominal = model_yield.two_point_part(terms, TARGET, Draw())[1]
    larger = model_yield.two_point_part(terms, TARGET, Draw(r3=3.0))[1]
    assert larger < nominal


def test_two_point_part_short_of_r3_is_rejected():
    # half the R3 puts the aim past r3 code 31
    fail_bin, r3_code, code, tc, error_mv = model_yield.two_point_part(
        ideal_terms(r3=5 * R3), TARGET, Draw(r3=-0.5))
    assert (fail_bin, r3_code) == (two_point.MISS_BIN, 31)
    assert 0 <= code <= 127
    assert np.isnan(tc) and np.isnan(error_mv)


NAN = float("nan")
TWO_POINT_PARTS = np.array([[0, 6, 64, 5.0, 0.3],
                            [1, 31, 60, NAN, NAN],
                            [2, NAN, NAN, NAN, NAN],
                            [0, 3, 62, 7.0, 1.7]])


def test_two_point_line_counts_each_bin_in_either_order():
    for parts in (TWO_POINT_PARTS, TWO_POINT_PARTS[::-1]):
        fields = model_yield.two_point_line("slow_cold", parts).split()
        # one part passes within 1.5 mV; r3 codes of the three parts that have one
        assert fields[:10] == ["slow_cold", "4", "25.0", "2", "1", "1", "3", "6", "31", "6.00"]
        assert [float(field) for field in fields[11:]] == [7.0, 1.7]


def test_two_point_line_of_rejected_parts_fails():
    with pytest.raises(ModelError, match="rejects every one of 2 parts"):
        model_yield.two_point_line("tt", TWO_POINT_PARTS[1:3])


def test_two_point_line_with_an_unknown_bin_fails():
    parts = TWO_POINT_PARTS.copy()
    parts[1, 0] = 3
    with pytest.raises(ModelError, match="fail bin other than"):
        model_yield.two_point_line("tt", parts)


def test_two_point_histograms():
    codes = model_yield.r3_histogram_line("tt", TWO_POINT_PARTS).split()
    assert codes[0] == "tt" and len(codes) == 33
    assert [int(count) for count in codes[1:]].count(1) == 3
    assert codes[1 + 3] == codes[1 + 6] == codes[1 + 31] == "1"
    tcs = model_yield.tc_histogram_line("tt", TWO_POINT_PARTS).split()
    assert [int(count) for count in tcs[1:]] == [0, 0, 1, 1, 0, 0, 0, 0, 0]


def sampled_terms():
    """Ideal terms with the MOS, rppd spread and unit counts that the draws need."""
    terms = ideal_terms(r3=5 * R3)
    size = terms.temp_c.size
    terms.transistors = {name: model.Transistor(kind, 10.0, 10.0, np.full(size, 4.0),
                                                np.full(size, 5e-6))
                         for name, kind in (("mirror_c1", "sg13_hv_pmos"),
                                            ("mirror_c2", "sg13_hv_pmos"),
                                            ("mirror_out", "sg13_hv_pmos"),
                                            ("amp_pair", "sg13_hv_nmos"),
                                            ("amp_load", "sg13_hv_pmos"))}
    terms.spread = {"r1": 0.01, "r3": 0.01, "r2a": 0.01, "string": 0.01}
    terms.units = {"r1": 120, "r3": 31, "r2a": 50, "string": 128, "mirror_c1": 1,
                   "mirror_c2": 1, "mirror_out": 4}
    return terms


def test_two_point_record(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / model_yield.KIT / "libs.tech" / "ngspice" / "models"
    kit.mkdir(parents=True)
    kit_folder(kit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    run = tmp_path / "run"
    for corner in ("tt", "slow_cold"):
        folder = run / "spec" / "model" / corner / "model"
        folder.mkdir(parents=True)
        model.save_terms(folder / "terms.json", sampled_terms())
    out = tmp_path / "tables"
    out.mkdir()
    assert model_yield.main([str(run), "--two-point", "--samples", "40", "--corners",
                             "tt,slow_cold", "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == ["model_two_point.txt"]
    lines = (out / "model_two_point.txt").read_text().splitlines()
    rows = [line.split() for line in lines if line.split()[:1] in (["tt"], ["slow_cold"])]
    assert [row[0] for row in rows] == ["tt", "slow_cold"] * 3
    summary = rows[0]
    assert summary[1] == "40" and sum(int(count) for count in summary[3:6]) == 40
    assert sum(int(count) for count in rows[2][1:]) == 40 - int(summary[5])
    assert sum(int(count) for count in rows[4][1:]) == int(summary[3])


def test_two_point_record_of_a_missing_corner_fails(tmp_path, monkeypatch):
    kit = tmp_path / "pdk" / model_yield.KIT / "libs.tech" / "ngspice" / "models"
    kit.mkdir(parents=True)
    kit_folder(kit)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert model_yield.main([str(tmp_path / "run"), "--two-point", "--samples", "40",
                             "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "model_two_point.txt").exists()
