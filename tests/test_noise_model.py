# ------------------------------------------------------------------------------
# test_noise_model.py   noise sources, transfers, spectrum files and record
# ------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from lunagap import noise_model
from lunagap.noise_model import Bias, NoiseError, Spectra

CASES = Path(__file__).parent / "cases"
FREQUENCY = noise_model.FREQUENCY_HZ
CORNERS = ["tt", "slow_cold", "fast_hot"]


def typed_bias(**changes):
    values = dict(code=32, i_core=5e-6, i_out=20e-6, r1=11e3, r2=16e3, r3=100e3, beta3=100.0,
                  r_q1=5e3, r_q2=6e3, r_q3=1.3e3, q2_units=8, q3_units=4, out_units=4)
    values.update(changes)
    return Bias(**values)


def quiet_spectra(gain=None, **sources):
    zero = np.zeros(FREQUENCY.size)
    fields = dict(filter_gain=np.ones(FREQUENCY.size) if gain is None else gain,
                  filter_noise=zero, amplifier=zero, mirror_c1=zero, mirror_c2=zero,
                  mirror_out=zero, q1=zero, q2=zero, q3_collector=zero, q3_base=zero,
                  r1=zero, r2=zero, r3=zero)
    fields.update({name: np.full(FREQUENCY.size, value) for name, value in sources.items()})
    return Spectra(frequency=FREQUENCY, **fields)


def only(name, bias, spectra):
    total, columns = noise_model.model_spectrum(bias, spectra)
    assert np.allclose(total, columns[name], rtol=1e-12, atol=0)
    return total


# ------------------------------------------------------------------------------
# a resistor through a two-section RC
# ------------------------------------------------------------------------------

def two_section_gain(frequency, first, second):
    """|H| of R1 C1 then R2 C2 into no load."""
    (r_a, c_a), (r_b, c_b) = first, second
    s = 2j * np.pi * np.asarray(frequency)
    return np.abs(1.0 / (1.0 + s * (r_a * c_a + r_b * c_b + r_a * c_b)
                         + s ** 2 * r_a * c_a * r_b * c_b))


def test_resistor_thermal_noise_through_two_section_rc():
    ohms = 20e3
    first, second = (240e3, 160e-12), (1.07e6, 60e-12)
    density = noise_model.thermal_density(ohms, 27.0)
    assert density == pytest.approx(18.2e-9, rel=1e-2)

    spectra = quiet_spectra(gain=two_section_gain(FREQUENCY, first, second), r2=density)
    total = only("r2", typed_bias(), spectra)

    fine = np.logspace(1, 5, 200001)
    power = density ** 2 * two_section_gain(fine, first, second) ** 2
    by_hand = math.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(fine)))
    assert noise_model.integrated(FREQUENCY, total) == pytest.approx(by_hand, rel=0.02)

    # white noise through any such section pair: 1 / (4 (R1 C1 + R2 C2 + R1 C2))
    endless = np.logspace(-3, 9, 400001)
    gain = two_section_gain(endless, first, second) ** 2
    area = np.sum(0.5 * (gain[1:] + gain[:-1]) * np.diff(endless))
    spread = first[0] * first[1] + second[0] * second[1] + first[0] * second[1]
    assert area == pytest.approx(1.0 / (4.0 * spread), rel=1e-3)


# ------------------------------------------------------------------------------
# transfers through the loop and at X
# ------------------------------------------------------------------------------

def test_mirror_units_through_the_loop():
    bias = typed_bias()
    current = 1e-12
    loop = 11e3 + 6e3 - 5e3
    tap = 16e3 + 1.3e3 + 100e3 / 101.0
    c1 = only("mirror_c1", bias, quiet_spectra(mirror_c1=current))
    c2 = only("mirror_c2", bias, quiet_spectra(mirror_c2=current))
    top = only("mirror_out", bias, quiet_spectra(mirror_out=current))
    assert c1 == pytest.approx(np.full(FREQUENCY.size, 4 * tap * 5e3 / loop * current),
                               rel=1e-12)
    assert c2 == pytest.approx(np.full(FREQUENCY.size, 4 * tap * 17e3 / loop * current),
                               rel=1e-12)
    assert top == pytest.approx(np.full(FREQUENCY.size, 2 * tap * current), rel=1e-12)


def test_loop_holds_the_difference_of_the_diodes():
    bias = typed_bias()
    by_hand = 4 * (16e3 + 1.3e3 + 100e3 / 101.0) / (11e3 + 6e3 - 5e3)
    assert bias.core_gain == pytest.approx(by_hand, rel=1e-12)
    assert typed_bias(r_q1=6e3, r_q2=5e3).core_gain > by_hand
    volts = 10e-9
    amp = only("amplifier", bias, quiet_spectra(amplifier=volts))
    assert amp[0] == pytest.approx(by_hand * volts, rel=1e-12)
    q2 = only("q2", bias, quiet_spectra(q2=volts))
    assert q2[0] == pytest.approx(by_hand * volts / math.sqrt(8), rel=1e-12)


def test_q3_collector_sees_x_and_base_sees_r3():
    bias = typed_bias()
    x = 1.3e3 + 100e3 / 101.0
    assert bias.x_impedance == pytest.approx(x, rel=1e-12)
    current = 1e-12
    base = only("q3", bias, quiet_spectra(q3_base=current))
    collector = only("q3", bias, quiet_spectra(q3_collector=current))
    assert base[0] == pytest.approx(2 * (100e3 - x) * current, rel=1e-12)
    assert collector[0] == pytest.approx(2 * x * current, rel=1e-12)


def test_sources_add_in_quadrature():
    total, columns = noise_model.model_spectrum(
        typed_bias(), quiet_spectra(r3=3e-9, filter_noise=4e-9))
    assert total == pytest.approx(np.full(FREQUENCY.size, 5e-9), rel=1e-12)
    assert set(columns) == set(noise_model.SOURCES)


# ------------------------------------------------------------------------------
# spectrum figures
# ------------------------------------------------------------------------------

def test_integrated_white_and_flicker_exactly():
    white = np.full(FREQUENCY.size, 10e-9)
    assert noise_model.integrated(FREQUENCY, white) == pytest.approx(
        10e-9 * math.sqrt(1e5 - 10), rel=1e-9)
    flicker = 100e-9 / np.sqrt(FREQUENCY)
    assert noise_model.integrated(FREQUENCY, flicker) == pytest.approx(
        100e-9 * math.sqrt(math.log(1e4)), rel=1e-9)


@pytest.mark.parametrize("low, high, expected", [(0.7, 1.2, 0.7), (1.2, 0.7, 0.7),
                                                 (1.6, 0.8, 1.6), (0.8, 1.6, 1.6)])
def test_worst_ratio_in_either_order(low, high, expected):
    simulated = np.full(FREQUENCY.size, 30e-9)
    modelled = simulated.copy()
    modelled[20] *= low
    modelled[40] *= high
    ratio, where = noise_model.worst_ratio(FREQUENCY, modelled, simulated)
    assert ratio == pytest.approx(expected)
    assert where == pytest.approx(100.0 if expected == low else 1e4)


def test_worst_ratio_ignores_points_outside_the_band():
    simulated = np.full(FREQUENCY.size, 30e-9)
    modelled = simulated * 1.1
    modelled[0] *= 5
    modelled[60] *= 5
    assert noise_model.worst_ratio(FREQUENCY, modelled, simulated)[0] == pytest.approx(1.1)


def test_density_at_10k():
    values = noise_model.figures(FREQUENCY, 2e-9 * FREQUENCY ** 0.1, 1e-9 * FREQUENCY ** 0.1)
    assert values["density_10k_model_nv"] == pytest.approx(2 * 10 ** 0.4)
    assert values["density_10k_transistor_nv"] == pytest.approx(10 ** 0.4)


def test_band_off_the_grid_fails():
    with pytest.raises(NoiseError, match="no point at"):
        noise_model.integrated(FREQUENCY * 1.01, np.ones(FREQUENCY.size))


# ------------------------------------------------------------------------------
# spectrum files and record
# ------------------------------------------------------------------------------

def test_spectrum_round_trip(tmp_path):
    path = tmp_path / noise_model.SPECTRUM
    modelled = np.full(FREQUENCY.size, 40e-9)
    simulated = np.full(FREQUENCY.size, 38e-9)
    noise_model.write_spectrum(path, FREQUENCY, modelled, simulated,
                               {"amplifier": modelled / 2}, ["typed-in"])
    columns = noise_model.read_spectrum(path)
    assert np.allclose(columns["frequency_hz"], FREQUENCY, rtol=1e-6)
    assert np.allclose(columns["transistor_nv_rthz"], simulated, rtol=1e-6)
    assert np.allclose(columns["amplifier_nv_rthz"], modelled / 2, rtol=1e-6)


@pytest.mark.parametrize("case, message", [("missing_column", "no column transistor_nv_rthz"),
                                           ("non_number", "non-number"),
                                           ("short_row", "fields")])
def test_garbled_spectrum_fails(case, message):
    with pytest.raises(NoiseError, match=message):
        noise_model.read_spectrum(CASES / f"noise_spectrum_{case}.txt")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(NoiseError, match="cannot read"):
        noise_model.read_spectrum(tmp_path / "noise_spectrum.txt")


def run_folder(tmp_path, cases):
    for corner, case in cases.items():
        folder = tmp_path / "run" / "spec" / "model_noise" / corner
        folder.mkdir(parents=True)
        shutil.copy(CASES / f"noise_spectrum_{case}.txt", folder / noise_model.SPECTRUM)
    return tmp_path / "run"


def test_record_of_three_corners(tmp_path):
    run = run_folder(tmp_path, {corner: "good" for corner in CORNERS})
    out = tmp_path / "model_noise.txt"
    noise_model.record(run, out, CORNERS, "python3 -m lunagap.noise_model record RUN")
    lines = out.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    assert lines[:len(comments)] == comments
    assert comments[0].startswith("# written by python3 -m lunagap.noise_model record RUN, ")
    assert lines[len(comments)] == "corner frequency_hz model_nv_rthz transistor_nv_rthz"
    rows = [line.split() for line in lines[len(comments) + 1:]]
    assert len(rows) == 3 * FREQUENCY.size
    assert [row[0] for row in rows[::FREQUENCY.size]] == CORNERS
    assert any("0.900 at 100 Hz" in line for line in comments)


def test_record_fails_on_a_missing_corner(tmp_path):
    run = run_folder(tmp_path, {"tt": "good", "slow_cold": "good"})
    with pytest.raises(NoiseError, match="fast_hot"):
        noise_model.record(run, tmp_path / "model_noise.txt", CORNERS, "record")
    assert not (tmp_path / "model_noise.txt").exists()


def test_record_fails_on_a_garbled_corner(tmp_path):
    run = run_folder(tmp_path, {"tt": "good", "slow_cold": "non_number", "fast_hot": "good"})
    with pytest.raises(NoiseError, match="slow_cold.*non-number"):
        noise_model.record(run, tmp_path / "model_noise.txt", CORNERS, "record")


def test_corners_of_the_project():
    assert noise_model.corner_names() == CORNERS
