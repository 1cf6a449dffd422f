# ==============================================================================
# model.py  noisy two-port model of the komet-lna macro
# ==============================================================================
# The macro is a cascade of two-ports, each with its noise as the ABCD
# correlation matrix of a series voltage and a shunt current at its input:
#
#   DC block - pad - junctions - Lg - Rg - core - Ld - buffer
#
# The lumped parts are written from their equations. The junctions, the core
# (lna_amp with Ls, biased by the DAC) and the buffer come from block runs at
# the corner (komet_lna/blocks.py).

import math
from dataclasses import dataclass

import numpy as np
import skrf

from komet_lna.measure import worst_in_band

BOLTZMANN = 1.380649e-23    # J/K
T0_K      = 290.0           # noise figure reference
KELVIN    = 273.15

FREQUENCY_HZ = 2.44e9
BAND_HZ      = (2.40e9, 2.48e9)
Z0_OHM       = 50.0

# A source-pull fit whose points miss the two-port law by more than this,
# relative to the readings, is refused.
SOURCE_PULL_RESIDUAL_MAX = 1e-3


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Lumped:
    """The parts of the macro that are not drawn, and the bench's DC block."""
    pad_f:     float
    lg_h:      float
    rg_ohm:    float
    ls_h:      float
    ld_h:      float
    q:         float
    q_hz:      float
    block_f:   float = 22e-12


@dataclass(frozen=True)
class BlockRuns:
    """Small-signal and noise parameters of the drawn blocks at one bias.

    Admittances are in S, noise correlation matrices in V^2/Hz, VA/Hz and
    A^2/Hz (one-sided), all against frequency.
    """
    frequency_hz:    np.ndarray
    temp_c:          float
    junction_y:      np.ndarray     # shunt admittance of both junctions
    junction_noise:  np.ndarray     # their shunt noise current, A^2/Hz
    core_y:          np.ndarray     # lna_amp with Ls, GATE to DRAIN
    core_noise:      np.ndarray     # ABCD correlation matrix
    buffer_y:        np.ndarray     # lna_buffer, IN to OUT
    buffer_noise:    np.ndarray
    core_ma:         float = math.nan
    gate_v:          float = math.nan

    @property
    def temp_k(self):
        return self.temp_c + KELVIN


# ------------------------------------------------------------------------------
# Elements
# ------------------------------------------------------------------------------

def _frequency(frequency_hz):
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if frequency_hz.ndim != 1 or frequency_hz.size == 0 or not np.all(frequency_hz > 0):
        raise ModelError("frequencies must be a non-empty list of positive values")
    return skrf.Frequency.from_f(frequency_hz, unit="hz")


def _noisy(network, noise):
    noise = np.asarray(noise, dtype=complex)
    if noise.shape != (len(network.f), 2, 2) or not np.all(np.isfinite(noise)):
        raise ModelError(f"noise matrix of shape {noise.shape} does not fit {len(network.f)} frequencies")
    network.noise = noise
    network.noise_freq = network.frequency
    return network


def series(frequency_hz, impedance, temp_k):
    """Series impedance with the thermal noise of its real part, 4kT Re(Z)."""
    frequency = _frequency(frequency_hz)
    impedance = np.broadcast_to(np.asarray(impedance, dtype=complex), frequency.f.shape)
    abcd = np.zeros((len(frequency.f), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 0, 1] = impedance
    noise = np.zeros_like(abcd)
    noise[:, 0, 0] = 4 * BOLTZMANN * temp_k * impedance.real
    return _noisy(skrf.Network(frequency=frequency, a=abcd, z0=Z0_OHM), noise)


def shunt(frequency_hz, admittance, temp_k, noise_current=None):
    """Shunt admittance, with 4kT Re(Y) of current noise unless one is given."""
    frequency = _frequency(frequency_hz)
    admittance = np.broadcast_to(np.asarray(admittance, dtype=complex), frequency.f.shape)
    if noise_current is None:
        noise_current = 4 * BOLTZMANN * temp_k * admittance.real
    abcd = np.zeros((len(frequency.f), 2, 2), dtype=complex)
    abcd[:, 0, 0] = abcd[:, 1, 1] = 1
    abcd[:, 1, 0] = admittance
    noise = np.zeros_like(abcd)
    noise[:, 1, 1] = np.broadcast_to(noise_current, frequency.f.shape)
    return _noisy(skrf.Network(frequency=frequency, a=abcd, z0=Z0_OHM), noise)


def two_port(frequency_hz, admittance, noise):
    """A block from its Y-parameters and its ABCD noise correlation matrix."""
    frequency = _frequency(frequency_hz)
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.shape != (len(frequency.f), 2, 2) or not np.all(np.isfinite(admittance)):
        raise ModelError(f"Y-parameters of shape {admittance.shape} do not fit "
                         f"{len(frequency.f)} frequencies")
    return _noisy(skrf.Network(frequency=frequency, y=admittance, z0=Z0_OHM), noise)


def inductor_impedance(frequency_hz, inductance_h, q, q_hz):
    """L with the series loss 2 pi f0 L / Q of the macro's lumped inductors."""
    loss_ohm = 2 * math.pi * q_hz * inductance_h / q
    return loss_ohm + 2j * math.pi * np.asarray(frequency_hz) * inductance_h


# ------------------------------------------------------------------------------
# Noise parameters from source pull
# ------------------------------------------------------------------------------
# With a noiseless source of impedance Zs, the noise referred to the source's
# EMF is |u + i Zs|^2 = Cuu + |Zs|^2 Cii + 2 Re(Cui) Rs + 2 Im(Cui) Xs, which
# is linear in the four real unknowns. Four or more impedances fix them.

def noise_from_source_pull(source_impedance, input_noise):
    """ABCD correlation matrix from input-referred noise at several source impedances.

    source_impedance and input_noise (V^2/Hz) have one row a source and one
    column a frequency.
    """
    impedance = np.atleast_2d(np.asarray(source_impedance, dtype=complex))
    readings = np.atleast_2d(np.asarray(input_noise, dtype=float))
    if impedance.shape != readings.shape:
        raise ModelError(f"{impedance.shape} source impedances for {readings.shape} readings")
    if impedance.shape[0] < 4:
        raise ModelError(f"{impedance.shape[0]} source impedances cannot fix four noise parameters")
    if not (np.all(np.isfinite(impedance)) and np.all(np.isfinite(readings))):
        raise ModelError("a source impedance or noise reading is not finite")
    if np.any(readings <= 0):
        raise ModelError("a noise reading is not positive")

    noise = np.zeros((impedance.shape[1], 2, 2), dtype=complex)
    for column in range(impedance.shape[1]):
        zs = impedance[:, column]
        terms = np.stack([np.ones(len(zs)), abs(zs) ** 2, 2 * zs.real, 2 * zs.imag], axis=1)
        scale = readings[:, column].max()
        solution = np.linalg.lstsq(terms, readings[:, column] / scale, rcond=None)[0] * scale
        residual = np.linalg.norm(terms @ solution - readings[:, column]) / np.linalg.norm(readings[:, column])
        if residual > SOURCE_PULL_RESIDUAL_MAX:
            raise ModelError(f"source-pull readings miss the two-port law by {residual:.2g} "
                             f"(allowed {SOURCE_PULL_RESIDUAL_MAX:g})")
        voltage, current, cross_real, cross_imag = solution
        cross = cross_real + 1j * cross_imag
        if voltage < 0 or current < 0 or abs(cross) ** 2 > voltage * current * (1 + 1e-6):
            raise ModelError("source-pull readings give a noise correlation matrix that is not physical")
        noise[column] = [[voltage, cross], [np.conj(cross), current]]
    return noise


def input_noise(noise, source_impedance):
    """Noise referred to the source's EMF, V^2/Hz, for an ABCD correlation matrix."""
    noise = np.asarray(noise, dtype=complex)
    zs = np.asarray(source_impedance, dtype=complex)
    return (noise[..., 0, 0].real + abs(zs) ** 2 * noise[..., 1, 1].real
            + 2 * (noise[..., 0, 1] * np.conj(zs)).real)


# ------------------------------------------------------------------------------
# Macro
# ------------------------------------------------------------------------------

def macro(runs, lumped, lossless_junctions=False):
    """The macro from the bench's source to its 50 ohm load, as one noisy two-port.

    With lossless_junctions, the junctions are their own susceptance with no
    conductance and no noise, as in the stretch row's comparison.
    """
    frequency = runs.frequency_hz
    omega = 2 * math.pi * np.asarray(frequency)
    temp = runs.temp_k

    if lossless_junctions:
        junctions = shunt(frequency, 1j * np.imag(runs.junction_y), temp, noise_current=0.0)
    else:
        junctions = shunt(frequency, runs.junction_y, temp, noise_current=runs.junction_noise)

    stages = [
        series(frequency, 1 / (1j * omega * lumped.block_f), temp),
        shunt(frequency, 1j * omega * lumped.pad_f, temp),
        junctions,
        series(frequency, inductor_impedance(frequency, lumped.lg_h, lumped.q, lumped.q_hz), temp),
        series(frequency, lumped.rg_ohm, temp),
        two_port(frequency, runs.core_y, runs.core_noise),
        shunt(frequency, 1 / inductor_impedance(frequency, lumped.ld_h, lumped.q, lumped.q_hz), temp),
        two_port(frequency, runs.buffer_y, runs.buffer_noise),
    ]
    network = stages[0]
    for stage in stages[1:]:
        network = network ** stage
    return network


def noise_figure_db(network, source_ohm=Z0_OHM):
    """Two-port noise figure at 290 K from a resistive source, dB.

    F = 1 + |u + i Rs|^2 / (4 k T0 Rs), from the network's own correlation
    matrix, so that a noiseless network reads exactly 0 dB.
    """
    factor = 1 + input_noise(network.noise, source_ohm) / (4 * BOLTZMANN * T0_K * source_ohm)
    if not np.all(np.isfinite(factor)) or np.any(factor < 1 - 1e-9):
        raise ModelError("noise factor is not finite or below 1")
    return 10 * np.log10(np.maximum(factor, 1.0))


def _at(frequency_hz, values, target_hz=FREQUENCY_HZ):
    index = int(np.argmin(abs(np.asarray(frequency_hz) - target_hz)))
    if abs(frequency_hz[index] - target_hz) > 1e6:
        raise ModelError(f"no point at {target_hz / 1e9:g} GHz")
    return float(values[index])


def figures(runs, lumped):
    """S21 and NF at 2.44 GHz, worst S11 from 2.40 to 2.48 GHz, and the junctions' NF penalty."""
    frequency = np.asarray(runs.frequency_hz)
    network = macro(runs, lumped)
    lossless = macro(runs, lumped, lossless_junctions=True)
    nf_db = _at(frequency, noise_figure_db(network))
    return {
        "s21_db":        _at(frequency, 20 * np.log10(abs(network.s[:, 1, 0]))),
        "s11_db":        worst_in_band(frequency, 20 * np.log10(abs(network.s[:, 0, 0])), *BAND_HZ),
        "nf_db":         nf_db,
        "nf_penalty_db": nf_db - _at(frequency, noise_figure_db(lossless)),
    }



def s21_db(runs, lumped):
    """S21 at 2.44 GHz alone, which needs no noise parameters."""
    network = macro(runs, lumped)
    return _at(runs.frequency_hz, 20 * np.log10(abs(network.s[:, 1, 0])))
