# ------------------------------------------------------------------------------
# test_rules.py   LU.b and wide-metal spacing on small built layouts
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from lunagap import rules

ROOT = Path(__file__).resolve().parent.parent


# ------------------------------------------------------------------------------
# Layout builder
# ------------------------------------------------------------------------------

def box(cell, layout, layer, left, bottom, right, top):
    index = layout.layer(*layer)
    cell.shapes(index).insert(kdb.DBox(left, bottom, right, top))


def tie(cell, layout, left, bottom, right, top):
    box(cell, layout, rules.ACTIV, left, bottom, right, top)
    box(cell, layout, rules.PSD, left - 0.2, bottom - 0.2, right + 0.2, top + 0.2)


def write(tmp_path, name, draw):
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    draw(cell, layout)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def clean(cell, layout):
    # tie at the origin, N+ 8 um away, a PMOS-like P+ area in a well far off
    tie(cell, layout, 0, 0, 2, 2)
    box(cell, layout, rules.ACTIV, 10, 0, 12, 2)
    box(cell, layout, rules.NWELL, 60, 0, 70, 10)
    box(cell, layout, rules.ACTIV, 62, 2, 64, 4)
    # wide lines with their neighbours at a legal space
    box(cell, layout, rules.METALS["Metal1"], 0, 20, 0.5, 25)
    box(cell, layout, rules.METALS["Metal1"], 0.75, 20, 0.95, 25)
    box(cell, layout, rules.METALS["Metal3"], 0, 30, 0.5, 35)
    box(cell, layout, rules.METALS["Metal3"], 0.8, 30, 1.0, 35)
    box(cell, layout, rules.METALS["Metal2"], 0, 40, 12, 52)
    box(cell, layout, rules.METALS["Metal2"], 12.7, 40, 13.0, 52)
    box(cell, layout, rules.METALS["TopMetal2"], 0, 100, 6, 160)
    box(cell, layout, rules.METALS["TopMetal2"], 11.5, 100, 14, 160)
    # a narrow pair at minimum space, which no wide rule covers
    box(cell, layout, rules.METALS["Metal4"], 0, 60, 0.2, 65)
    box(cell, layout, rules.METALS["Metal4"], 0.41, 60, 0.61, 65)


def with_extra(*shapes):
    def draw(cell, layout):
        clean(cell, layout)
        for layer, coordinates in shapes:
            box(cell, layout, layer, *coordinates)
    return draw


BROKEN = {
    # an N+ strip whose near end is 8 um from the tie and whose far end is 38 um
    "lu_b": with_extra((rules.ACTIV, (10, 4, 40, 6))),
    "M1.e": with_extra((rules.METALS["Metal1"], (0.7, 26, 0.9, 30)),
                       (rules.METALS["Metal1"], (0, 26, 0.5, 30))),
    "M1.f": with_extra((rules.METALS["Metal1"], (100, 0, 112, 12)),
                       (rules.METALS["Metal1"], (112.4, 0, 112.7, 12))),
    "Mn.e.3": with_extra((rules.METALS["Metal3"], (10, 30, 10.5, 35)),
                         (rules.METALS["Metal3"], (10.7, 30, 10.9, 35))),
    "Mn.f.5": with_extra((rules.METALS["Metal5"], (0, 200, 12, 212)),
                         (rules.METALS["Metal5"], (12.5, 200, 12.8, 212))),
    "TM2.bR": with_extra((rules.METALS["TopMetal2"], (30, 100, 36, 160)),
                         (rules.METALS["TopMetal2"], (40, 100, 43, 160))),
}


def report(path):
    return subprocess.run([sys.executable, "-m", "lunagap.rules", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_clean_layout_holds(tmp_path):
    result = report(write(tmp_path, "clean", clean))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "BROKEN" not in result.stdout
    assert "lu_b_worst_um = 10.0" in result.stdout
    assert "space_m1_e_um = 0.250" in result.stdout
    assert "space_mn_e_3_um = 0.300" in result.stdout
    assert "space_mn_f_2_um = 0.700" in result.stdout
    assert "space_tm2_br_um = 5.500" in result.stdout
    assert "space_mn_e_4_um = none" in result.stdout
    assert "no line wider than 0.39 um" in result.stdout


@pytest.mark.parametrize("rule", sorted(BROKEN))
def test_each_broken_rule_is_flagged(tmp_path, rule):
    result = report(write(tmp_path, rule, BROKEN[rule]))
    assert result.returncode == 1, result.stdout + result.stderr
    broken = [line for line in result.stdout.splitlines() if "BROKEN" in line]
    assert len(broken) == 1, result.stdout
    name = "LU.b" if rule == "lu_b" else rule
    assert f"({name}," in broken[0], broken[0]


def test_far_end_of_a_long_area_counts(tmp_path):
    layout, cell = rules.load(write(tmp_path, "lu_b", BROKEN["lu_b"]))
    # far corner (40, 6) against the tie corner (2, 2)
    assert rules.worst_tie_distance_um(layout, cell) == pytest.approx((38 ** 2 + 4 ** 2) ** 0.5, abs=0.02)


@pytest.mark.parametrize("order", [(5, 15), (15, 5)])
def test_worst_of_two_areas_in_either_order(tmp_path, order):
    def draw(cell, layout):
        tie(cell, layout, 0, 0, 2, 2)
        for gap in order:
            box(cell, layout, rules.ACTIV, 2 + gap - 1, 10, 2 + gap, 11)
    layout, cell = rules.load(write(tmp_path, "two", draw))
    # the far area's far corner (17, 11) against the tie corner (2, 2)
    assert rules.worst_tie_distance_um(layout, cell) == pytest.approx((15 ** 2 + 9 ** 2) ** 0.5, abs=0.02)


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = report(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all")
    result = report(path)
    assert result.returncode == 2
    assert "not a readable layout" in result.stderr


def test_wrong_cell_fails(tmp_path):
    path = write(tmp_path, "clean", clean)
    result = subprocess.run([sys.executable, "-m", "lunagap.rules", str(path), "--cell", "nokit_cell"],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 2
    assert "no cell nokit_cell" in result.stderr


def test_layout_without_n_plus_fails(tmp_path):
    def draw(cell, layout):
        tie(cell, layout, 0, 0, 2, 2)
    result = report(write(tmp_path, "ties_only", draw))
    assert result.returncode == 2
    assert "nothing to measure" in result.stderr


def test_missing_tie_is_broken(tmp_path):
    def draw(cell, layout):
        box(cell, layout, rules.ACTIV, 10, 0, 12, 2)
    result = report(write(tmp_path, "no_tie", draw))
    assert result.returncode == 1
    assert "lu_b_worst_um = beyond reach" in result.stdout
