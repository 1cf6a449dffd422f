# ==============================================================================
# test_linearity.py  tests of the tone, compression and intercept measurements
# ==============================================================================

import math

import numpy as np
import pytest

from komet_lna.linearity import (available_dbm, clear_of_floor, input_p1db, intercept, load_dbm,
                                 source_emf, tone_amplitudes, two_tone_iip3)
from komet_lna.measure import MeasureError, read_wrdata

STEP_S   = 1.0 / 97.6e9                 # forty steps a period of 2.44 GHz
WINDOW_S = 4880 * STEP_S                # 50 ns
F1, F2   = 2.44e9, 2.46e9

# Cubic two-port y = A1 x + A3 x^3 into 50 ohm. Its input intercept amplitude
# is sqrt(4/3 A1/|A3|) = 0.2 V, which is -3.979 dBm in 50 ohm.
A1, A3    = 10.0, -1000.0 / 3.0
IIP3_DBM  = 10 * math.log10(0.2**2 / 100) + 30
LEVELS_V  = (0.002, 0.0035, 0.006)


def grid(count=4880):
    return np.arange(count + 1) * STEP_S


def cubic(x):
    return A1 * x + A3 * x**3


# ------------------------------------------------------------------------------
# Power and amplitude
# ------------------------------------------------------------------------------

def test_powers_by_hand():
    # 20 mV of EMF behind 50 ohm makes -30 dBm available, 0.1 V in 50 ohm is -10 dBm
    assert available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert source_emf(-30.0) == pytest.approx(0.02, rel=1e-9)
    assert load_dbm(0.1) == pytest.approx(-10.0, abs=1e-9)
    assert available_dbm(0.02, source_ohm=100.0) == pytest.approx(-33.0103, abs=1e-4)


@pytest.mark.parametrize("amplitude", [0.0, -0.1, math.nan, math.inf, "0.1", None, True])
def test_power_refusals(amplitude):
    with pytest.raises(MeasureError):
        load_dbm(amplitude)
    with pytest.raises(MeasureError):
        available_dbm(amplitude)


# ------------------------------------------------------------------------------
# Tone amplitude
# ------------------------------------------------------------------------------

def test_tone_amplitudes_of_two_tones():
    time = grid(6000)
    signal = (0.3 * np.cos(2 * np.pi * F1 * time + 0.7) + 0.002 * np.sin(2 * np.pi * F2 * time)
              + 0.05)
    lower, upper, empty = tone_amplitudes(time, signal, (F1, F2, 2 * F1 - F2), WINDOW_S)
    assert lower == pytest.approx(0.3, rel=1e-9)
    assert upper == pytest.approx(0.002, rel=1e-7)
    assert empty < 1e-12


def test_tone_amplitudes_use_the_end_of_the_record():
    # a start-up burst before the window must not count
    time = grid(6000)
    signal = 0.1 * np.cos(2 * np.pi * F1 * time) * np.where(time < time[-4881], 5.0, 1.0)
    assert tone_amplitudes(time, signal, F1, WINDOW_S) == pytest.approx([0.1], rel=1e-9)


@pytest.mark.parametrize("change", ["short", "uneven", "length", "nan", "text", "periods",
                                    "nyquist", "window"])
def test_tone_amplitude_refusals(change):
    time = grid()
    signal = np.cos(2 * np.pi * F1 * time)
    frequency, window = F1, WINDOW_S
    if change == "short":
        window = 2 * WINDOW_S
    elif change == "uneven":
        time = time.copy()
        time[100] += 0.3 * STEP_S
    elif change == "length":
        signal = signal[:-1]
    elif change == "nan":
        signal = signal.copy()
        signal[-5] = math.nan
    elif change == "text":
        signal = signal.astype(str)
    elif change == "periods":
        frequency = 2.45e9
    elif change == "nyquist":
        frequency = 50e9
    elif change == "window":
        window = WINDOW_S + 0.5 * STEP_S
    with pytest.raises(MeasureError):
        tone_amplitudes(time, signal, frequency, window)


# ------------------------------------------------------------------------------
# Input 1 dB compression point
# ------------------------------------------------------------------------------

def test_p1db_by_hand():
    # 1 dB below 20 dB is reached halfway from -10 dBm (19.5 dB) to -5 dBm (18.5 dB)
    assert input_p1db([-30, -20, -10, -5, 0], [20.0, 20.0, 19.5, 18.5, 17.0]) == pytest.approx(-7.5)


def test_p1db_takes_the_first_fall_in_either_order():
    levels = [-30, -20, -15, -10, -5]
    gains = [20.0, 19.8, 18.8, 19.2, 17.0]
    assert input_p1db(levels, gains) == pytest.approx(-16.0)
    assert input_p1db(levels[::-1], gains[::-1]) == pytest.approx(-16.0)


def test_p1db_of_cubic_two_port():
    # One tone of amplitude a gives a fundamental of A1 a + 3/4 A3 a^3, so the
    # gain is 1 dB down at a^2 = (1 - 10^-0.05) 4/3 A1/|A3|, 9.64 dB below IIP3.
    expected = 10 * math.log10((1 - 10**-0.05) * 4 / 3 * A1 / abs(A3) / 100) + 30
    time = grid(480)
    levels, gains = [], []
    for amplitude in np.linspace(0.005, 0.1, 40):
        output, = tone_amplitudes(time, cubic(amplitude * np.cos(2 * np.pi * F1 * time)), F1,
                                  480 * STEP_S)
        levels.append(load_dbm(amplitude))
        gains.append(load_dbm(output) - levels[-1])
    assert expected == pytest.approx(IIP3_DBM - 9.64, abs=0.01)
    assert input_p1db(levels, gains) == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("levels, gains", [
    ([-30, -20, -10], [20.0, 19.8, 19.5]),                 # never 1 dB down
    ([-30, -20, -20], [20.0, 19.0, 18.0]),                 # a repeated level
    ([-30, -20, -10], [20.0, 19.0]),                       # a missing gain
    ([-30, -20, -10], [20.0, math.nan, 18.0]),
    ([-30, -20], [20.0, 18.0]),                            # too few levels
    ([], []),
    (["-30", "-20", "-10"], [20.0, 19.0, 18.0]),
])
def test_p1db_refusals(levels, gains):
    with pytest.raises(MeasureError):
        input_p1db(levels, gains)


# ------------------------------------------------------------------------------
# Third-order intercept
# ------------------------------------------------------------------------------

def two_tone_powers(two_port, levels_v):
    """Input and output powers (dBm) of a two-tone test at f1 and f2 through two_port."""
    time = grid()
    rows = []
    for amplitude in levels_v:
        tones = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
        outputs = tone_amplitudes(time, two_port(tones), (F1, F2, 2 * F1 - F2, 2 * F2 - F1),
                                  WINDOW_S)
        rows.append([load_dbm(amplitude)] + [load_dbm(output) for output in outputs])
    return [list(column) for column in zip(*rows)]


def test_iip3_of_cubic_two_port():
    levels, lower, upper, lower_im3, upper_im3 = two_tone_powers(cubic, LEVELS_V)
    iip3, im3_slope, fundamental_slope = two_tone_iip3(levels, lower, upper, lower_im3, upper_im3)
    assert iip3 == pytest.approx(IIP3_DBM, abs=0.02)
    assert im3_slope == pytest.approx(3.0, abs=1e-3)
    assert fundamental_slope == pytest.approx(1.0, abs=1e-2)


def test_iip3_takes_the_worse_side_in_either_order():
    levels = [-40.0, -35.0, -30.0]
    fundamental = [level + 15.0 for level in levels]
    good = [3 * level + 15.0 - 2 * (-5.0) for level in levels]      # IIP3 -5 dBm, slope 3
    bad = [3.1 * (level + 35.0) - 105.0 + 15.0 + 16.0 for level in levels]
    worse = intercept(levels, fundamental, bad)
    assert worse[0] < -5.0 and worse[1] == pytest.approx(3.1)
    assert two_tone_iip3(levels, fundamental, fundamental, good, bad) == pytest.approx(worse)
    assert two_tone_iip3(levels, fundamental, fundamental, bad, good) == pytest.approx(worse)
    assert intercept(levels, fundamental, good)[0] == pytest.approx(-5.0)


@pytest.mark.parametrize("change", ["floor", "compressed", "length", "nan", "one", "text"])
def test_iip3_refusals(change):
    levels = [-40.0, -35.0, -30.0]
    fundamental = [level + 15.0 for level in levels]
    im3 = [3 * level + 25.0 for level in levels]
    if change == "floor":
        im3 = [-120.0, -118.0, -95.0]
    elif change == "compressed":
        fundamental = [-25.0, -21.0, -17.0]
    elif change == "length":
        im3 = im3[:2]
    elif change == "nan":
        im3[1] = math.nan
    elif change == "one":
        levels, fundamental, im3 = levels[:1], fundamental[:1], im3[:1]
    elif change == "text":
        levels = ["-40", "-35", "-30"]
    with pytest.raises(MeasureError):
        intercept(levels, fundamental, im3)


def test_floor_margin_is_the_least_in_either_order():
    products = [-92.0, -61.0, -77.0]
    floors = [-150.0, -120.0, -140.0]
    assert clear_of_floor(products, floors, 20.0) == pytest.approx(28.0)
    assert clear_of_floor(products[::-1], floors[::-1], 20.0) == pytest.approx(28.0)


@pytest.mark.parametrize("products, floors", [
    ([-92.0, -61.0], [-150.0, -100.0]),                  # 8 dB above the floor
    ([-92.0, math.nan], [-150.0, -140.0]),
    ([-92.0, -61.0], []),
])
def test_floor_refusals(products, floors):
    with pytest.raises(MeasureError):
        clear_of_floor(products, floors, 20.0)


def test_iip3_from_ngspice(run_ngspice, tmp_path):
    # The cubic two-port as a behavioural source, driven by two tones whose
    # amplitude is altered between runs, as the linearity bench does. With the
    # default reltol, Newton's residue at the output reads IM3 0.2 dB low.
    control = []
    for index, amplitude in enumerate(LEVELS_V):
        control += [f"alter @v1[sin] = [ 0 {amplitude} {F1:g} ]",
                    f"alter @v2[sin] = [ 0 {amplitude} {F2:g} ]",
                    f"tran {STEP_S:.12g} {WINDOW_S:.12g} 0 {STEP_S:.12g}",
                    "linearize v(out)",
                    f"wrdata {tmp_path}/tones_{index}.txt v(out)"]
    run_ngspice("cubic two-port, two tones\n"
                f"v1 a 0 dc 0 sin(0 0 {F1:g})\n"
                f"v2 in a dc 0 sin(0 0 {F2:g})\n"
                f"b1 out 0 v = {A1:g}*v(in) + {A3:.10g}*v(in)*v(in)*v(in)\n"
                "rl out 0 50\n"
                ".option reltol=1e-7\n"
                ".control\n" + "\n".join(control) + "\n.endc\n.end\n",
                spiceinit=["set num_threads=1", "set numdgt=10"])

    rows = []
    for index, amplitude in enumerate(LEVELS_V):
        data = read_wrdata(tmp_path / f"tones_{index}.txt", ["out"], scale="time")
        outputs = tone_amplitudes(data["time"], data["out"], (F1, F2, 2 * F1 - F2, 2 * F2 - F1),
                                  WINDOW_S)
        rows.append([load_dbm(amplitude)] + [load_dbm(output) for output in outputs])
    iip3, im3_slope, _ = two_tone_iip3(*[list(column) for column in zip(*rows)])
    assert iip3 == pytest.approx(IIP3_DBM, abs=0.05)
    assert im3_slope == pytest.approx(3.0, abs=0.02)
