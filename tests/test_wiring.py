# ------------------------------------------------------------------------------
# test_wiring.py   series resistance of the drawn current paths
# ------------------------------------------------------------------------------

import json

import pytest

from lunagap import wiring


def test_metal_and_cuts_by_hand():
    # 20 um of 0.5 um Metal2 is 40 squares at 88 mohm; four Via1 cuts of 9 ohm in parallel
    assert wiring.element_ohm({"layer": "Metal2", "length": 20.0, "width": 0.5}) \
        == pytest.approx(3.52)
    assert wiring.element_ohm({"layer": "Via1", "cuts": 4}) == pytest.approx(2.25)


def test_shared_element_counts_by_its_share_squared():
    elements = [{"layer": "Via2", "cuts": 1, "share": 1.0},
                {"layer": "Metal1", "length": 10.0, "width": 1.0, "share": 0.5}]
    assert wiring.path_ohm(elements) == pytest.approx(9.0 + 0.25 * 1.1)
    # the same elements in the other order give the same sum
    assert wiring.path_ohm(elements[::-1]) == pytest.approx(9.0 + 0.25 * 1.1)


def test_unknown_layer_fails():
    with pytest.raises(KeyError):
        wiring.element_ohm({"layer": "TopMetal9", "length": 1.0, "width": 1.0})


def test_missing_paths_file_fails(tmp_path):
    with pytest.raises(SystemExit, match="no file"):
        wiring.main(["--paths", str(tmp_path / "absent.json"), "--out", str(tmp_path / "w.inc")])


def test_missing_path_fails(tmp_path):
    source = tmp_path / "paths.json"
    source.write_text(json.dumps({"e2": [{"layer": "Via1", "cuts": 2, "share": 1.0}]}))
    with pytest.raises(SystemExit, match="no drawn path"):
        wiring.main(["--paths", str(source), "--out", str(tmp_path / "w.inc")])
