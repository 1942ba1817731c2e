# ------------------------------------------------------------------------------
# test_two_point.py   rule, readings and model of the two-point trim
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np
import pytest

from lunagap import model, two_point
from lunagap.two_point import MISS_BIN, PASS_BIN, RANGE_BIN, Readings, TwoPointError

from test_model import R3, ideal_terms

ROOT = Path(__file__).resolve().parents[1]
CODES = np.arange(32)
TARGET = 1.0340


def linear_readings(code27=64, step27=1.9e-3, step_t2=2.5e-3):
    """vref rises 0.5 mV an r3 code at 27 C and 1.0 mV at T2."""
    return Readings(code27, 125.0, step27, step_t2, 1.0300 + 0.5e-3 * CODES,
                    1.0250 + 1.0e-3 * CODES)


def bowed_readings(code27=64, base27=1.0300, base_t2=1.0250):
    """Unequal rises: the drop across R3 bends by up to 6 uV with the code at
    27 C and 14 uV at T2, and one code carries a switch 20 uV off the line."""
    bow = CODES * (CODES - 31) / 15.5 ** 2
    vref27 = base27 + 0.5e-3 * CODES + 6e-6 * bow
    vref_t2 = base_t2 + 1.0e-3 * CODES - 14e-6 * bow
    vref_t2[17] += 20e-6
    return Readings(code27, 125.0, 1.9e-3, 2.5e-3, vref27, vref_t2)


def by_hand(readings, offset_v, target=TARGET):
    """The rule typed out one r3 code at a time, with no code range."""
    best = None
    for k in range(32):
        shift = (target - readings.vref27[k]) / readings.step27
        gap = (readings.vref_t2[k] + shift * readings.step_t2) \
            - (readings.vref27[k] + shift * readings.step27)
        if best is None or abs(gap - offset_v) < best[0] - 1e-15:
            best = (abs(gap - offset_v), k, readings.code27 + int(round(shift)))
    return best[1], best[2]


def gap_of(readings, k, target=TARGET):
    shift = (target - readings.vref27[k]) / readings.step27
    return readings.vref_t2[k] - readings.vref27[k] + shift * (readings.step_t2 - readings.step27)


def subset(readings, codes):
    return readings.at_codes(tuple(codes))


# ------------------------------------------------------------------------------
# rule
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset_v", [-0.5e-3, 0.0, 0.5e-3])
def test_choice_by_hand(offset_v):
    readings = linear_readings()
    choice = two_point.choose(readings, TARGET, offset_v)
    assert (choice.r3_code, choice.code) == by_hand(readings, offset_v)
    assert choice.fail_bin == PASS_BIN and choice.passed
    # gap = -5 mV + 0.5 mV k + (4 mV - 0.5 mV k) / 1.9 mV * 0.6 mV
    assert choice.gap[0] == pytest.approx(-5e-3 + 4e-3 / 1.9e-3 * 0.6e-3, rel=1e-9)


@pytest.mark.parametrize("offset_v", [-1.5e-3, -0.6e-3, 0.0, 0.7e-3])
def test_unequal_readings_by_hand(offset_v):
    readings = bowed_readings()
    choice = two_point.choose(readings, TARGET, offset_v)
    assert (choice.r3_code, choice.code) == by_hand(readings, offset_v)
    assert choice.passed
    assert np.allclose(choice.gap, [gap_of(readings, k) for k in CODES], rtol=0, atol=1e-15)


def test_known_answer():
    # the gap rises 0.3421 mV a code from -3.737 mV, so -0.5 mV lands at k = 9.46
    choice = two_point.choose(linear_readings(), TARGET, -0.5e-3)
    assert choice.r3_code == 9
    # vref27 at k = 9 is 1.0345 V, a quarter step above the target
    assert choice.code == 64
    assert choice.miss == pytest.approx(0.46, abs=0.01)


def test_offset_sign_moves_the_choice():
    low = two_point.choose(linear_readings(), TARGET, -1.0e-3)
    high = two_point.choose(linear_readings(), TARGET, 1.0e-3)
    assert high.r3_code > low.r3_code


def test_unrounded_retrim_is_taken():
    # With a step that does not grow with temperature the gap is -5 mV + 0.5 mV k
    # and crosses 0 at k = 10; the PTAT step moves the crossing to k = 10.9.
    assert two_point.choose(linear_readings(step_t2=1.9e-3), TARGET, 0.0).r3_code == 10
    assert two_point.choose(linear_readings(), TARGET, 0.0).r3_code == 11


# ------------------------------------------------------------------------------
# rule at its ends
# ------------------------------------------------------------------------------

def test_part_that_needs_a_code_below_zero_is_rejected():
    # slow_cold-like: the gap at r3 code 0 already lies above the aim
    readings = bowed_readings(base_t2=1.0290)
    assert gap_of(readings, 0) > -0.6e-3
    choice = two_point.choose(readings, TARGET, -0.6e-3)
    assert (choice.fail_bin, choice.r3_code) == (MISS_BIN, 0)
    steps = (gap_of(readings, 0) + 0.6e-3) / (gap_of(readings, 1) - gap_of(readings, 0))
    assert choice.miss == pytest.approx(steps, rel=1e-9)
    assert choice.miss > 0.5
    assert re.fullmatch(r"reject: gap misses the aim by \d+\.\d\d steps at r3 code 0",
                        choice.reason())


def test_part_that_needs_a_code_above_31_is_rejected():
    readings = bowed_readings(base_t2=1.0100)
    assert gap_of(readings, 31) < -0.6e-3
    choice = two_point.choose(readings, TARGET, -0.6e-3)
    assert (choice.fail_bin, choice.r3_code) == (MISS_BIN, 31)
    steps = (-0.6e-3 - gap_of(readings, 31)) / (gap_of(readings, 31) - gap_of(readings, 30))
    assert choice.miss == pytest.approx(steps, rel=1e-9)
    assert "at r3 code 31" in choice.reason()


def test_end_code_within_half_a_step_passes():
    # the aim a third of a step below the gap at r3 code 0
    readings = bowed_readings()
    offset_v = gap_of(readings, 0) - (gap_of(readings, 1) - gap_of(readings, 0)) / 3
    choice = two_point.choose(readings, TARGET, offset_v)
    assert (choice.fail_bin, choice.r3_code) == (PASS_BIN, 0)
    assert choice.miss == pytest.approx(1 / 3, rel=1e-6)


def test_best_code_out_of_range_is_passed_over():
    # Near the top of the string the higher r3 codes ask for a lower main code,
    # so from some r3 code on the 27 C retrim stays within 127. The aim sits
    # 0.4 steps above a code whose retrim leaves the string.
    readings = bowed_readings(code27=125, base27=1.0240)
    shift = (TARGET - readings.vref27) / readings.step27
    outside = np.flatnonzero(125 + np.round(shift) > 127)
    assert 3 < outside.size < 31
    first_in = outside[-1] + 1
    unconstrained = first_in - 2
    below, above = gap_of(readings, unconstrained), gap_of(readings, unconstrained + 1)
    offset_v = below + 0.4 * (above - below)
    assert by_hand(readings, offset_v)[0] == unconstrained
    choice = two_point.choose(readings, TARGET, offset_v)
    assert choice.r3_code == first_in
    assert choice.code <= 127
    assert choice.fail_bin == MISS_BIN
    assert choice.miss == pytest.approx(
        (gap_of(readings, first_in) - offset_v)
        / (gap_of(readings, first_in) - gap_of(readings, first_in - 1)), rel=1e-9)
    assert choice.miss > 1


def test_codes_out_of_range_leave_an_inner_choice_alone():
    # near the bottom of the string the high r3 codes need a main code below 0
    readings = bowed_readings(code27=2, base27=1.0338, base_t2=1.0314)
    shift = (TARGET - readings.vref27) / readings.step27
    assert np.any(2 + np.round(shift) < 0)
    choice = two_point.choose(readings, TARGET, -0.6e-3)
    assert choice.passed
    assert (choice.r3_code, choice.code) == by_hand(readings, -0.6e-3)
    assert choice.code >= 0


def test_part_with_no_code_in_range_is_rejected():
    readings = bowed_readings(code27=126, base27=1.0000)
    choice = two_point.choose(readings, TARGET, -0.6e-3)
    assert choice.fail_bin == RANGE_BIN
    assert choice.r3_code is None and choice.code is None
    assert choice.reason() == "reject: no r3 code keeps the 27 C retrim within 0 to 127"


def test_falling_gap_fails():
    readings = bowed_readings()
    readings.vref_t2[20] -= 2e-3
    with pytest.raises(TwoPointError, match="does not rise from r3 code 19"):
        two_point.choose(readings, TARGET, -0.6e-3)


@pytest.mark.parametrize("field, value", [("step27", -1.9e-3), ("step_t2", 0.0),
                                          ("vref27", np.ones(31)), ("vref_t2", np.full(32, np.nan)),
                                          ("code27", 128), ("r3_codes", (0, 5, 30)),
                                          ("r3_codes", (1, 5, 31)), ("r3_codes", (0, 5, 5, 31)),
                                          ("r3_codes", (0, 5.5, 31))])
def test_bad_readings_fail(field, value):
    readings = linear_readings()
    if field == "r3_codes":
        readings = subset(readings, [0, 5, 31])
    setattr(readings, field, value)
    with pytest.raises(TwoPointError):
        two_point.choose(readings, TARGET, -0.5e-3)


# ------------------------------------------------------------------------------
# fewer readings
# ------------------------------------------------------------------------------

def test_read_codes_cover_the_string():
    codes = two_point.READ_CODES
    assert codes[0] == 0 and codes[-1] == 31 and list(codes) == sorted(set(codes))
    assert model.R3_DEFAULT in codes


def test_all_32_readings_give_the_rule_without_interpolation():
    readings = bowed_readings()
    vref27, vref_t2 = readings.every_code()
    assert np.array_equal(vref27, readings.vref27) and np.array_equal(vref_t2, readings.vref_t2)


def test_straight_readings_lose_nothing_to_interpolation():
    full = linear_readings()
    for offset_v in (-1.2e-3, -0.6e-3, 0.3e-3):
        whole = two_point.choose(full, TARGET, offset_v)
        few = two_point.choose(subset(full, two_point.READ_CODES), TARGET, offset_v)
        assert (few.r3_code, few.code) == (whole.r3_code, whole.code)
        assert np.allclose(few.gap, whole.gap, rtol=0, atol=1e-12)


def test_interpolation_is_straight_between_the_codes_read():
    readings = subset(bowed_readings(), (0, 10, 31))
    vref27, vref_t2 = readings.every_code()
    assert vref27[5] == pytest.approx((readings.vref27[0] + readings.vref27[1]) / 2, abs=1e-15)
    assert vref_t2[31] == readings.vref_t2[2]
    assert np.all(np.diff(vref27, 2)[:9] == pytest.approx(0, abs=1e-15))


def test_bowed_part_from_three_readings():
    # The straight line between the codes read is off by no more than the bow
    # and the switch's 20 uV, carried into the gap by the retrim.
    full = bowed_readings()
    bound = 14e-6 + 20e-6 + 6e-6 * full.step_t2 / full.step27
    for offset_v in np.arange(-3e-3, 3e-3, 0.25e-3):
        whole = two_point.choose(full, TARGET, offset_v)
        few = two_point.choose(subset(full, two_point.READ_CODES), TARGET, offset_v)
        assert np.max(np.abs(few.gap - whole.gap)) < bound
        assert abs(few.r3_code - whole.r3_code) <= 1


def test_every_code_deck():
    deck = two_point.every_code_deck((ROOT / "bench" / "two_point_read.inc").read_text())
    lists = re.findall(r"^\s*foreach\s+r3\s+([0-9 ]+)$", deck, re.MULTILINE)
    assert [int(code) for code in lists[0].split()] == list(range(32))
    assert deck.count('echo "precise vref $insertion $r3 $&reading_uv"') == 1
    with pytest.raises(TwoPointError, match="foreach"):
        two_point.every_code_deck(deck.replace("foreach r3", "foreach code"))


def precise_log(readings, skip=None):
    lines = [log_text(readings)]
    for temp, values in ((27, readings.vref27), (125, readings.vref_t2)):
        lines += [f"precise vref {temp} {k} {1e6 * (values[i] - 1):.1f}"
                  for i, k in enumerate(readings.r3_codes) if (temp, k) != skip]
    return "\n".join(lines) + "\n"


def test_precise_readings_replace_the_coarse_ones():
    readings = bowed_readings()
    coarse = two_point.parse_readings(log_text(readings).replace(
        f"reading vref 27 3 {readings.vref27[3]}", f"reading vref 27 3 {readings.vref27[3]:.5f}"),
        125)
    fine = two_point.precise_readings(precise_log(readings), coarse)
    assert np.allclose(fine.vref27, readings.vref27, rtol=0, atol=0.06e-6)
    with pytest.raises(TwoPointError, match="63 precise readings"):
        two_point.precise_readings(precise_log(readings, skip=(125, 7)), coarse)
    moved = readings.at_codes(tuple(range(32)))
    moved.vref_t2 = moved.vref_t2 + 20e-6
    with pytest.raises(TwoPointError, match="stray"):
        two_point.precise_readings(precise_log(moved), coarse)


def test_deck_reads_the_codes_of_the_rule():
    text = (ROOT / "bench" / "two_point_read.inc").read_text()
    lists = re.findall(r"^\s*foreach\s+r3\s+([0-9 ]+)$", text, re.MULTILINE)
    assert len(lists) == 1
    assert tuple(int(code) for code in lists[0].split()) == two_point.READ_CODES


# ------------------------------------------------------------------------------
# reading log
# ------------------------------------------------------------------------------

def log_text(readings, drop=None, extra=()):
    codes = readings.r3_codes
    lines = [f"reading code27 {readings.code27}",
             f"reading step 27 {readings.step27}", f"reading step 125 {readings.step_t2}"]
    lines += [f"reading vref 27 {k} {readings.vref27[i]}" for i, k in enumerate(codes)]
    lines += [f"reading vref 125 {k} {readings.vref_t2[i]}" for i, k in enumerate(codes)]
    if drop is not None:
        del lines[drop]
    return "\n".join(["Circuit: lunagap", *lines, *extra]) + "\n"


def test_log_is_read_back():
    readings = linear_readings()
    parsed = two_point.parse_readings(log_text(readings), 125)
    assert parsed.code27 == 64 and parsed.step_t2 == pytest.approx(2.5e-3)
    assert parsed.r3_codes == tuple(range(32))
    assert np.allclose(parsed.vref_t2, readings.vref_t2)


def test_short_log_is_read_back():
    readings = subset(bowed_readings(), two_point.READ_CODES)
    parsed = two_point.parse_readings(log_text(readings), 125)
    assert parsed.r3_codes == two_point.READ_CODES
    assert np.allclose(parsed.vref27, readings.vref27, rtol=0, atol=1e-15)


@pytest.mark.parametrize("drop", [0, 1, 2, 3, 4, 6, 8])
def test_missing_reading_fails(drop):
    # 3 and 4 are the ends of the string at 27 C, 6 the middle code at T2
    with pytest.raises(TwoPointError):
        two_point.parse_readings(
            log_text(subset(bowed_readings(), two_point.READ_CODES), drop=drop), 125)


def test_reading_missing_at_one_temperature_names_both_lists():
    readings = subset(bowed_readings(), two_point.READ_CODES)
    with pytest.raises(TwoPointError, match=r"\[0, 31\] at 27 C and \[0, 5, 31\] at 125 C"):
        two_point.parse_readings(log_text(readings, drop=4), 125)


@pytest.mark.parametrize("line", ["reading vref 27 x 1.0", "reading vref 27 3 1.03x",
                                  "reading vref 27 3", "reading step 27", "reading code27 6.5",
                                  "reading vref 27 0 1.031", "reading step 125 2e-3",
                                  "reading gap 27 0.1"])
def test_garbled_or_repeated_reading_fails(line):
    readings = subset(bowed_readings(), two_point.READ_CODES)
    with pytest.raises(TwoPointError, match="garbled or repeated"):
        two_point.parse_readings(log_text(readings, extra=[line]), 125)


def test_non_number_reading_fails():
    readings = subset(bowed_readings(), two_point.READ_CODES)
    text = log_text(readings).replace(f"reading vref 125 5 {readings.vref_t2[1]}",
                                      "reading vref 125 5 nan")
    with pytest.raises(TwoPointError, match="finite"):
        two_point.parse_readings(text, 125)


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
    readings = two_point.model_readings(terms, TARGET, 125.0, r3_codes=tuple(range(32)))
    rise = np.diff(readings.vref27)
    drop = model.at_nominal(terms, model.vref(terms, readings.code27, r3_code=1)
                            - model.vref(terms, readings.code27, r3_code=0))
    assert np.allclose(rise, drop)
    assert drop > 0


def test_model_reads_the_codes_of_the_rule():
    readings = two_point.model_readings(ideal_terms(), TARGET, 125.0)
    assert readings.r3_codes == two_point.READ_CODES
    assert readings.vref27.shape == (len(two_point.READ_CODES),)


def test_model_trim_reports_the_bin():
    choice, curve, tc = two_point.model_trim(ideal_terms(r3=5 * R3), TARGET)
    assert choice.passed and curve.shape == (len(model.TEMPS_C),)
    assert tc is not None and np.isfinite(tc)
    # with R3 at a fifth of that, code 31 leaves the gap short of the aim
    choice, curve, tc = two_point.model_trim(ideal_terms(), TARGET)
    assert (choice.fail_bin, choice.r3_code) == (MISS_BIN, 31)
    assert curve is None and tc is None


def test_model_t2_off_the_sweep_fails():
    with pytest.raises(TwoPointError, match="sweep"):
        two_point.model_readings(ideal_terms(), TARGET, 126.0)


@pytest.mark.parametrize("order", [1, -1])
def test_setting_takes_the_least_worst_in_either_order(order):
    corners = {"short": ideal_terms(r3=5 * R3), "long": ideal_terms(r3=8 * R3)}
    names = list(corners)[::order]
    best, trials = two_point.setting({name: corners[name] for name in names}, TARGET,
                                     t2_choices=(85.0, 125.0),
                                     offset_choices=(-1e-3, 0.0))
    assert best[4] == min(trial[4] for trial in trials)
    assert best[4] >= best[2]
    assert len(trials) == 4


def test_setting_that_rejects_a_corner_scores_infinite():
    corners = {"short": ideal_terms(r3=5 * R3), "shorter": ideal_terms()}
    with pytest.raises(TwoPointError, match="rejects a corner at every setting"):
        two_point.setting(corners, TARGET, t2_choices=(125.0,), offset_choices=(-1e-3, 0.0))


# ------------------------------------------------------------------------------
# printed figures
# ------------------------------------------------------------------------------

def figures(text):
    return dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))


def test_passing_part_prints_a_pass_bin(capsys):
    two_point.print_choice(two_point.choose(linear_readings(), TARGET, -0.5e-3), "", "transistors")
    printed = capsys.readouterr().out
    assert figures(printed) == {"r3_code": "9", "code": "64", "gap_mv": figures(printed)["gap_mv"],
                                "miss_steps": figures(printed)["miss_steps"], "fail_bin": "0"}
    assert "reject" not in printed


def test_rejected_parts_print_their_bin(capsys):
    two_point.print_choice(two_point.choose(bowed_readings(base_t2=1.0290), TARGET, -0.6e-3),
                           "model_", "model")
    two_point.print_choice(two_point.choose(bowed_readings(code27=126, base27=1.0000), TARGET,
                                            -0.6e-3), "", "transistors")
    printed = capsys.readouterr().out
    assert figures(printed)["model_fail_bin"] == "1" and figures(printed)["fail_bin"] == "2"
    assert "model_r3_code" in figures(printed) and "r3_code" not in figures(printed)
    assert "bin of the model: reject: gap misses the aim by" in printed
    assert "bin of the transistors: reject: no r3 code keeps the 27 C retrim" in printed
