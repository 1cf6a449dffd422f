# ==============================================================================
# test_windows.py  tests of the windowed tone gain and its settling time
# ==============================================================================

import re

import numpy as np
import pytest

from komet_lna.measure import MeasureError
from komet_lna.windows import (FREQUENCY_HZ, STEP_S, settling_time, tone_lines, window_amplitudes,
                               window_span)

STARTS = (0.5e-6, 1.0e-6, 2.0e-6)


def record(amplitudes, starts=STARTS, jitter=True):
    """A record with a tone of the given amplitude in each window, on an uneven grid.

    Between the windows the points are 2 ns apart and the signal is a slow
    ramp, as in a bias transient; inside them the grid is the breakpoints
    plus a point between some of them.
    """
    times = [0.0]
    for start, amplitude in zip(starts, amplitudes):
        times += list(np.arange(times[-1] + 2e-9, start, 2e-9))
        begin, end = start, window_span(start)[1] + 1e-9
        grid = np.arange(begin, end, STEP_S)
        times += list(grid)
        if jitter:
            times += list(grid[::7] + 0.37 * STEP_S)
    times = np.array(sorted(set(times)))
    values = 0.3 + 1e3 * times
    for start, amplitude in zip(starts, amplitudes):
        inside = (times >= start) & (times <= window_span(start)[1] + 1e-9)
        values[inside] += amplitude * np.sin(2 * np.pi * FREQUENCY_HZ * times[inside] + 0.4)
    return times, values


# ------------------------------------------------------------------------------
# Amplitudes
# ------------------------------------------------------------------------------

def test_each_window_reads_its_own_amplitude():
    amplitudes = (0.01, 0.02, 0.005)
    times, values = record(amplitudes)
    read = window_amplitudes(times, values, STARTS)
    assert read == pytest.approx(amplitudes, rel=2e-3)


def test_a_doubled_tone_reads_6_db_up():
    times, values = record((0.01, 0.02, 0.04))
    read = window_amplitudes(times, values, STARTS)
    assert 20 * np.log10(read[1] / read[0]) == pytest.approx(6.02, abs=0.02)
    assert 20 * np.log10(read[2] / read[1]) == pytest.approx(6.02, abs=0.02)


def test_a_record_short_of_a_window_fails():
    times, values = record((0.01, 0.02, 0.005))
    keep = times < 1.5e-6
    with pytest.raises(MeasureError, match="does not cover"):
        window_amplitudes(times[keep], values[keep], STARTS)


def test_a_garbled_record_fails():
    times, values = record((0.01, 0.02, 0.005))
    values[len(values) // 2] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        window_amplitudes(times, values, STARTS)
    with pytest.raises(MeasureError, match="fall"):
        window_amplitudes(times[::-1], np.zeros(times.size), STARTS)


def test_a_window_without_breakpoints_fails():
    times, values = record((0.01, 0.02, 0.005))
    begin, end = window_span(STARTS[1])
    sparse = ~((times > begin) & (times < end)) | (np.arange(times.size) % 50 == 0)
    with pytest.raises(MeasureError, match="too few points"):
        window_amplitudes(times[sparse], values[sparse], STARTS)


# ------------------------------------------------------------------------------
# Deck lines
# ------------------------------------------------------------------------------

def test_tone_lines_gate_each_window_and_mark_its_steps():
    lines = tone_lines(STARTS, 0.02, "src")
    gate = re.search(r"vtonegate\s+tonegate\s+0\s+pwl\(([^)]*)\)", lines).group(1).split()
    points = list(zip(map(float, gate[0::2]), map(float, gate[1::2])))
    assert len(points) == 1 + 4 * len(STARTS)
    assert [level for _, level in points[1:5]] == [0, 1, 1, 0]
    assert points[2][0] == pytest.approx(STARTS[0] + 98 * STEP_S)
    marks = re.search(r"vstepmark\s+stepmark\s+0\s+pwl\(([^)]*)\)", lines).group(1).split()
    mark_times = np.array(list(map(float, marks[0::2])))
    first = mark_times[(mark_times >= STARTS[0]) & (mark_times <= window_span(STARTS[0])[1])]
    assert np.diff(first) == pytest.approx(STEP_S, rel=1e-6)
    assert "v = 0.02 * v(tonegate) * sin(" in lines


def test_overlapping_or_unordered_windows_are_refused():
    with pytest.raises(MeasureError):
        tone_lines((1e-6, 1.005e-6), 0.02, "src")
    with pytest.raises(MeasureError):
        tone_lines((2e-6, 1e-6), 0.02, "src")
    with pytest.raises(MeasureError):
        tone_lines((), 0.02, "src")
    with pytest.raises(MeasureError):
        tone_lines(STARTS, -0.02, "src")


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

DELAYS = np.array([0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0]) * 1e-6


def exponential(initial_db, tau_s):
    return initial_db * np.exp(-DELAYS / tau_s)


def test_settling_from_below_and_from_above():
    # 6 dB away, tau 0.5 us: within 0.5 dB after 0.5 us x ln(12) = 1.24 us
    rising = 10.0 + exponential(-6.0, 0.5e-6)
    falling = 10.0 + exponential(+6.0, 0.5e-6)
    assert settling_time(DELAYS, rising, 10.0, 0.5) == pytest.approx(1.5e-6)
    assert settling_time(DELAYS, falling, 10.0, 0.5) == pytest.approx(1.5e-6)


def test_settling_takes_the_last_excursion():
    gains = np.array([3.0, 0.1, 0.2, 0.9, 0.1, 0.0, 0.0, 0.0])
    assert settling_time(DELAYS, gains, 0.0, 0.5) == pytest.approx(1.5e-6)
    assert settling_time(DELAYS, -gains, 0.0, 0.5) == pytest.approx(1.5e-6)


def test_a_settled_record_returns_its_first_window():
    assert settling_time(DELAYS, np.zeros(DELAYS.size), 0.0, 0.5) == pytest.approx(DELAYS[0])


def test_an_unsettled_record_fails():
    gains = np.zeros(DELAYS.size)
    gains[-1] = 0.6
    with pytest.raises(MeasureError, match="last window"):
        settling_time(DELAYS, gains, 0.0, 0.5)


def test_garbled_settling_input_fails():
    with pytest.raises(MeasureError):
        settling_time(DELAYS, np.zeros(DELAYS.size - 1), 0.0, 0.5)
    with pytest.raises(MeasureError):
        settling_time(DELAYS[::-1], np.zeros(DELAYS.size), 0.0, 0.5)
    with pytest.raises(MeasureError):
        settling_time(DELAYS, np.full(DELAYS.size, np.nan), 0.0, 0.5)
    with pytest.raises(MeasureError):
        settling_time(DELAYS, np.zeros(DELAYS.size), 0.0, 0.0)
