# ==============================================================================
# test_model.py  known answers of the noisy two-port model
# ==============================================================================

import math

import numpy as np
import pytest
import skrf

from komet_lna import model
from komet_lna.model import BOLTZMANN, T0_K, ModelError

FREQUENCY = np.array([2.40e9, 2.44e9, 2.48e9])
OMEGA = 2 * math.pi * FREQUENCY


def cascade(*stages):
    network = stages[0]
    for stage in stages[1:]:
        network = network ** stage
    return network


def nf_db(network):
    return model.noise_figure_db(network)[1]


def tee_attenuator(loss_db, temp_k):
    """Matched 50 ohm T pad of loss_db."""
    k = 10 ** (loss_db / 20)
    series_ohm = 50 * (k - 1) / (k + 1)
    shunt_ohm = 50 * 2 * k / (k * k - 1)
    return cascade(model.series(FREQUENCY, series_ohm, temp_k),
                   model.shunt(FREQUENCY, 1 / shunt_ohm, temp_k),
                   model.series(FREQUENCY, series_ohm, temp_k))


def amplifier(gain_db, noise_factor):
    """Unilateral amplifier matched to 50 ohm, with its noise as a series voltage alone."""
    # S21 = -25 Y21 for Y11 = Y22 = 1/50 and Y12 = 0
    y21 = -(10 ** (gain_db / 20)) / 25
    admittance = np.array([[[1 / 50, 0], [y21, 1 / 50]]] * len(FREQUENCY), dtype=complex)
    noise = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    noise[:, 0, 0] = 4 * BOLTZMANN * T0_K * 50 * (noise_factor - 1)
    return model.two_port(FREQUENCY, admittance, noise)


# ------------------------------------------------------------------------------
# Lossless and resistive networks
# ------------------------------------------------------------------------------

def test_lossless_matched_network_has_no_noise():
    # C-L-C pi section of 50 ohm reactances: a lumped quarter-wave line at 2.44 GHz
    capacitance = 1 / (2 * math.pi * 2.44e9 * 50)
    inductance = 50 / (2 * math.pi * 2.44e9)
    network = cascade(model.shunt(FREQUENCY, 1j * OMEGA * capacitance, T0_K),
                      model.series(FREQUENCY, 1j * OMEGA * inductance, T0_K),
                      model.shunt(FREQUENCY, 1j * OMEGA * capacitance, T0_K))
    assert abs(network.s[1, 0, 0]) < 1e-9
    assert abs(network.s[1, 1, 0]) == pytest.approx(1.0, abs=1e-9)
    assert np.all(model.noise_figure_db(network) == pytest.approx(0.0, abs=1e-12))


@pytest.mark.parametrize("loss_db", [3.0, 6.0, 10.0])
def test_matched_attenuator_noise_figure_equals_its_loss(loss_db):
    network = tee_attenuator(loss_db, T0_K)
    assert 20 * math.log10(abs(network.s[1, 1, 0])) == pytest.approx(-loss_db, abs=1e-9)
    assert nf_db(network) == pytest.approx(loss_db, abs=1e-6)


def test_attenuator_noise_scales_with_its_temperature():
    # F = 1 + (L - 1) T / T0
    network = tee_attenuator(6.0, 350.0)
    loss = 10 ** 0.6
    assert nf_db(network) == pytest.approx(10 * math.log10(1 + (loss - 1) * 350 / T0_K), abs=1e-6)


# ------------------------------------------------------------------------------
# Cascades
# ------------------------------------------------------------------------------

def test_two_stages_follow_friis_in_both_orders():
    attenuator = tee_attenuator(3.0, T0_K)      # F1 2.0, gain 0.5
    gain = amplifier(14.0, 2.5)                 # F2 2.5, gain 25.1
    first = 10 ** 0.3
    available = 10 ** 1.4
    assert nf_db(attenuator ** gain) == pytest.approx(
        10 * math.log10(first + (2.5 - 1) * first), abs=1e-6)
    assert nf_db(gain ** attenuator) == pytest.approx(
        10 * math.log10(2.5 + (first - 1) / available), abs=1e-6)


def test_shunt_conductance_at_the_source():
    # A shunt G across a 50 ohm source ahead of a noiseless stage: F = 1 + G Rs T / T0
    element = model.shunt(FREQUENCY, 1e-3 + 1j * OMEGA * 100e-15, 320.0)
    assert nf_db(element) == pytest.approx(10 * math.log10(1 + 1e-3 * 50 * 320 / T0_K), abs=1e-6)


# ------------------------------------------------------------------------------
# Noise parameters from source pull
# ------------------------------------------------------------------------------

KNOWN = np.array([[4e-18, 3e-20 - 5e-20j], [3e-20 + 5e-20j, 2e-21]])
IMPEDANCES = np.array([50, 10, 200, 50 + 100j, 50 - 100j], dtype=complex)


def test_source_pull_recovers_a_known_matrix():
    readings = model.input_noise(KNOWN, IMPEDANCES)
    found = model.noise_from_source_pull(IMPEDANCES[:, None], readings[:, None])
    assert found[0] == pytest.approx(KNOWN, rel=1e-9, abs=0)


def test_input_noise_agrees_with_the_noise_parameters_of_scikit_rf():
    # F(Zs) from skrf's Fmin, Rn and Yopt at a complex source, against
    # 1 + |u + i Zs|^2 / (4 k T0 Rs); a conjugated cross term fails here.
    network = skrf.Network(frequency=skrf.Frequency.from_f([2.44e9], unit="hz"),
                           s=np.zeros((1, 2, 2)), z0=50)
    network.noise = KNOWN[None].copy()
    network.noise_freq = network.frequency
    for zs in (50 + 100j, 50 - 100j, 20 + 30j):
        expected = 1 + model.input_noise(KNOWN, zs) / (4 * skrf.constants.K_BOLTZMANN * T0_K * zs.real)
        assert network.nf(zs)[0] == pytest.approx(expected, rel=1e-9)


def test_source_pull_refuses_inconsistent_readings():
    readings = model.input_noise(KNOWN, IMPEDANCES)
    readings[3] *= 1.1
    with pytest.raises(ModelError, match="two-port law"):
        model.noise_from_source_pull(IMPEDANCES[:, None], readings[:, None])


@pytest.mark.parametrize("change", ["three", "nan", "negative", "shape"])
def test_source_pull_refuses_bad_input(change):
    impedances = IMPEDANCES[:, None]
    readings = model.input_noise(KNOWN, IMPEDANCES)[:, None]
    if change == "three":
        impedances, readings = impedances[:3], readings[:3]
    elif change == "nan":
        readings[1] = np.nan
    elif change == "negative":
        readings[2] = -readings[2]
    else:
        readings = readings[:4]
    with pytest.raises(ModelError):
        model.noise_from_source_pull(impedances, readings)


def test_source_pull_refuses_a_correlation_above_one():
    unphysical = np.array([[1e-18, 1e-18], [1e-18, 1e-21]])
    with pytest.raises(ModelError, match="not physical"):
        model.noise_from_source_pull(IMPEDANCES[:, None],
                                     model.input_noise(unphysical, IMPEDANCES)[:, None])


# ------------------------------------------------------------------------------
# Whole macro on synthetic blocks
# ------------------------------------------------------------------------------

LUMPED = model.Lumped(pad_f=161e-15, lg_h=4.5e-9, rg_ohm=0.57, ls_h=0.4e-9, ld_h=4.0e-9,
                      q=10.0, q_hz=2.44e9)


def synthetic_runs(junction_conductance):
    frequency = np.linspace(2.40e9, 2.48e9, 9)
    count = len(frequency)
    junction_y = junction_conductance + 1j * 2 * math.pi * frequency * 140e-15
    core_y = np.array([[[1 / 200 + 3e-3j, -1e-4j], [0.1, 1 / 150]]] * count, dtype=complex)
    core_noise = np.array([KNOWN] * count)
    buffer_y = np.array([[[1e-4 + 1e-3j, 0], [-0.05, 1 / 50]]] * count, dtype=complex)
    buffer_noise = np.array([KNOWN * 3] * count)
    return model.BlockRuns(frequency_hz=frequency, temp_c=25.0,
                           junction_y=junction_y,
                           junction_noise=4 * BOLTZMANN * 298.15 * np.full(count, junction_conductance),
                           core_y=core_y, core_noise=core_noise,
                           buffer_y=buffer_y, buffer_noise=buffer_noise)


def test_junction_loss_term_vanishes_for_lossless_junctions():
    figures = model.figures(synthetic_runs(0.0), LUMPED)
    assert figures["nf_penalty_db"] == pytest.approx(0.0, abs=1e-12)


def test_junction_loss_term_grows_with_the_junction_conductance():
    small = model.figures(synthetic_runs(20e-6), LUMPED)["nf_penalty_db"]
    large = model.figures(synthetic_runs(40e-6), LUMPED)["nf_penalty_db"]
    assert 0 < small < large
    assert large / small == pytest.approx(2.0, rel=0.05)


def test_macro_refuses_blocks_of_another_length():
    runs = synthetic_runs(0.0)
    broken = model.BlockRuns(**{**runs.__dict__, "core_y": runs.core_y[:-1]})
    with pytest.raises(ModelError, match="Y-parameters"):
        model.figures(broken, LUMPED)


# ------------------------------------------------------------------------------
# Whole macro against a hand ABCD product
# ------------------------------------------------------------------------------
# Each stage is written out as its ABCD matrix and its correlation matrix of
# a series voltage and a shunt current at its input. The cascade is the
# matrix product, and the noise moves to the input as C = C1 + A1 C2 A1^H.
# The corner is hot, so that parts at 290 K would read another noise figure.

HOT_C = 85.0
HOT_K = HOT_C + 273.15


def hot_runs():
    frequency = np.linspace(2.40e9, 2.48e9, 9)
    count = len(frequency)
    omega = 2 * math.pi * frequency
    return model.BlockRuns(
        frequency_hz=frequency, temp_c=HOT_C,
        junction_y=1e-3 + 1j * omega * 140e-15,
        junction_noise=np.full(count, 3e-23),
        core_y=np.array([[[1 / 200 + 3e-3j, -1e-4j], [0.1, 1 / 150]]] * count, dtype=complex),
        core_noise=np.array([KNOWN] * count),
        buffer_y=np.array([[[1e-4 + 1e-3j, 0], [-0.05, 1 / 50]]] * count, dtype=complex),
        buffer_noise=np.array([KNOWN * 3] * count))


def hand_series(impedance, temp_k):
    return (np.array([[1, impedance], [0, 1]], dtype=complex),
            np.diag([4 * BOLTZMANN * temp_k * impedance.real, 0]).astype(complex))


def hand_shunt(admittance, noise_current):
    return (np.array([[1, 0], [admittance, 1]], dtype=complex),
            np.diag([0, noise_current]).astype(complex))


def hand_block(y, noise):
    (y11, y12), (y21, y22) = y
    determinant = y11 * y22 - y12 * y21
    return np.array([[-y22 / y21, -1 / y21], [-determinant / y21, -y11 / y21]]), noise


def hand_macro(runs, index, lossless_junctions=False):
    """ABCD matrix and input noise of the macro at one frequency, written out."""
    f = runs.frequency_hz[index]
    omega = 2 * math.pi * f
    temp = HOT_K
    loss_lg = 2 * math.pi * 2.44e9 * 4.5e-9 / 10
    loss_ld = 2 * math.pi * 2.44e9 * 4.0e-9 / 10
    junction_y = runs.junction_y[index]
    if lossless_junctions:
        junctions = hand_shunt(1j * junction_y.imag, 0.0)
    else:
        junctions = hand_shunt(junction_y, runs.junction_noise[index])
    ld_y = 1 / (loss_ld + 1j * omega * 4.0e-9)
    stages = [
        hand_series(1 / (1j * omega * 22e-12), temp),
        hand_shunt(1j * omega * 161e-15, 0.0),
        junctions,
        hand_series(loss_lg + 1j * omega * 4.5e-9, temp),
        hand_series(0.57 + 0j, temp),
        hand_block(runs.core_y[index], runs.core_noise[index]),
        hand_shunt(ld_y, 4 * BOLTZMANN * temp * ld_y.real),
        hand_block(runs.buffer_y[index], runs.buffer_noise[index]),
    ]
    abcd, noise = stages[-1]
    for stage, stage_noise in reversed(stages[:-1]):
        noise = stage_noise + stage @ noise @ stage.conj().T
        abcd = stage @ abcd
    return abcd, noise


def hand_figures(runs, index, lossless_junctions=False):
    (a, b), (c, d) = hand_macro(runs, index, lossless_junctions)[0]
    noise = hand_macro(runs, index, lossless_junctions)[1]
    denominator = a + b / 50 + c * 50 + d
    s = np.array([[(a + b / 50 - c * 50 - d) / denominator, 2 * (a * d - b * c) / denominator],
                  [2 / denominator, (-a + b / 50 - c * 50 + d) / denominator]])
    excess = noise[0, 0].real + 50 ** 2 * noise[1, 1].real + 2 * 50 * noise[0, 1].real
    return s, 10 * math.log10(1 + excess / (4 * BOLTZMANN * T0_K * 50))


def test_macro_matches_the_hand_cascade():
    runs = hot_runs()
    network = model.macro(runs, LUMPED)
    lossless = model.macro(runs, LUMPED, lossless_junctions=True)
    for index in range(len(runs.frequency_hz)):
        s, nf = hand_figures(runs, index)
        assert network.s[index] == pytest.approx(s, rel=1e-9, abs=1e-12)
        assert model.noise_figure_db(network)[index] == pytest.approx(nf, abs=1e-9)
        s, nf = hand_figures(runs, index, lossless_junctions=True)
        assert lossless.s[index] == pytest.approx(s, rel=1e-9, abs=1e-12)
        assert model.noise_figure_db(lossless)[index] == pytest.approx(nf, abs=1e-9)


def test_figures_match_the_hand_cascade():
    runs = hot_runs()
    s = [hand_figures(runs, index)[0] for index in range(9)]
    s11_db = [20 * math.log10(abs(matrix[0, 0])) for matrix in s]
    nf_db = hand_figures(runs, 4)[1]
    nf_lossless_db = hand_figures(runs, 4, lossless_junctions=True)[1]

    # the core is far from reciprocal, so S12 would read 60 dB low
    assert abs(s[4][1, 0]) > 100 * abs(s[4][0, 1])
    assert nf_db - nf_lossless_db > 0.1

    figures = model.figures(runs, LUMPED)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(abs(s[4][1, 0])), abs=1e-9)
    assert model.s21_db(runs, LUMPED) == pytest.approx(figures["s21_db"], abs=1e-12)
    assert figures["s11_db"] == pytest.approx(max(s11_db), abs=1e-9)
    assert figures["nf_db"] == pytest.approx(nf_db, abs=1e-9)
    assert figures["nf_penalty_db"] == pytest.approx(nf_db - nf_lossless_db, abs=1e-9)


@pytest.mark.parametrize("worst", [0, 4, 8])
def test_figures_take_the_worst_s11_anywhere_in_the_band(worst):
    # 0.05 S more of junction susceptance spoils the match at one frequency alone
    runs = hot_runs()
    junction_y = runs.junction_y.copy()
    junction_y[worst] += 0.05j
    runs = model.BlockRuns(**{**runs.__dict__, "junction_y": junction_y})
    s11_db = [20 * math.log10(abs(hand_figures(runs, index)[0][0, 0])) for index in range(9)]
    assert np.argmax(s11_db) == worst
    assert model.figures(runs, LUMPED)["s11_db"] == pytest.approx(s11_db[worst], abs=1e-9)
