# ==============================================================================
# test_lowgain_switch.py  switch on-resistance of the lowgain_switch bench
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from komet_lna.measure import MeasureError, on_resistance, switch_on_resistance

ROOT = Path(__file__).resolve().parents[1]
PERIOD_S = 1 / 2.44e9
TIME_S = np.arange(0, 20e-9 + 1e-15, 5e-12)
RON_OHM = 40.0


def write_switch(path, resistance, amplitude=3e-3):
    """A file in the layout of `wrdata FILE vds ids` over the transient."""
    current = amplitude * np.sin(2 * np.pi * TIME_S / PERIOD_S)
    voltage = resistance * current
    np.savetxt(path, np.column_stack([TIME_S, voltage, TIME_S, current]), fmt="% .10e")


def halves(first, second):
    """Resistance that takes one value while the current is positive, another while negative."""
    positive = np.sin(2 * np.pi * TIME_S / PERIOD_S) >= 0
    return np.where(positive, first, second)


def figures(tmp_path, large):
    write_switch(tmp_path / "rest.txt", RON_OHM, amplitude=4e-6)
    write_switch(tmp_path / "large.txt", large)
    return switch_on_resistance(tmp_path / "rest.txt", tmp_path / "large.txt", PERIOD_S)


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------

def test_linear_resistor_reads_one(tmp_path):
    rest, largest, ratio = figures(tmp_path, RON_OHM)
    assert rest == pytest.approx(RON_OHM, rel=1e-6)
    assert ratio == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("first, second", [(RON_OHM, 2 * RON_OHM), (2 * RON_OHM, RON_OHM)])
def test_doubling_over_half_a_cycle_reads_two(tmp_path, first, second):
    rest, largest, ratio = figures(tmp_path, halves(first, second))
    assert largest == pytest.approx(2 * RON_OHM, rel=0.03)
    assert ratio == pytest.approx(2.0, rel=0.03)


def test_zero_crossings_are_left_out():
    current = 3e-3 * np.sin(2 * np.pi * TIME_S / PERIOD_S)
    voltage = RON_OHM * current + 1e-6
    resistance = on_resistance(TIME_S, voltage, current, PERIOD_S)
    assert np.max(resistance) == pytest.approx(RON_OHM, rel=0.01)


# ------------------------------------------------------------------------------
# Refusals
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    write_switch(tmp_path / "large.txt", RON_OHM)
    with pytest.raises(MeasureError, match="no such file"):
        switch_on_resistance(tmp_path / "rest.txt", tmp_path / "large.txt", PERIOD_S)


def test_garbled_file_fails(tmp_path):
    write_switch(tmp_path / "rest.txt", RON_OHM)
    lines = (tmp_path / "rest.txt").read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    (tmp_path / "large.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a number"):
        switch_on_resistance(tmp_path / "rest.txt", tmp_path / "large.txt", PERIOD_S)


def test_short_or_dead_runs_fail():
    short = TIME_S[TIME_S < 0.5 * PERIOD_S]
    with pytest.raises(MeasureError, match="no whole cycle"):
        on_resistance(short, short, short + 1, PERIOD_S)
    with pytest.raises(MeasureError, match="no current"):
        on_resistance(TIME_S, TIME_S, np.zeros_like(TIME_S), PERIOD_S)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def test_post_prints_the_figures(tmp_path):
    write_switch(tmp_path / "lowgain_switch_rest.txt", RON_OHM, amplitude=4e-6)
    write_switch(tmp_path / "lowgain_switch_large.txt", halves(RON_OHM, 1.5 * RON_OHM))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "benches/lowgain_switch.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["switch_ron_rest_ohm"]) == pytest.approx(RON_OHM, rel=1e-3)
    assert float(printed["switch_ron_max_ohm"]) == pytest.approx(1.5 * RON_OHM, rel=1e-3)
    assert float(printed["switch_ron_ratio"]) == pytest.approx(1.5, rel=1e-3)
