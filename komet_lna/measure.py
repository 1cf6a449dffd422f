# ==============================================================================
# measure.py  RF measurements and ngspice output readers
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23    # J/K


class MeasureError(ValueError):
    pass


def _real_array(name, values):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must be real numbers, not {array.dtype}")
    return array.astype(float)


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def noise_figure_db(inoise, source_ohm=50.0, temp_k=290.0):
    """Two-port noise figure from ngspice's input-referred noise density.

    The .noise run must have a noiseless source resistor and termination
    (noisy=0), so that inoise holds the two-port's own noise only.
    """
    density = _real_array("input-referred noise", inoise)
    if not np.all(np.isfinite(density)):
        raise MeasureError("input-referred noise is not finite")
    if np.any(density < 0):
        raise MeasureError("input-referred noise is negative")
    if not (source_ohm > 0 and temp_k > 0):
        raise MeasureError("source resistance and temperature must be positive")

    source_noise = 4.0 * BOLTZMANN * temp_k * source_ohm
    figure_db = 10.0 * np.log10(1.0 + density**2 / source_noise)
    return figure_db if figure_db.ndim else float(figure_db)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def mu_factor(s11, s12, s21, s22):
    """Edwards-Sinsky mu, looking into the input port."""
    s11, s12, s21, s22 = np.broadcast_arrays(*(np.asarray(s, dtype=complex)
                                               for s in (s11, s12, s21, s22)))
    if not all(np.all(np.isfinite(s)) for s in (s11, s12, s21, s22)):
        raise MeasureError("S-parameters are not finite")

    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore"):
        mu = (1.0 - np.abs(s11)**2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    return mu if mu.ndim else float(mu)


# ------------------------------------------------------------------------------
# Band limits
# ------------------------------------------------------------------------------

def worst_in_band(freq_hz, values, low_hz, high_hz):
    """Largest value at a frequency from low_hz to high_hz, both included."""
    freq = _real_array("frequency", freq_hz)
    figure = _real_array("values", values)
    if freq.ndim != 1 or freq.shape != figure.shape:
        raise MeasureError(f"{freq.size} frequencies for {figure.size} values")

    in_band = (freq >= low_hz) & (freq <= high_hz)
    if not np.any(in_band):
        raise MeasureError(f"no point from {low_hz:g} to {high_hz:g} Hz")
    if not np.all(np.isfinite(figure[in_band])):
        raise MeasureError(f"a value from {low_hz:g} to {high_hz:g} Hz is not finite")
    return float(np.max(figure[in_band]))


def least_in_band(freq_hz, values, low_hz, high_hz):
    """Smallest value at a frequency from low_hz to high_hz, both included."""
    return -worst_in_band(freq_hz, -_real_array("values", values), low_hz, high_hz)


# ------------------------------------------------------------------------------
# Switch on-resistance
# ------------------------------------------------------------------------------

def on_resistance(time_s, voltage, current, period_s, cycles=4, fraction=0.3):
    """Instantaneous voltage over current of a switch in the last whole cycles.

    Only the points whose current exceeds the given fraction of its peak in
    those cycles are kept, so the zero crossings do not divide by nothing.
    """
    time = _real_array("time", time_s)
    volts = _real_array("voltage", voltage)
    amps = _real_array("current", current)
    if time.ndim != 1 or volts.shape != time.shape or amps.shape != time.shape:
        raise MeasureError(f"{time.size} times for {volts.size} voltages and {amps.size} currents")
    if not all(np.all(np.isfinite(array)) for array in (time, volts, amps)):
        raise MeasureError("time, voltage or current is not finite")
    if not period_s > 0:
        raise MeasureError("the period must be positive")

    whole = min(cycles, math.floor((time[-1] - time[0]) / period_s * (1 + 1e-9)))
    if whole < 1:
        raise MeasureError(f"{time[-1] - time[0]:g} s holds no whole cycle of {period_s:g} s")
    window = time >= time[-1] - whole * period_s
    peak = np.max(np.abs(amps[window]))
    if peak == 0:
        raise MeasureError("the switch carries no current")

    kept = window & (np.abs(amps) > fraction * peak)
    resistance = volts[kept] / amps[kept]
    if np.any(resistance <= 0):
        raise MeasureError("voltage and current have opposite signs")
    return resistance


def switch_on_resistance(rest_path, large_path, period_s):
    """Resting and largest on-resistance of a switch, and their ratio.

    Each file holds `wrdata FILE vds ids` of a transient: the resting value
    is the median over a small signal, the largest is taken over the large
    signal.
    """
    readings = []
    for path in (rest_path, large_path):
        data = read_wrdata(path, ["vds", "ids"], scale="time")
        readings.append(on_resistance(data["time"], data["vds"], data["ids"], period_s))
    rest = float(np.median(readings[0]))
    largest = float(np.max(readings[1]))
    return rest, largest, largest / rest


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------
# wrdata writes each vector as a copy of the scale followed by one column if it
# is real or two (real, imaginary) if it is complex. Every vector of an .ac or
# .sp plot is complex, its scale included, while db() and mag() of them are
# real, so the layout is found from where the copies of the scale lie. The
# benches must write without wr_singlescale and wr_vecnames.

def _wrdata_table(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = text.rstrip().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty file")

    counts = [len(line.split()) for line in lines]
    width = max(set(counts), key=lambda count: (counts.count(count), count))
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, the other lines have {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            field = next(field for field in fields if not _is_number(field))
            raise MeasureError(f"{path}:{number}: field {fields.index(field) + 1} "
                               f"is not a number: {field!r}") from None
    return np.array(rows)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _layouts(table, count):
    """Up to two ways of splitting the columns into blocks that start with the scale."""
    columns = table.shape[1]
    is_scale = [np.array_equal(table[:, column], table[:, 0]) for column in range(columns)]
    found = {}

    def search(start, left):
        if (start, left) not in found:
            if left == 0:
                layouts = [[]] if start == columns else []
            elif not is_scale[start] or not 2 * left <= columns - start <= 3 * left:
                layouts = []
            else:
                layouts = [[width] + rest for width in (2, 3)
                           for rest in search(start + width, left - 1)][:2]
            found[start, left] = layouts
        return found[start, left]

    return search(0, count)


def read_wrdata(path, vectors, scale="frequency"):
    """Vectors from a file of `wrdata PATH v1 v2 ...`, keyed by the given names.

    The scale is returned under its own name. Real vectors come back as float
    arrays and complex ones as complex arrays.
    """
    path = Path(path)
    names = [vectors] if isinstance(vectors, str) else list(vectors)
    if not names:
        raise MeasureError(f"{path}: no vector names given")
    if len(set(names + [scale])) != len(names) + 1:
        raise MeasureError(f"{path}: vector names {names} repeat or clash with the scale {scale!r}")

    table = _wrdata_table(path)
    columns = table.shape[1]
    if not 2 * len(names) <= columns <= 3 * len(names):
        raise MeasureError(f"{path}:1: {columns} columns cannot hold {len(names)} vectors "
                           f"(2 for each real and 3 for each complex vector)")

    layouts = _layouts(table, len(names))
    if len(layouts) != 1:
        reason = "no" if not layouts else "more than one"
        raise MeasureError(f"{path}: {reason} layout of {len(names)} vectors fits "
                           f"the copies of the scale in {columns} columns")

    result = {scale: table[:, 0]}
    start = 0
    for name, width in zip(names, layouts[0]):
        if width == 2:
            result[name] = table[:, start + 1]
        else:
            result[name] = table[:, start + 1] + 1j * table[:, start + 2]
        start += width
    return result


# ------------------------------------------------------------------------------
# Figures echoed by ngspice
# ------------------------------------------------------------------------------
# A figure line is "name = value", as print, echo and .meas write it. The
# trailing "targ=", "trig=", "from=", "to=" or "at=" fields of a .meas line are
# ignored. Other log lines with an equals sign, such as "Doing analysis at
# TEMP = 25", are not figures.

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.#()]*)\s*=\s*(\S+)((?:\s+[A-Za-z]+=\s*\S+)*)\s*$")


def read_figures(text):
    """Every "name = value" line of an ngspice log, as a dict of floats."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = _FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), match.group(2)
        try:
            figure = float(value)
        except ValueError:
            raise MeasureError(f"line {number}: {name} = {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise MeasureError(f"line {number}: {name} = {value} is not finite")
        if name in figures:
            raise MeasureError(f"line {number}: {name} is given twice")
        figures[name] = figure
    return figures
