# ------------------------------------------------------------------------------
# test_two_point.py   rule, readings and model of the two-point trim
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lunagap import model, two_point
from lunagap.two_point import Readings, TwoPointError

from test_model import ideal_terms

CODES = np.arange(32)
TARGET = 1.0340


def linear_readings(code27=64, step27=1.9e-3, step_t2=2.5e-3):
    """vref rises 0.5 mV an r3 code at 27 C and 1.0 mV at T2."""
    return Readings(code27, 125.0, step27, step_t2, 1.0300 + 0.5e-3 * CODES,
                    1.0250 + 1.0e-3 * CODES)


def by_hand(readings, offset_v):
    """The rule typed out for linear readings, one r3 code at a time."""
    best = None
    for k in range(32):
        shift = (TARGET - readings.vref27[k]) / readings.step27
        gap = (readings.vref_t2[k] + shift * readings.step_t2) \
            - (readings.vref27[k] + shift * readings.step27)
        if best is None or abs(gap - offset_v) < best[0] - 1e-15:
            best = (abs(gap - offset_v), k, readings.code27 + int(round(shift)))
    return best[1], best[2]


# ------------------------------------------------------------------------------
# rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_v", [-0.5e-3, 0.0, 0.5e-3])
def test_choice_by_hand(offset_v):
    readings = linear_readings()
    r3_code, code, gap = two_point.choose(readings, TARGET, offset_v)
    assert (r3_code, code) == by_hand(readings, offset_v)
    # gap = -5 mV + 0.5 mV k + (4 mV - 0.5 mV k) / 1.9 mV * 0.6 mV
    assert gap[0] == pytest.approx(-5e-3 + 4e-3 / 1.9e-3 * 0.6e-3, rel=1e-9)


def test_known_answer():
    # the gap rises 0.3421 mV a code from -3.737 mV, so -0.5 mV lands at k = 9.46
    r3_code, code, _ = two_point.choose(linear_readings(), TARGET, -0.5e-3)
    assert r3_code == 9
    # vref27 at k = 9 is 1.0345 V, a quarter step above the target
    assert code == 64


def test_offset_sign_moves_the_choice():
    low, _, _ = two_point.choose(linear_readings(), TARGET, -1.0e-3)
    high, _, _ = two_point.choose(linear_readings(), TARGET, 1.0e-3)
    assert high > low


def test_unrounded_retrim_is_taken():
    # With a step that does not grow with temperature the gap is -5 mV + 0.5 mV k
    # and crosses 0 at k = 10; the PTAT step moves the crossing to k = 10.9.
    r3_code, _, _ = two_point.choose(linear_readings(step_t2=1.9e-3), TARGET, 0.0)
    assert r3_code == 10
    r3_code, _, _ = two_point.choose(linear_readings(), TARGET, 0.0)
    assert r3_code == 11


def test_code_outside_the_string_fails():
    with pytest.raises(TwoPointError, match="outside"):
        two_point.choose(linear_readings(code27=120), TARGET + 0.02, -0.5e-3)


@pytest.mark.parametrize("field, value", [("step27", -1.9e-3), ("step_t2", 0.0),
                                          ("vref27", np.ones(31)), ("vref_t2", np.full(32, np.nan)),
                                          ("code27", 128)])
def test_bad_readings_fail(field, value):
    readings = linear_readings()
    setattr(readings, field, value)
    with pytest.raises(TwoPointError):
        two_point.choose(readings, TARGET, -0.5e-3)


# ------------------------------------------------------------------------------
# reading log
# ------------------------------------------------------------------------------

def log_text(readings, drop=None, extra=()):
    lines = [f"reading code27 {readings.code27}",
             f"reading step 27 {readings.step27}", f"reading step 125 {readings.step_t2}"]
    lines += [f"reading vref 27 {k} {readings.vref27[k]}" for k in CODES]
    lines += [f"reading vref 125 {k} {readings.vref_t2[k]}" for k in CODES]
    if drop is not None:
        del lines[drop]
    return "\n".join(["Circuit: lunagap", *lines, *extra]) + "\n"


def test_log_is_read_back():
    readings = linear_readings()
    parsed = two_point.parse_readings(log_text(readings), 125)
    assert parsed.code27 == 64 and parsed.step_t2 == pytest.approx(2.5e-3)
    assert np.allclose(parsed.vref_t2, readings.vref_t2)


@pytest.mark.parametrize("drop", [0, 1, 20])
def test_missing_reading_fails(drop):
    with pytest.raises(TwoPointError):
        two_point.parse_readings(log_text(linear_readings(), drop=drop), 125)


def test_garbled_reading_fails():
    with pytest.raises(TwoPointError, match="garbled"):
        two_point.parse_readings(log_text(linear_readings(), extra=["reading vref 27 x 1.0"]), 125)


def test_readings_at_another_t2_fail():
    with pytest.raises(TwoPointError, match="steps read"):
        two_point.parse_readings(log_text(linear_readings()), 105)


def test_parameter_line_is_replaced_once():
    text = ".param t2 = 125\nvt2 t2node 0 dc {t2}\n"
    assert two_point.with_parameter(text, "t2", 85).startswith(".param t2 = 85\n")
    with pytest.raises(TwoPointError):
        two_point.with_parameter(text + ".param t2 = 105\n", "t2", 85)


# ------------------------------------------------------------------------------
# model
# ------------------------------------------------------------------------------

def test_model_readings_rise_by_one_segment_drop():
    terms = ideal_terms()
    readings = two_point.model_readings(terms, TARGET, 125.0)
    rise = np.diff(readings.vref27)
    drop = model.at_nominal(terms, model.vref(terms, readings.code27, r3_code=1)
                            - model.vref(terms, readings.code27, r3_code=0))
    assert np.allclose(rise, drop)
    assert drop > 0


def test_model_t2_off_the_sweep_fails():
    with pytest.raises(TwoPointError, match="sweep"):
        two_point.model_readings(ideal_terms(), TARGET, 126.0)


@pytest.mark.parametrize("order", [1, -1])
def test_setting_takes_the_least_worst_in_either_order(order):
    corners = {"flat": ideal_terms(), "bowed": ideal_terms(r3=0.0)}
    names = list(corners)[::order]
    best, trials = two_point.setting({name: corners[name] for name in names}, TARGET,
                                     t2_choices=(85.0, 125.0),
                                     offset_choices=(-1e-3, 0.0))
    assert best[4] == min(trial[4] for trial in trials)
    assert best[4] >= best[2]
    assert len(trials) == 4
