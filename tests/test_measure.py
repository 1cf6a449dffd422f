# ==============================================================================
# test_measure.py  tests of the bench measurements and readers
# ==============================================================================

import math

import numpy as np
import pytest

from komet_lna.measure import (MeasureError, mu_factor, noise_figure_db, read_figures,
                               read_wrdata, worst_in_band)

# Matched 6 dB T attenuator in 50 ohm: series arms 50/3, shunt arm 200/3.
ATTENUATOR = """\
r1 in  mid 16.6667
r2 mid 0   66.6667
r3 mid out 16.6667
"""

# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def test_noise_figure_of_attenuator_by_hand():
    # Output noise of a matched loss L = 4 at 290 K into 50 ohm is
    # kT 50 (1 - 1/L), gain from source voltage to output is 1/4, so
    # inoise^2 = 16 kT 50 (3/4) = 3 (4 kT 50) and F = 4.
    inoise = 1.54994e-9
    assert noise_figure_db(inoise) == pytest.approx(6.0206, abs=1e-3)


def test_noise_figure_vectorised():
    figure = noise_figure_db(np.array([0.0, 1.54994e-9, 0.894855e-9]))
    assert isinstance(figure, np.ndarray)
    assert figure == pytest.approx([0.0, 6.0206, 3.0103], abs=1e-3)


def test_noise_figure_source_and_temperature():
    # the same density against 100 ohm, or against 50 ohm at 580 K, is F = 2.5
    assert noise_figure_db(1.54994e-9, source_ohm=100.0) == pytest.approx(3.9794, abs=1e-3)
    assert noise_figure_db(1.54994e-9, temp_k=580.0) == pytest.approx(3.9794, abs=1e-3)


@pytest.mark.parametrize("inoise", [-1e-9, math.nan, math.inf, [1e-9, -1e-9], [1e-9, math.nan],
                                    "1e-9", 1e-9 + 0j, None])
def test_noise_figure_refusals(inoise):
    with pytest.raises(MeasureError):
        noise_figure_db(inoise)


def test_noise_figure_of_attenuator_from_ngspice(run_ngspice, tmp_path):
    # The source and termination are noiseless and .temp puts the attenuator
    # at 290 K, so NF equals the 6.02 dB loss.
    run_ngspice(f"""6 dB attenuator noise figure
.temp 16.85
vs src 0 dc 0 ac 1
rs src in  50 noisy=0
{ATTENUATOR}rl out 0   50 noisy=0
.control
set num_threads=1
noise v(out) vs lin 5 2.40g 2.48g
setplot noise1
wrdata {tmp_path}/noise.txt inoise_spectrum
.endc
.end
""")
    data = read_wrdata(tmp_path / "noise.txt", ["inoise_spectrum"])
    assert data["frequency"] == pytest.approx([2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9])
    assert data["inoise_spectrum"].dtype == float
    assert noise_figure_db(data["inoise_spectrum"]) == pytest.approx([6.02] * 5, abs=0.05)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def test_mu_of_matched_attenuator():
    assert mu_factor(0, 0.5, 0.5, 0) == pytest.approx(4.0)


def test_mu_of_unilateral_amplifier():
    # unilateral mu is 1 / |S22|, so input and output must not be swapped
    assert mu_factor(0.5, 0, 3, 0.5) == pytest.approx(2.0)
    assert mu_factor(0.5, 0, 3, 0.25) == pytest.approx(4.0)
    assert mu_factor(0.25, 0, 3, 0.5) == pytest.approx(2.0)


def test_mu_needs_conjugate():
    # S11 = S22 = 0.5j, S12 = S21 = 0.5: Delta = -0.5, |S22 - Delta conj(S11)| = 0.25,
    # mu = 0.75 / 0.5. Without the conjugate it would be 0.75.
    assert mu_factor(0.5j, 0.5, 0.5, 0.5j) == pytest.approx(1.5)


def test_mu_of_negative_resistance_port():
    # S11 = 1.5 is a -250 ohm input: Delta = 0.3, mu = -1.25 / 0.25
    mu = mu_factor(1.5, 0, 1, 0.2)
    assert mu < 1
    assert mu == pytest.approx(-5.0)


def test_mu_vectorised():
    mu = mu_factor(np.array([0, 0.5, 0.5j, 1.5]), np.array([0.5, 0, 0.5, 0]),
                   np.array([0.5, 3, 0.5, 1]), np.array([0, 0.5, 0.5j, 0.2]))
    assert isinstance(mu, np.ndarray) and mu.dtype == float
    assert mu == pytest.approx([4.0, 2.0, 1.5, -5.0])


def test_mu_refuses_non_finite():
    with pytest.raises(MeasureError):
        mu_factor([0, math.nan], 0.5, 0.5, 0)


# ------------------------------------------------------------------------------
# Worst in band
# ------------------------------------------------------------------------------

BAND_FREQ_HZ = [2.39e9, 2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9, 2.49e9]
BAND_S11_DB  = [  -2.0, -11.0,  -9.5, -14.0, -12.0, -10.5,   -3.0]


def test_worst_in_band_both_orders():
    assert worst_in_band(BAND_FREQ_HZ, BAND_S11_DB, 2.40e9, 2.48e9) == -9.5
    assert worst_in_band(BAND_FREQ_HZ[::-1], BAND_S11_DB[::-1], 2.40e9, 2.48e9) == -9.5


def test_worst_in_band_edges_included():
    values = [-2.0, -8.0, -9.5, -14.0, -12.0, -7.0, -3.0]
    assert worst_in_band(BAND_FREQ_HZ, values, 2.40e9, 2.48e9) == -7.0
    assert worst_in_band(BAND_FREQ_HZ[:-2], values[:-2], 2.40e9, 2.48e9) == -8.0


def test_worst_in_band_ignores_points_just_outside():
    freq = [2.3999e9, 2.40e9, 2.48e9, 2.4801e9]
    assert worst_in_band(freq, [5.0, -10.0, -11.0, 6.0], 2.40e9, 2.48e9) == -10.0
    assert worst_in_band(freq, [math.nan, -10.0, -11.0, math.inf], 2.40e9, 2.48e9) == -10.0


def test_worst_in_band_refusals():
    with pytest.raises(MeasureError, match="no point"):
        worst_in_band([2.30e9, 2.50e9], [-10.0, -11.0], 2.40e9, 2.48e9)
    with pytest.raises(MeasureError, match="no point"):
        worst_in_band([], [], 2.40e9, 2.48e9)
    with pytest.raises(MeasureError, match="frequencies"):
        worst_in_band(BAND_FREQ_HZ, BAND_S11_DB[:-1], 2.40e9, 2.48e9)
    with pytest.raises(MeasureError, match="not finite"):
        worst_in_band([2.40e9, 2.44e9], [-10.0, math.nan], 2.40e9, 2.48e9)
    with pytest.raises(MeasureError):
        worst_in_band([2.40e9, 2.44e9], [-10.0 + 1j, -11.0], 2.40e9, 2.48e9)


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------
# wrdata_sp_attenuator.txt holds S_2_1, db(S_2_1) and S_1_1 of the 6 dB T
# attenuator from 2.40 to 2.48 GHz, as ngspice-45 wrote it. The garbled and
# short-line files are copies of it with one field damaged or cut.

def check_attenuator(data):
    assert data["frequency"] == pytest.approx(np.linspace(2.40e9, 2.48e9, 5))
    assert data["frequency"].dtype == float
    assert data["S_2_1"].dtype == complex
    assert data["S_2_1"] == pytest.approx([0.5] * 5, abs=1e-5)
    assert data["db(S_2_1)"].dtype == float
    assert data["db(S_2_1)"] == pytest.approx([-6.0206] * 5, abs=1e-3)
    assert np.abs(data["S_1_1"]) == pytest.approx([0.0] * 5, abs=1e-5)


def test_read_wrdata_stored_file(cases):
    check_attenuator(read_wrdata(cases / "wrdata_sp_attenuator.txt", ["S_2_1", "db(S_2_1)", "S_1_1"]))


def test_read_wrdata_from_ngspice(run_ngspice, tmp_path):
    # Reflection in quadrature tells a swapped real and imaginary part:
    # a 50 ohm series inductor at 2.44 GHz on a 50 ohm port.
    run_ngspice(f"""S-parameters for wrdata
vin in 0 dc 0 ac 1 portnum 1 z0 50
{ATTENUATOR}vout out 0 dc 0 ac 0 portnum 2 z0 50
vref ref 0 dc 0 ac 1 portnum 3 z0 50
lref ref term {50 / (2 * math.pi * 2.44e9)}
rterm term 0 50
.control
set num_threads=1
sp lin 5 2.40g 2.48g
wrdata {tmp_path}/mixed.txt S_2_1 db(S_2_1) S_1_1
wrdata {tmp_path}/reflection.txt S_3_3
.endc
.end
""")
    check_attenuator(read_wrdata(tmp_path / "mixed.txt", ["S_2_1", "db(S_2_1)", "S_1_1"]))

    # Z = 50 + 50j gives S = j / (2 + j) = 0.2 + 0.4j
    reflection = read_wrdata(tmp_path / "reflection.txt", "S_3_3")
    assert reflection["S_3_3"][2] == pytest.approx(0.2 + 0.4j, abs=1e-6)


def test_read_wrdata_real_vectors(cases, tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(" 0.0  1.0  0.0  -1.0\n 1.0e-9  2.0  1.0e-9  -2.0\n")
    data = read_wrdata(path, ["v(a)", "v(b)"], scale="time")
    assert data["time"] == pytest.approx([0.0, 1e-9])
    assert data["v(a)"] == pytest.approx([1.0, 2.0])
    assert data["v(b)"] == pytest.approx([-1.0, -2.0])


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "none.txt", ["S_2_1"])


@pytest.mark.parametrize("name, message", [
    ("wrdata_empty.txt", "empty file"),
    ("wrdata_garbled.txt", r"wrdata_garbled.txt:3: field 2 is not a number: '4.999q9750e-01'"),
    ("wrdata_short_line.txt", r"wrdata_short_line.txt:5: 5 fields, the other lines have 8"),
])
def test_read_wrdata_damaged_file(cases, name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(cases / name, ["S_2_1", "db(S_2_1)", "S_1_1"])


@pytest.mark.parametrize("vectors", [
    ["S_2_1", "db(S_2_1)"],                     # more columns than two vectors fill
    ["S_2_1", "db(S_2_1)", "S_1_1", "S_2_2"],   # four real vectors fit 8 columns, but not the scale copies
])
def test_read_wrdata_wrong_column_count(cases, vectors):
    with pytest.raises(MeasureError, match="wrdata_sp_attenuator.txt"):
        read_wrdata(cases / "wrdata_sp_attenuator.txt", vectors)


def test_read_wrdata_refuses_ambiguous_layout(tmp_path):
    # real then complex, or complex with the scale as its imaginary part then real
    path = tmp_path / "ambiguous.txt"
    path.write_text(" 1.0  5.0  1.0  1.0  7.0\n 2.0  6.0  2.0  2.0  8.0\n")
    with pytest.raises(MeasureError, match="more than one layout"):
        read_wrdata(path, ["v(a)", "v(b)"])


def test_read_wrdata_refuses_header(cases, tmp_path):
    path = tmp_path / "named.txt"
    header = " frequency  S_2_1  S_2_1  frequency  db(S_2_1)  frequency  S_1_1  S_1_1\n"
    path.write_text(header + (cases / "wrdata_sp_attenuator.txt").read_text())
    with pytest.raises(MeasureError, match="named.txt:1: field 1 is not a number: 'frequency'"):
        read_wrdata(path, ["S_2_1", "db(S_2_1)", "S_1_1"])


def test_read_wrdata_refuses_clashing_names(cases):
    with pytest.raises(MeasureError, match="clash"):
        read_wrdata(cases / "wrdata_sp_attenuator.txt", ["S_2_1", "S_2_1", "S_1_1"])


# ------------------------------------------------------------------------------
# Echoed figures
# ------------------------------------------------------------------------------

LOG = """\
Note: Compatibility modes selected: hs a
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 1
gain_db = 1.420000e+01
tdiff               =  7.354337e-10 targ=  2.235434e-09 trig=  1.500000e-09
 .meas tran bad when v(out)=5 failed!
v(out) = -2.5
Total analysis time (seconds) = 0.00229261
Stack = 0 bytes.
"""


def test_read_figures():
    assert read_figures(LOG) == {"gain_db": 14.2, "tdiff": 7.354337e-10, "v(out)": -2.5}


@pytest.mark.parametrize("line", ["gain_db = 14.2x", "gain_db = failed",
                                  "s21 = 9.998429e-01,-1.25346e-02", "nf_db = nan"])
def test_read_figures_garbled_value(line):
    with pytest.raises(MeasureError, match="line 4"):
        read_figures(LOG.replace("gain_db = 1.420000e+01", line))


def test_read_figures_repeated_name():
    with pytest.raises(MeasureError, match="twice"):
        read_figures(LOG + "gain_db = 14.3\n")
