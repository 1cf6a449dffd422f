# ==============================================================================
# windows.py  tone gain in short windows of a long transient
# ==============================================================================
# A bias transient of several microseconds with a 2.44 GHz tone throughout
# would take hours, so the tone is switched on for about 10 ns at each
# window and the time step is bound to 10.25 ps there alone. Between the
# windows the tone is off and the step is free, so the bias is integrated
# as in the power-up runs. Every time of a window is a whole number of steps
# from its start, so that the tone is read on the breakpoints themselves.

import numpy as np

from komet_lna.linearity import MeasureError, tone_amplitudes

FREQUENCY_HZ = 2.44e9
STEP_S       = 1.0 / (40 * FREQUENCY_HZ)   # forty points a period
RAMP_S       = 98 * STEP_S                 # the tone's gate rises and falls in 1 ns
SETTLE_S     = 480 * STEP_S                # the match settles in 2 ns
WINDOW_S     = 480 * STEP_S                # twelve periods


def _starts(starts_s):
    starts = np.asarray(starts_s, dtype=float)
    if starts.ndim != 1 or starts.size == 0 or not np.all(np.isfinite(starts)):
        raise MeasureError("window starts must be a non-empty list of finite times")
    if np.any(np.diff(starts) <= RAMP_S + SETTLE_S + WINDOW_S + RAMP_S) or starts[0] <= 0:
        raise MeasureError("windows must be positive, rising and apart by more than their length")
    return starts


def window_span(start_s):
    """Times (from, to) over which the tone of a window starting at start_s is read."""
    begin = start_s + RAMP_S + SETTLE_S
    return begin, begin + WINDOW_S


def tone_lines(starts_s, emf_v, source_node, frequency_hz=FREQUENCY_HZ):
    """Deck lines of a gated tone of peak EMF emf_v at source_node, and the step bound.

    Node tonegate is the gate (0 or 1), node stepmark holds a breakpoint every
    STEP_S while a window is read, and neither loads the circuit.
    """
    starts = _starts(starts_s)
    if not emf_v > 0:
        raise MeasureError(f"tone EMF {emf_v!r} must be positive")
    gate = ["0 0"]
    marks = ["0 0"]
    for start in starts:
        stop = window_span(start)[1]
        gate += [f"{start:.12g} 0", f"{start + RAMP_S:.12g} 1",
                 f"{stop:.12g} 1", f"{stop + RAMP_S:.12g} 0"]
        count = int(round((stop - start) / STEP_S))
        marks += [f"{start + index * STEP_S:.12g} {1e-3 * (index % 2):g}" for index in range(count + 1)]
    return (f"vtonegate  tonegate  0  pwl({' '.join(gate)})\n"
            f"rtonegate  tonegate  0  1k\n"
            f"btone      {source_node}  0  v = {emf_v:.10g} * v(tonegate)"
            f" * sin({2 * np.pi * frequency_hz:.12g} * time)\n"
            f"vstepmark  stepmark  0  pwl({' '.join(marks)})\n"
            f"rstepmark  stepmark  0  1k\n")


def window_amplitudes(time_s, values, starts_s, frequency_hz=FREQUENCY_HZ):
    """Peak tone amplitude read in each window of a record."""
    starts = _starts(starts_s)
    time = np.asarray(time_s, dtype=float)
    signal = np.asarray(values, dtype=float)
    if time.shape != signal.shape or time.ndim != 1:
        raise MeasureError("time and values must be two series of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("record times fall")
    amplitudes = []
    count = int(round(WINDOW_S / STEP_S))
    for start in starts:
        begin, end = window_span(start)
        if time[0] > begin or time[-1] < end:
            raise MeasureError(f"the record does not cover the window at {start:g} s")
        inside = (time >= begin - 0.5 * STEP_S) & (time <= end + 0.5 * STEP_S)
        if np.count_nonzero(inside) < count:
            raise MeasureError(f"the window at {start:g} s holds too few points")
        grid = begin + STEP_S * np.arange(1, count + 1)
        samples = np.interp(grid, time[inside], signal[inside])
        amplitudes.append(tone_amplitudes(grid, samples, [frequency_hz], WINDOW_S)[0])
    return amplitudes


def settling_time(delays_s, gains_db, final_db, tolerance_db):
    """Delay of the first window from which every later window is within tolerance of final_db.

    The windows are sampled, so the true settling time lies between the
    returned delay and the window before it. A record whose last window is
    still outside the tolerance has not settled, and fails.
    """
    delays = np.asarray(delays_s, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if delays.ndim != 1 or delays.shape != gains.shape or delays.size < 2:
        raise MeasureError("settling needs two windows or more, a delay for each gain")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(gains)) and np.isfinite(final_db)):
        raise MeasureError("a delay, gain or final gain is not finite")
    if np.any(np.diff(delays) <= 0):
        raise MeasureError("window delays must rise")
    if not tolerance_db > 0:
        raise MeasureError(f"tolerance {tolerance_db!r} must be positive")
    outside = np.abs(gains - final_db) > tolerance_db
    if outside[-1]:
        raise MeasureError(f"the last window is {gains[-1] - final_db:+.3f} dB from the final gain")
    late = np.nonzero(outside)[0]
    return float(delays[0] if late.size == 0 else delays[late[-1] + 1])
