# ==============================================================================
# test_trim.py  tests of the production trim procedure
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

from komet_lna.trim import (RESIDUAL_MAX_DB, SHAPE_DB, TARGET_DB, TrimError, predicted_gain_db,
                            trim_code)

ROOT = Path(__file__).resolve().parents[1]


def readings_for(code, offset_db=0.0, scale=1.0):
    """Tester readings of a part that needs exactly this code, shifted and stretched."""
    return {tester_code: TARGET_DB + offset_db + scale * (SHAPE_DB[tester_code] - SHAPE_DB[code])
            for tester_code in (1, 12)}


# ------------------------------------------------------------------------------
# Stored shape
# ------------------------------------------------------------------------------

# A fixed shape for known answers that do not move when the stored table is
# generated again: gain as the 0.6 power of the core current, 12 log10((5 + code) / 10).
POWER_LAW_DB = tuple(12.0 * math.log10((5 + code) / 10) for code in range(16))


def test_stored_shape():
    assert len(SHAPE_DB) == 16
    assert SHAPE_DB[5] == 0.0
    assert all(upper > lower for lower, upper in zip(SHAPE_DB, SHAPE_DB[1:]))
    assert -10.0 < TARGET_DB < 40.0


# ------------------------------------------------------------------------------
# Known codes
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", range(16))
def test_typical_part_needing_each_code(code):
    assert trim_code(readings_for(code)) == code


def test_nominal_readings_give_nominal_code():
    readings = {1: TARGET_DB + SHAPE_DB[1] - SHAPE_DB[5], 12: TARGET_DB + SHAPE_DB[12] - SHAPE_DB[5]}
    assert trim_code(readings) == 5


def test_worked_example():
    # fit 13.2 + 4.7 (S - S1) / 5.4273 reaches 15.03 dB at code 4, 14.50 dB at code 3
    assert trim_code({1: 13.2, 12: 17.9}, target_db=15.0, shape_db=POWER_LAW_DB) == 4
    assert trim_code({12: 17.9, 1: 13.2}, target_db=15.0, shape_db=POWER_LAW_DB) == 4


@pytest.mark.parametrize("offset_steps, code", [(-1, 6), (+1, 4)])
def test_one_local_step_moves_one_code(offset_steps, code):
    # A part weaker by one local step needs one code more.
    local_step_db = SHAPE_DB[6] - SHAPE_DB[5] if offset_steps < 0 else SHAPE_DB[5] - SHAPE_DB[4]
    assert trim_code(readings_for(5, offset_steps * local_step_db)) == code


@pytest.mark.parametrize("scale, code", [(0.6, 8), (1.5, 8), (1.9, 3), (0.55, 11)])
def test_measured_scale_is_used(scale, code):
    # Ignoring the measured scale, or doubling it, gives another code for each.
    assert trim_code(readings_for(code, scale=scale)) == code


def test_predicted_gains_follow_shape():
    predicted = predicted_gain_db(readings_for(8, offset_db=0.3, scale=1.5))
    assert len(predicted) == 16
    for code in range(16):
        assert predicted[code] == pytest.approx(TARGET_DB + 0.3 + 1.5 * (SHAPE_DB[code] - SHAPE_DB[8]))


def test_custom_target():
    readings = readings_for(5)
    assert trim_code(readings, target_db=TARGET_DB + SHAPE_DB[10] - SHAPE_DB[5]) == 10


# ------------------------------------------------------------------------------
# Input forms
# ------------------------------------------------------------------------------

def test_both_orders_of_readings():
    low, high = readings_for(9)[1], readings_for(9)[12]
    assert trim_code({1: low, 12: high}) == 9
    assert trim_code({12: high, 1: low}) == 9
    assert trim_code([(1, low), (12, high)]) == 9
    assert trim_code([(12, high), (1, low)]) == 9


def test_numeric_strings_from_a_tester_log():
    low, high = readings_for(7)[1], readings_for(7)[12]
    assert trim_code({"1": f"{low:.6f}", "12": f" {high:.6f} "}) == 7
    assert trim_code([("12", f"{high:.6f}"), ("1", f"{low:.6f}")]) == 7


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("readings", [{1: 13.0}, {12: 18.0}, {}, [(1, 13.0)]])
def test_missing_reading(readings):
    with pytest.raises(TrimError, match="no reading for code"):
        trim_code(readings)


@pytest.mark.parametrize("readings", [{1: 13.0, 12: 18.0, 5: 15.0}, {0: 12.0, 1: 13.0, 12: 18.0}])
def test_reading_for_another_code(readings):
    with pytest.raises(TrimError, match="is not used"):
        trim_code(readings)


def test_two_readings_for_one_code():
    with pytest.raises(TrimError, match="two readings"):
        trim_code([(1, 13.0), (12, 18.0), (1, 13.1)])


@pytest.mark.parametrize("code", ["x", "1.0", 1.0, True, None])
def test_garbled_code(code):
    with pytest.raises(TrimError, match="not a whole number"):
        trim_code({code: 13.0, 12: 18.0})


@pytest.mark.parametrize("value", [None, "", "abc", True, False, [13.0], 13 + 0j,
                                   "1_6.68", "\uff11\uff16.68", "\u0661\u0666.68", "16,68",
                                   "0x10", "16.68 dB"])
@pytest.mark.parametrize("tester_code", [1, 12])
def test_reading_not_a_number(value, tester_code):
    readings = {1: 13.8, 12: 16.7}
    readings[tester_code] = value
    with pytest.raises(TrimError, match="not a number"):
        trim_code(readings)


@pytest.mark.parametrize("low, high", [
    ("\uff11", "12"), ("1", "\uff11\uff12"),     # full-width digits
    ("\u0661", "12"), ("1", "\u0661\u0662"),     # Arabic-Indic digits
    ("0_1", "12"), ("1", "1_2"),                 # digit separators
    ("+1", "12"), ("1", "+12"),
])
def test_code_not_ascii_decimal(low, high):
    with pytest.raises(TrimError, match="not a whole number"):
        trim_code([(low, 13.8), (high, 16.7)])


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf, "nan", "inf", "1e999"])
def test_reading_not_finite(value):
    with pytest.raises(TrimError, match="not finite"):
        trim_code({1: 13.0, 12: value})


@pytest.mark.parametrize("readings", [{1: -10.5, 12: -5.0}, {1: 36.0, 12: 40.5}])
def test_reading_out_of_range(readings):
    with pytest.raises(TrimError, match="outside -10 to 40 dB"):
        trim_code(readings)


def test_readings_must_be_pairs():
    for readings in ["1=13.0", 13.0, [(1, 13.0, 0.0), (12, 18.0)]]:
        with pytest.raises(TrimError):
            trim_code(readings)


@pytest.mark.parametrize("readings", [
    [("12", "15.0"), "19"],             # a bare string of two characters
    ["19", ("12", "15.0")],
    [(1, 13.0), "12"],
    [(1, 13.0), b"12"],
    [(1, 13.0), {12: 18.0}],
    [(1, 13.0), {12, 18.0}],
    [(1, 13.0), 12],
])
def test_a_reading_that_is_not_a_pair_is_refused(readings):
    with pytest.raises(TrimError, match="not a \\(code, gain\\) pair"):
        trim_code(readings)


@pytest.mark.parametrize("readings", [
    {1: 15.0, 12: 15.0},                # equal
    {1: 18.0, 12: 13.0},                # falling
    readings_for(5, scale=0.1),         # dead part
    readings_for(5, scale=0.49),
    readings_for(5, scale=2.01),
])
def test_step_out_of_range(readings):
    with pytest.raises(TrimError, match="times the typical"):
        trim_code(readings)


def test_unsettled_step_refused():
    with pytest.raises(TrimError, match="times the typical"):
        trim_code({1: 0.0, 12: 10.0 * (SHAPE_DB[12] - SHAPE_DB[1])})


def test_unsettled_step_out_of_range():
    # Ten steps of the power law (54 dB) do not fit in -10 to 40 dB, so the
    # range check refuses such a reading before the step check sees it.
    with pytest.raises(TrimError, match="outside -10 to 40 dB"):
        trim_code({1: 0.0, 12: 10.0 * (POWER_LAW_DB[12] - POWER_LAW_DB[1])}, shape_db=POWER_LAW_DB)


def test_step_limits():
    assert trim_code(readings_for(5, scale=0.51)) == 5
    assert trim_code(readings_for(5, scale=1.99)) == 5


def test_residual_limit():
    assert RESIDUAL_MAX_DB == 0.50


@pytest.mark.parametrize("order", [(1, 12), (12, 1)])
def test_unreachable_target_above(order):
    # Code 15 predicts 0.49 dB short of the target, then 0.51 dB short.
    readings = readings_for(15, offset_db=-0.49)
    assert trim_code({code: readings[code] for code in order}) == 15
    readings = readings_for(15, offset_db=-0.51)
    with pytest.raises(TrimError, match="above the reach of code 15"):
        trim_code({code: readings[code] for code in order})
    with pytest.raises(TrimError, match="above the reach"):
        trim_code(readings_for(5, offset_db=-8.0))


@pytest.mark.parametrize("order", [(1, 12), (12, 1)])
def test_unreachable_target_below(order):
    readings = readings_for(0, offset_db=0.49)
    assert trim_code({code: readings[code] for code in order}) == 0
    readings = readings_for(0, offset_db=0.51)
    with pytest.raises(TrimError, match="below the reach of code 0"):
        trim_code({code: readings[code] for code in order})
    with pytest.raises(TrimError, match="below the reach"):
        trim_code(readings_for(5, offset_db=8.0))


def test_worked_example_between_codes_0_and_1():
    # A step of 1.99 times typical puts code 0 at 14.21 dB and code 1 at
    # 15.69 dB, each more than 0.6 dB from the stored target near 14.9 dB.
    for readings in ({1: 15.688, 12: 21.34}, {12: 21.34, 1: 15.688}):
        with pytest.raises(TrimError, match="between codes 0 and 1, nearest code [01] "):
            trim_code(readings)


@pytest.mark.parametrize("order", [(1, 12), (12, 1)])
@pytest.mark.parametrize("code, side", [(0, -1), (1, +1), (1, -1), (2, +1)])
def test_residual_limit_between_codes(order, code, side):
    # At 1.99 times the typical step, codes 0, 1 and 2 are 1.54 and 1.19 dB
    # apart. The part's nearest code predicts the target 0.49 dB and then
    # 0.51 dB away, on the side of the neighbouring code.
    readings = readings_for(code, offset_db=side * 0.49, scale=1.99)
    assert trim_code({tester: readings[tester] for tester in order}) == code
    assert abs(predicted_gain_db(readings)[code] - TARGET_DB) == pytest.approx(0.49)

    readings = readings_for(code, offset_db=side * 0.51, scale=1.99)
    neighbour = code - side
    with pytest.raises(TrimError, match=f"between codes {min(code, neighbour)} and "
                                        f"{max(code, neighbour)}, nearest code {code} ") as refusal:
        trim_code({tester: readings[tester] for tester in order})
    assert refusal.value.nearest == code


def test_slow_part_with_low_resistors_trims_to_code_15():
    # ss transistors with res_high_po low read 1.49 dB under typical at code 1
    # and 1.67 dB under at code 12 on the tester. Half a step beyond code 15 was
    # refused; the part is 0.26 dB short at code 15.
    readings = {1: TARGET_DB + SHAPE_DB[1] - 1.49, 12: TARGET_DB + SHAPE_DB[12] - 1.67}
    assert trim_code(readings) == 15
    predicted = predicted_gain_db(readings)
    assert 0.0 < TARGET_DB - predicted[15] < RESIDUAL_MAX_DB


@pytest.mark.parametrize("target", [math.nan, math.inf, "15", None, True])
def test_garbled_target(target):
    with pytest.raises(TrimError, match="target"):
        trim_code(readings_for(5), target_db=target)


@pytest.mark.parametrize("shape", [SHAPE_DB[:15], SHAPE_DB[::-1], (0.0,) * 16, ("a",) * 16])
def test_bad_shape(shape):
    with pytest.raises(TrimError, match="shape"):
        trim_code(readings_for(5), shape_db=shape)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_trim(*arguments):
    return subprocess.run([sys.executable, "-m", "komet_lna.trim", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def test_command_line_code():
    readings = readings_for(4)
    low, high = f"1={readings[1]:.4f}", f"12={readings[12]:.4f}"
    done = run_trim(low, high)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "code = 4\n"
    assert done.stderr == ""

    done = run_trim(high, low)
    assert (done.returncode, done.stdout) == (0, "code = 4\n")


@pytest.mark.parametrize("arguments", [
    (),
    ("1=13.80", "12=1_6.68"),
    ("1=1_3.80", "12=16.68"),
    ("1=13.80", "12=\uff11\uff16.68"),
    ("\uff11=13.80", "12=16.68"),
    ("1=13.80", "\u0661\u0662=16.68"),
    ("1=13.2",),
    ("1=13.2", "12=13.2"),
    ("1=13.2", "12=abc"),
    ("1=13.2", "12="),
    ("1=13.2", "17.9"),
    ("1=13.2", "12=17.9", "5=15.0"),
])
def test_command_line_refusal(arguments):
    done = run_trim(*arguments)
    assert done.returncode == 2
    assert done.stdout == ""
    assert done.stderr.startswith("trim: ")


@pytest.mark.parametrize("order", [(1, 12), (12, 1)])
def test_a_refused_part_names_its_nearest_code(order):
    for readings, nearest in ((readings_for(15, offset_db=-0.51), 15),
                              (readings_for(0, offset_db=0.51), 0)):
        with pytest.raises(TrimError) as refusal:
            trim_code({code: readings[code] for code in order})
        assert refusal.value.nearest == nearest
    with pytest.raises(TrimError) as refusal:
        trim_code({1: 15.688, 12: 21.34})
    assert refusal.value.nearest in (0, 1)
    with pytest.raises(TrimError) as refusal:
        trim_code({1: "x", 12: 16.0})
    assert refusal.value.nearest is None
