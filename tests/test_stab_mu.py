# ==============================================================================
# test_stab_mu.py  mu-factor figures of the stab bench
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from komet_lna.measure import MeasureError, least_in_band

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY_HZ = np.array([10e6, 50e6, 100e6, 1e9, 2.44e9, 10e9])


def write_sparameters(path, s11, s21, s12, s22):
    """A file in the layout of ngspice's wrdata of four complex vectors."""
    columns = []
    for vector in (s11, s21, s12, s22):
        vector = np.broadcast_to(np.asarray(vector, dtype=complex), FREQUENCY_HZ.shape)
        columns += [FREQUENCY_HZ, vector.real, vector.imag]
    np.savetxt(path, np.column_stack(columns), fmt="% .8e")


LOWGAIN_FILES = ("stab_lowgain_code0.txt", "stab_lowgain_code15.txt")


def write_lowgain(folder, s22=(0.25, 0.25)):
    """Low-gain files of unilateral stages, mu 1 / |S22| each."""
    for name, value in zip(LOWGAIN_FILES, s22):
        write_sparameters(folder / name, 0.5, 0.5, 0, value)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "benches/stab_mu.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    return done.returncode, {name: float(value) for name, value in figures.items()}


# ------------------------------------------------------------------------------
# Least value in a band
# ------------------------------------------------------------------------------

def test_least_in_band_both_orders():
    frequency = np.array([1.0, 2.0, 3.0, 4.0])
    assert least_in_band(frequency, [5.0, 2.0, 3.0, 9.0], 1.5, 4.0) == 2.0
    assert least_in_band(frequency, [5.0, 3.0, 2.0, 9.0], 1.5, 4.0) == 2.0
    assert least_in_band(frequency, [1.0, 3.0, 2.0, 9.0], 1.5, 4.0) == 2.0
    assert least_in_band(frequency, [-1.0, 3.0, 2.0, -9.0], 1.0, 4.0) == -9.0


def test_least_in_band_refusals():
    with pytest.raises(MeasureError):
        least_in_band([1.0, 2.0], [1.0, np.nan], 0.0, 3.0)
    with pytest.raises(MeasureError):
        least_in_band([1.0, 2.0], [1.0, 2.0], 5.0, 6.0)


# ------------------------------------------------------------------------------
# Post script of the stab bench
# ------------------------------------------------------------------------------

def test_known_mu(tmp_path):
    # A matched 6 dB attenuator has mu 4. A unilateral stage has mu 1 / |S22|,
    # whatever S11: 4 with |S22| 0.25 and 2 with |S22| 0.5.
    s22 = np.where(FREQUENCY_HZ < 100e6, 0.5, 0.25)
    write_sparameters(tmp_path / "stab_code0.txt", 0, 0.5, 0.5, 0)
    write_sparameters(tmp_path / "stab_code15.txt", 0.5, 3.0, 0, s22)
    write_lowgain(tmp_path)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["mu_code0"] == pytest.approx(4.0, rel=1e-6)
    assert figures["mu_code15"] == pytest.approx(2.0, rel=1e-6)
    assert figures["mu_code15_above_100mhz"] == pytest.approx(4.0, rel=1e-6)
    assert figures["mu_code15_above_100mhz_ghz"] == pytest.approx(0.1)
    assert figures["mu_min"] == pytest.approx(2.0, rel=1e-6)
    assert figures["mu_min_above_100mhz"] == pytest.approx(4.0, rel=1e-6)


def test_feedback_term_counts(tmp_path):
    # A matched two-port has mu 1 / |S12 S21|: 4 here, and 1 / 0.4 with S12 0.8.
    write_sparameters(tmp_path / "stab_code0.txt", 0, 0.5j, 0.8, 0)
    write_sparameters(tmp_path / "stab_code15.txt", 0, 0.5, 0.5, 0)
    write_lowgain(tmp_path)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["mu_code15"] == pytest.approx(4.0, rel=1e-6)
    assert figures["mu_min"] == pytest.approx(2.5, rel=1e-6)


@pytest.mark.parametrize("low_file", ["stab_code0.txt", "stab_code15.txt"])
def test_worst_code_in_either_file(tmp_path, low_file):
    for name in ("stab_code0.txt", "stab_code15.txt"):
        s22 = 0.8 if name == low_file else 0.25
        write_sparameters(tmp_path / name, 0.5, 3.0, 0, s22)
    write_lowgain(tmp_path)
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["mu_min"] == pytest.approx(1 / 0.8, rel=1e-6)


@pytest.mark.parametrize("low_index", [0, 1])
def test_low_gain_is_held_apart_from_high_gain(tmp_path, low_index):
    # A low-gain part of mu 1.25 reads in the low-gain figures alone, and a
    # high-gain part of mu 2 in the high-gain ones alone.
    write_sparameters(tmp_path / "stab_code0.txt", 0.5, 3.0, 0, 0.5)
    write_sparameters(tmp_path / "stab_code15.txt", 0.5, 3.0, 0, 0.25)
    write_lowgain(tmp_path, s22=(0.8, 0.25) if low_index == 0 else (0.25, 0.8))
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["mu_min"] == pytest.approx(2.0, rel=1e-6)
    assert figures["lowgain_mu_min"] == pytest.approx(1.25, rel=1e-6)
    assert figures["lowgain_mu_min_above_100mhz"] == pytest.approx(1.25, rel=1e-6)


def test_missing_file_fails(tmp_path):
    write_sparameters(tmp_path / "stab_code0.txt", 0, 0.5, 0.5, 0)
    write_lowgain(tmp_path)
    code, _ = run_post(tmp_path)
    assert code != 0


def test_missing_low_gain_file_fails(tmp_path):
    write_sparameters(tmp_path / "stab_code0.txt", 0, 0.5, 0.5, 0)
    write_sparameters(tmp_path / "stab_code15.txt", 0, 0.5, 0.5, 0)
    write_sparameters(tmp_path / LOWGAIN_FILES[0], 0, 0.5, 0.5, 0)
    code, _ = run_post(tmp_path)
    assert code != 0


def test_garbled_file_fails(tmp_path):
    write_sparameters(tmp_path / "stab_code0.txt", 0, 0.5, 0.5, 0)
    write_sparameters(tmp_path / "stab_code15.txt", 0, 0.5, 0.5, 0)
    write_lowgain(tmp_path)
    path = tmp_path / "stab_code15.txt"
    path.write_text(path.read_text().replace("e+08", "x+08", 1))
    code, _ = run_post(tmp_path)
    assert code != 0
