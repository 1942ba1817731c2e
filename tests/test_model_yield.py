# ------------------------------------------------------------------------------
# test_model_yield.py   kit draws, records and one trimmed part
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest

from lunagap import model, model_yield
from lunagap.model import Draw, ModelError

from test_model import ideal_terms

CASES = Path(__file__).parent / "cases"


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
