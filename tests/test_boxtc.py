# ------------------------------------------------------------------------------
# test_boxtc.py   box-method TC, sweep reader and tc_post
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lunagap.boxtc import SweepError, box_tc_ppm, read_sweep

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPAN_C = 165.0

# 5 C grid from -40 to 125 C plus the 27 C trim point
GRID = np.sort(np.append(np.arange(-40.0, 126.0, 5.0), 27.0))

# the four points of tc_sweep_ascending.txt
SAMPLE_T = [-40.0, 15.0, 70.0, 125.0]
SAMPLE_V = [7.89798513e-01, 7.23145257e-01, 6.53380701e-01, 5.79862969e-01]


def run_tc_post(*arguments, signoff_dir=None):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff_dir is not None:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "lunagap.tc_post", *map(str, arguments)],
                          cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=60)


def sample_tc():
    v_nom = SAMPLE_V[1] + (27.0 - 15.0) / 55.0 * (SAMPLE_V[2] - SAMPLE_V[1])
    return (SAMPLE_V[0] - SAMPLE_V[3]) / (v_nom * SPAN_C) * 1e6


# ------------------------------------------------------------------------------
# known answers
# ------------------------------------------------------------------------------

def test_parabola():
    a = 2e-6
    temps = np.sort(np.append(GRID, 42.5))
    volts = 1.2 - a * (temps - 42.5) ** 2
    expected = (a * 82.5**2) / ((1.2 - a * 15.5**2) * SPAN_C) * 1e6
    assert box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_flipped_parabola(sign):
    a = 3e-6
    volts = 1.2 + sign * a * (GRID - 27.0) ** 2
    expected = a * 98.0**2 / (1.2 * SPAN_C) * 1e6
    assert box_tc_ppm(GRID, volts) == pytest.approx(expected, rel=1e-9)
    assert expected > 0


@pytest.mark.parametrize("slope_ppm", [50.0, -50.0])
def test_linear_slope(slope_ppm):
    volts = 1.2 * (1.0 + slope_ppm * 1e-6 * (GRID - 27.0))
    assert box_tc_ppm(GRID, volts) == pytest.approx(50.0, rel=1e-9)


def test_nominal_interpolated():
    temps = np.arange(-40.0, 126.0, 5.0)
    assert 27.0 not in temps
    volts = 1.2 * (1.0 + 20e-6 * (temps - 27.0))
    assert box_tc_ppm(temps, volts) == pytest.approx(20.0, rel=1e-9)
    assert box_tc_ppm(SAMPLE_T, SAMPLE_V) == pytest.approx(sample_tc(), rel=1e-9)


def test_either_order():
    volts = 1.2 - 2e-6 * (GRID - 60.0) ** 2 + 1e-5 * GRID
    forward = box_tc_ppm(GRID, volts)
    assert box_tc_ppm(GRID[::-1], volts[::-1]) == pytest.approx(forward, rel=1e-12)
    shuffle = np.random.default_rng(7).permutation(GRID.size)
    assert box_tc_ppm(GRID[shuffle], volts[shuffle]) == pytest.approx(forward, rel=1e-12)


# The far end of the parabola sets the span, once at the cold end and once at the hot end.
@pytest.mark.parametrize("sign", [-1.0, 1.0])
@pytest.mark.parametrize("centre, far_end", [(50.0, -40.0), (20.0, 125.0)])
def test_worst_end(sign, centre, far_end):
    a = 2e-6
    volts = 1.2 + sign * a * (GRID - centre) ** 2
    span = a * (far_end - centre) ** 2
    v_nom = 1.2 + sign * a * (27.0 - centre) ** 2
    assert box_tc_ppm(GRID, volts) == pytest.approx(span / (v_nom * SPAN_C) * 1e6, rel=1e-9)


def test_reach_tolerance():
    temps = GRID.copy()
    temps[0], temps[-1] = -39.995, 124.995
    volts = 1.2 * (1.0 + 50e-6 * (temps - 27.0))
    assert box_tc_ppm(temps, volts) == pytest.approx(50.0 * 164.99 / SPAN_C, rel=1e-9)


# ------------------------------------------------------------------------------
# rejected sweeps
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("temps, volts, message", [
    ([-40.0, 27.0, 125.0], [1.2, 1.2], "3 temperatures but 2"),
    ([-40.0, 125.0], [1.2, 1.1], "at least 3"),
    ([27.0], [1.2], "at least 3"),
    ([-40.0, 27.0, 125.0], [1.2, math.nan, 1.1], "not a finite"),
    ([-40.0, math.inf, 125.0], [1.2, 1.2, 1.1], "not a finite"),
    ([-40.0, 27.0, 27.0, 125.0], [1.2, 1.2, 1.2, 1.1], "more than once"),
    ([-39.98, 27.0, 125.0], [1.2, 1.2, 1.1], "must reach"),
    ([-40.0, 27.0, 124.98], [1.2, 1.2, 1.1], "must reach"),
    ([-40.0, 27.0, 125.0], [1.2, 0.0, 1.1], "must be positive"),
    ([-40.0, 27.0, 125.0], [-1.2, -1.2, -1.1], "must be positive"),
    ([-40.0, "27", 125.0], [1.2, 1.2, 1.1], "expected numbers"),
])
def test_bad_input(temps, volts, message):
    with pytest.raises(SweepError, match=message):
        box_tc_ppm(temps, volts)


@pytest.mark.parametrize("name, message", [
    ("tc_sweep_non_number.txt", r":4: 'O.53380701e-01' is not a number"),
    ("tc_sweep_nan.txt", r":3: 'nan' is not a number"),
    ("tc_sweep_three_columns.txt", r":3: expected 2 columns, found 3"),
    ("tc_sweep_no_header.txt", r":1: missing header"),
    ("tc_sweep_header_only.txt", r"no data lines"),
])
def test_garbled_file(name, message):
    with pytest.raises(SweepError, match=message) as caught:
        read_sweep(CASES / name)
    assert name in str(caught.value)


@pytest.mark.parametrize("name, message", [
    ("tc_sweep_one_point.txt", "at least 3"),
    ("tc_sweep_short_range.txt", "must reach"),
    ("tc_sweep_repeated.txt", "more than once"),
])
def test_bad_sweep_file(name, message):
    temps, volts = read_sweep(CASES / name)
    with pytest.raises(SweepError, match=message):
        box_tc_ppm(temps, volts)


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(SweepError, match="not found"):
        read_sweep(tmp_path / "tc_sweep.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n  \n")
    with pytest.raises(SweepError, match="empty"):
        read_sweep(empty)


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["tc_sweep_ascending.txt", "tc_sweep_descending.txt"])
def test_read_sweep(name):
    temps, volts = read_sweep(CASES / name)
    order = np.argsort(temps)
    assert list(temps[order]) == SAMPLE_T
    assert list(volts[order]) == SAMPLE_V
    assert box_tc_ppm(temps, volts) == pytest.approx(sample_tc(), rel=1e-9)


# ------------------------------------------------------------------------------
# tc_post
# ------------------------------------------------------------------------------

def test_tc_post_signoff_dir(tmp_path):
    (tmp_path / "tc_sweep.txt").write_text((CASES / "tc_sweep_descending.txt").read_text())
    (tmp_path / "bow_sweep.txt").write_text((CASES / "bow_sweep_ptat.txt").read_text())
    result = run_tc_post(signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"tc_ppm = {sample_tc():.4f}\nbow_ratio = 1.0000\n"


def test_tc_post_signoff_dir_without_bow(tmp_path):
    (tmp_path / "tc_sweep.txt").write_text((CASES / "tc_sweep_descending.txt").read_text())
    result = run_tc_post(signoff_dir=tmp_path)
    assert (result.returncode, result.stdout) == (1, "")
    assert "bow_sweep.txt" in result.stderr


def test_tc_post_file_argument():
    result = run_tc_post(CASES / "tc_sweep_ascending.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"tc_ppm = {sample_tc():.4f}\n"


@pytest.mark.parametrize("name", [
    "tc_sweep_non_number.txt", "tc_sweep_one_point.txt", "tc_sweep_short_range.txt",
    "tc_sweep_repeated.txt", "tc_sweep_nan.txt", "tc_sweep_no_header.txt",
])
def test_tc_post_bad_file(name):
    result = run_tc_post(CASES / name)
    assert result.returncode == 1
    assert "tc_ppm" not in result.stdout
    assert "error" in result.stderr and name in result.stderr


def test_tc_post_missing_input(tmp_path):
    result = run_tc_post(signoff_dir=tmp_path)
    assert (result.returncode, result.stdout) == (1, "")
    assert "not found" in result.stderr

    result = run_tc_post()
    assert (result.returncode, result.stdout) == (1, "")
    assert "SIGNOFF_DIR" in result.stderr
