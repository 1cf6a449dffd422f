# ==============================================================================
# linearity.py  tone amplitudes, compression point and intercept point
# ==============================================================================

import numpy as np

from komet_lna.measure import MeasureError

WATT_DBM = 30.0


def _finite_series(name, values):
    array = np.asarray(values)
    if array.dtype.kind not in "iuf":
        raise MeasureError(f"{name} must be real numbers, not {array.dtype}")
    array = array.astype(float)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def _positive(name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise MeasureError(f"{name} must be a number, not {value!r}")
    if not (np.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive and finite, not {value!r}")
    return float(value)


# ------------------------------------------------------------------------------
# Power and amplitude
# ------------------------------------------------------------------------------

def available_dbm(emf_v, source_ohm=50.0):
    """Power available from a source of peak EMF emf_v and resistance source_ohm."""
    emf = _positive("source EMF", emf_v)
    return 10.0 * np.log10(emf**2 / (8.0 * _positive("source resistance", source_ohm))) + WATT_DBM


def source_emf(power_dbm, source_ohm=50.0):
    """Peak EMF that makes power_dbm available from source_ohm."""
    if not np.isfinite(power_dbm):
        raise MeasureError(f"available power {power_dbm!r} is not finite")
    watts = 10.0 ** ((power_dbm - WATT_DBM) / 10.0)
    return float(np.sqrt(8.0 * _positive("source resistance", source_ohm) * watts))


def load_dbm(amplitude_v, load_ohm=50.0):
    """Power of a sine of peak amplitude amplitude_v across load_ohm."""
    amplitude = _positive("amplitude", amplitude_v)
    return 10.0 * np.log10(amplitude**2 / (2.0 * _positive("load resistance", load_ohm))) + WATT_DBM


# ------------------------------------------------------------------------------
# Tone amplitude
# ------------------------------------------------------------------------------
# A plain DFT over the last window_s of a record on a uniform grid. The window
# must hold a whole number of samples and of periods of every tone asked for,
# so that no tone leaks into another's bin.

def tone_amplitudes(time_s, values, frequencies_hz, window_s):
    """Peak amplitude of each tone over the last window_s of the record."""
    time = _finite_series("time", time_s)
    signal = _finite_series("values", values)
    if time.shape != signal.shape:
        raise MeasureError(f"{time.size} time points for {signal.size} values")
    if time.size < 3:
        raise MeasureError(f"{time.size} time points are too few for a DFT")
    window = _positive("window", window_s)

    steps = np.diff(time)
    step = float(np.mean(steps))
    # Written times carry eight to ten digits, so the steps of a uniform grid
    # read up to 1e-4 of a step apart.
    if not (step > 0 and np.all(np.abs(steps - step) <= 1e-3 * step)):
        raise MeasureError("time points are not on a uniform grid")

    count = int(round(window / step))
    if abs(count * step - window) > 1e-3 * step:
        raise MeasureError(f"window {window:g} s is not a whole number of {step:g} s steps")
    if count > time.size:
        raise MeasureError(f"window {window:g} s is longer than the record")

    in_window = time[-count:]
    samples = signal[-count:]
    amplitudes = []
    for frequency in np.atleast_1d(frequencies_hz):
        frequency = _positive("tone frequency", frequency)
        periods = frequency * window
        if abs(periods - round(periods)) > 1e-6 * max(periods, 1.0):
            raise MeasureError(f"window {window:g} s holds {periods:.6g} periods of {frequency:g} Hz")
        if frequency >= 0.5 / step:
            raise MeasureError(f"{frequency:g} Hz is above the Nyquist frequency of a {step:g} s grid")
        phasor = np.exp(-2j * np.pi * frequency * in_window)
        amplitudes.append(float(2.0 * abs(np.mean(samples * phasor))))
    return amplitudes


# ------------------------------------------------------------------------------
# Input 1 dB compression point
# ------------------------------------------------------------------------------

def input_p1db(input_dbm, gain_db):
    """Input power at which the gain has fallen 1 dB below the gain at the lowest input.

    The gain is interpolated linearly in dB between the two levels that
    bracket the first fall of 1 dB.
    """
    power = _finite_series("input power", input_dbm)
    gain = _finite_series("gain", gain_db)
    if power.shape != gain.shape:
        raise MeasureError(f"{power.size} input levels for {gain.size} gains")
    if power.size < 3:
        raise MeasureError("a compression sweep needs three levels or more")
    order = np.argsort(power)
    power, gain = power[order], gain[order]
    if np.any(np.diff(power) <= 0):
        raise MeasureError("input levels repeat")

    target = gain[0] - 1.0
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasureError(f"the gain never falls 1 dB up to {power[-1]:g} dBm")
    upper = below[0]
    lower = upper - 1
    share = (gain[lower] - target) / (gain[lower] - gain[upper])
    return float(power[lower] + share * (power[upper] - power[lower]))


# ------------------------------------------------------------------------------
# Third-order intercept
# ------------------------------------------------------------------------------

def intercept(input_dbm, fundamental_dbm, im3_dbm, im3_slope_tolerance=0.3,
              fundamental_slope_tolerance=0.1):
    """Input third-order intercept of one side of a two-tone test.

    Lines of slope 1 and 3 are fitted to the fundamental and IM3 output
    powers (dBm) against the input power of one tone, and their crossing is
    returned with the IM3 and fundamental slopes of a free fit. A slope
    outside its tolerance means that the levels are not small-signal, or that
    IM3 is at the numerical floor, and raises.
    """
    power = _finite_series("input power", input_dbm)
    fundamental = _finite_series("fundamental power", fundamental_dbm)
    im3 = _finite_series("IM3 power", im3_dbm)
    if not power.shape == fundamental.shape == im3.shape:
        raise MeasureError(f"{power.size} input levels for {fundamental.size} fundamentals "
                           f"and {im3.size} IM3 products")
    if power.size < 2:
        raise MeasureError("an intercept needs two levels or more")
    if np.ptp(power) < 1.0:
        raise MeasureError("input levels must span 1 dB or more")

    im3_slope = float(np.polyfit(power, im3, 1)[0])
    fundamental_slope = float(np.polyfit(power, fundamental, 1)[0])
    if abs(im3_slope - 3.0) > im3_slope_tolerance:
        raise MeasureError(f"IM3 slope {im3_slope:.3f} is not 3")
    if abs(fundamental_slope - 1.0) > fundamental_slope_tolerance:
        raise MeasureError(f"fundamental slope {fundamental_slope:.3f} is not 1")

    iip3 = float(np.mean(power + (fundamental - im3) / 2.0))
    return iip3, im3_slope, fundamental_slope


def clear_of_floor(products_dbm, floor_dbm, margin_db):
    """Least margin of the products over the highest floor reading; raises below margin_db."""
    products = _finite_series("product power", products_dbm)
    floor = _finite_series("floor power", floor_dbm)
    least = float(np.min(products) - np.max(floor))
    if least < margin_db:
        raise MeasureError(f"a product stands {least:.1f} dB above the numerical floor, "
                           f"not {margin_db:g} dB")
    return least


def two_tone_iip3(input_dbm, lower_dbm, upper_dbm, lower_im3_dbm, upper_im3_dbm):
    """The lower of the two sides' intercepts, as (iip3_dbm, im3_slope, fundamental_slope).

    lower_dbm and upper_dbm are the output powers of the tones f1 < f2,
    lower_im3_dbm is at 2 f1 - f2 and upper_im3_dbm at 2 f2 - f1.
    """
    lower = intercept(input_dbm, lower_dbm, lower_im3_dbm)
    upper = intercept(input_dbm, upper_dbm, upper_im3_dbm)
    return lower if lower[0] <= upper[0] else upper
