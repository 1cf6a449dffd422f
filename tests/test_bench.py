# ==============================================================================
# test_bench.py  decks and runs of the command benches
# ==============================================================================

import math
import subprocess

import numpy as np
import pytest

from komet_lna import bench
from komet_lna.bench import BenchError

CASES = bench.ROOT / "tests" / "cases"
STAND_IN_MACRO = CASES / "stand_in_macro.sp"
STAND_IN_JUNCTIONS = CASES / "stand_in_junctions.sp"
STAND_IN_THERMAL = CASES / "stand_in_macro_thermal.sp"
STAND_IN_ESD = CASES / "stand_in_macro_esd.sp"
STAND_IN_LOSSY_JUNCTIONS = CASES / "stand_in_junctions_5k.sp"

BOLTZMANN = 1.380649e-23
HEADER = "* corner\n.temp 16.85\n.param vdd=1.8\n"


def block_impedance(frequency_hz):
    """The benches' 22 pF DC block."""
    return 1 / (2j * math.pi * frequency_hz * 22e-12)


def stand_in_s21(code, vdd, frequency_hz=bench.FREQUENCY_HZ):
    """S21 of the stand-in macro: 75 ohm input, gain (1 + code) vdd / 28.8, 50 ohm output."""
    return (1 + code) * vdd / 28.8 * 75 / (125 + block_impedance(frequency_hz))


def thermal_s21(code, vdd, temp):
    """S21 of the thermal stand-in, whose output resistor is 50 (1 + 0.01 (T - 27)) ohm."""
    return stand_in_s21(code, vdd) * 100 / (100 + 0.5 * (temp - 27))


def db(value):
    return 20 * math.log10(abs(value))


def use_stand_in(monkeypatch, tmp_path, stand_in_macro):
    """Decks built on a stand-in macro in place of the product's, with an empty netlist of leaves."""
    original, product = bench.deck, bench.MACRO

    def deck(title, header, netlist, body, macro=product):
        return original(title, header, netlist, body,
                        macro=stand_in_macro if macro == product else macro)

    monkeypatch.setattr(bench, "deck", deck)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no leaves\n")
    return netlist


@pytest.fixture
def stand_in(monkeypatch, tmp_path):
    return use_stand_in(monkeypatch, tmp_path, STAND_IN_MACRO)


# ------------------------------------------------------------------------------
# Sign-off environment and headers
# ------------------------------------------------------------------------------

def test_a_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                 "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(BenchError, match="SIGNOFF_HEADER unset"):
        bench.environment()


def test_header_at_replaces_temperature_and_supply():
    header = "* corner\n.lib models.lib ss\n.temp 85\n.param vdd=1.62\n.option seed=3\n"
    assert bench.header_at(header, 25.0, 1.8).splitlines() == [
        "* corner", ".lib models.lib ss", ".temp 25", ".param vdd=1.8", ".option seed=3"]


@pytest.mark.parametrize("header", [
    ".param vdd=1.62\n",
    ".temp 85\n",
    ".temp 85\n.temp -40\n.param vdd=1.62\n",
    ".temp 85\n.param vdd=1.62\n.param vdd=1.98\n",
])
def test_header_without_one_temperature_and_supply_fails(header):
    with pytest.raises(BenchError, match="exactly one"):
        bench.header_at(header, 25.0, 1.8)


def test_typical_header_of_a_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(BenchError, match="no such file"):
        bench.typical_header(25.0, 1.8)
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(BenchError, match="PDK_ROOT"):
        bench.typical_header(25.0, 1.8)


# ------------------------------------------------------------------------------
# Trim pins
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0]), (1, [1, 0, 0, 0]), (6, [0, 1, 1, 0]),
                                        (8, [0, 0, 0, 1]), (15, [1, 1, 1, 1])])
def test_code_bits_are_lsb_first_on_trim0(code, bits):
    assert bench.code_bits(code) == bits
    pins = bench.bias_pins("dut", code)
    for bit, level in enumerate(bits):
        assert f"vtrim{bit}_dut  t{bit}_dut  0  dc {{vdd*{level}}}" in pins
    assert bench.set_code("dut", code, 1.8).splitlines() == [
        f"alter vtrim{bit}_dut dc={1.8 * level:g}" for bit, level in enumerate(bits)]


@pytest.mark.parametrize("code", [-1, 16])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(BenchError, match="outside 0 to 15"):
        bench.code_bits(code)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

FLOATING = ("* floating node\nvin in 0 dc 1\nc1 in mid 1p\nc2 mid 0 1p\nr1 in 0 1k\n"
            ".control\nop\nlet v_mid = v(mid)\necho \"v_mid = $&v_mid\"\n.endc\n.end\n")


def test_a_failed_operating_point_fails_every_bench(tmp_path):
    # ngspice falls back to a transient operating point and prints v_mid 0.5
    with pytest.raises(BenchError, match="operating point failed"):
        bench.figures(FLOATING, tmp_path, "floating", ["v_mid"])


def test_a_sound_operating_point_passes(tmp_path):
    deck = FLOATING.replace("c2 mid 0 1p", "r2 mid 0 3k").replace("c1 in mid 1p", "r3 in mid 1k")
    assert bench.figures(deck, tmp_path, "divider", ["v_mid"])["v_mid"] == pytest.approx(0.75, rel=1e-6)


def test_a_missing_figure_fails(tmp_path):
    deck = FLOATING.replace("c2 mid 0 1p", "r2 mid 0 3k")
    with pytest.raises(BenchError, match="printed no v_out"):
        bench.figures(deck, tmp_path, "divider", ["v_mid", "v_out"])


def test_an_ngspice_error_fails(tmp_path):
    with pytest.raises(BenchError, match="ngspice failed"):
        bench.run("* broken\nr1 a 0 1k\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n",
                  tmp_path, "broken")


def test_an_error_line_fails_a_run_that_exits_0(tmp_path):
    deck = FLOATING.replace("c2 mid 0 1p", "r2 mid 0 3k").replace("op\n", "op\nalter vnosuch dc=2\n")
    with pytest.raises(BenchError, match="ngspice failed: Error: no such device or model name vnosuch"):
        bench.run(deck, tmp_path, "alter")

    # ngspice itself ends this deck with exit code 0
    done = subprocess.run(["ngspice", "-b", "alter.sp"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 0


# ------------------------------------------------------------------------------
# Gain table, S-parameters and noise figure on the stand-in macro
# ------------------------------------------------------------------------------

def test_gain_table_files_every_code_of_every_step(stand_in, tmp_path):
    steps = [("tester", 25.0, 1.80, [1, 12]), ("corner", -40.0, 1.62, [15, 0, 6])]
    table = bench.gain_table(HEADER, stand_in, tmp_path, "table", steps)
    assert set(table) == {"tester", "corner"}
    assert set(table["tester"]) == {1, 12}
    assert set(table["corner"]) == {0, 6, 15}
    for label, _, vdd, codes in steps:
        for code in codes:
            assert table[label][code] == pytest.approx(db(stand_in_s21(code, vdd)), abs=1e-3)


def test_gain_table_runs_each_step_at_its_own_temperature(monkeypatch, tmp_path):
    netlist = use_stand_in(monkeypatch, tmp_path, STAND_IN_THERMAL)
    steps = [("hot", 85.0, 1.80, [12]), ("cold", -40.0, 1.80, [12]), ("tester", 25.0, 1.80, [12])]
    table = bench.gain_table(HEADER, netlist, tmp_path, "table", steps)
    for label, temp, vdd, _ in steps:
        assert table[label][12] == pytest.approx(db(thermal_s21(12, vdd, temp)), abs=1e-3)


def test_tester_reads_at_25_c_and_1v80_at_a_hot_corner(monkeypatch, tmp_path):
    netlist = use_stand_in(monkeypatch, tmp_path, STAND_IN_THERMAL)
    monkeypatch.setattr(bench, "trim_code", lambda readings: ("code of", dict(readings)))
    header = "* ss_hot\n.temp 85\n.param vdd=1.62\n"
    readings, code = bench.tester_trim(header, netlist, tmp_path)
    assert set(readings) == {1, 12}
    for tester_code in (1, 12):
        assert readings[tester_code] == pytest.approx(db(thermal_s21(tester_code, 1.80, 25.0)), abs=1e-3)
    assert code == ("code of", readings)


def test_sparameters_give_s21_at_the_tone_and_the_worst_s11(stand_in, tmp_path):
    s21_db, s11_db = bench.sparameters(HEADER, stand_in, 9, tmp_path)
    assert s21_db == pytest.approx(db(stand_in_s21(9, 1.8)), abs=1e-3)

    # The block's reactance is largest at the band's low edge, where S11 is worst.
    frequency = np.linspace(2.40e9, 2.48e9, 9)
    input_impedance = 75 + block_impedance(frequency)
    s11 = [db((z - 50) / (z + 50)) for z in input_impedance]
    assert s11[0] > s11[4] > s11[-1]
    assert s11_db == pytest.approx(s11[0], abs=1e-4)


def rising_input(frequency_hz):
    """stand_in_s11_rising.sp: 3 nH in series with 75 ohm."""
    return 75 + 2j * math.pi * frequency_hz * 3e-9


def trap_input(frequency_hz):
    """stand_in_s11_notch.sp: 75 ohm across a 5 ohm, 10 nH and 425.46 fF trap."""
    omega = 2 * math.pi * frequency_hz
    trap = 5 + 1j * omega * 10e-9 + 1 / (1j * omega * 425.46e-15)
    return 1 / (1 / 75 + 1 / trap)


@pytest.mark.parametrize("stand_in_file, input_impedance, worst", [
    ("stand_in_s11_rising.sp", rising_input, 8),
    ("stand_in_s11_notch.sp", trap_input, 4),
])
def test_sparameters_find_the_worst_s11_anywhere_in_the_band(monkeypatch, tmp_path, stand_in_file,
                                                             input_impedance, worst):
    netlist = use_stand_in(monkeypatch, tmp_path, CASES / stand_in_file)
    _, s11_db = bench.sparameters(HEADER, netlist, 5, tmp_path)

    frequency = np.linspace(2.40e9, 2.48e9, 9)
    impedance = block_impedance(frequency) + input_impedance(frequency)
    s11 = 20 * np.log10(abs((impedance - 50) / (impedance + 50)))
    assert np.argmax(s11) == worst
    assert s11_db == pytest.approx(s11[worst], abs=1e-4)


def test_noise_figure_of_a_shunt_resistor(stand_in, tmp_path):
    # 75 ohm shunt behind the block at 290 K: F = 1 + |50 + Zblock|^2 / (75 * 50)
    nf_db, bias = bench.noise_figure(HEADER, stand_in, 5, tmp_path, "noise")
    source = abs(50 + block_impedance(bench.FREQUENCY_HZ)) ** 2
    assert nf_db == pytest.approx(10 * math.log10(1 + source / (75 * 50)), abs=1e-4)
    assert bias == pytest.approx(0.3, abs=1e-6)


# ------------------------------------------------------------------------------
# Lossless junctions
# ------------------------------------------------------------------------------

def test_junctions_at_bias_read_capacitance_and_sink(tmp_path):
    capacitance, leakage = bench.junctions_at_bias(HEADER, STAND_IN_JUNCTIONS, 0.9, tmp_path)
    assert capacitance == pytest.approx(100e-15, rel=1e-6, abs=0)
    assert leakage == pytest.approx(0.9e-6, rel=1e-6)


def test_lossless_macro_sinks_the_leakage(tmp_path):
    # The replacement's lines, fed from 1 V through 100 kohm, sit at 1 V less 0.09 V.
    path = bench.lossless_macro(100e-15, 0.9e-6, tmp_path)
    lines = [line for line in path.read_text().splitlines() if line.startswith(("cesd", "iesd"))]
    assert len(lines) == 2
    assert "lna_esd_diodes" not in path.read_text().split(".subckt komet_lna")[1]
    deck = ("* lossless junctions\nvfeed feed 0 dc 1\nrfeed feed rfin 100k\n"
            "xsink rfin 0 sink\n.subckt sink RFIN VSS\n" + "\n".join(lines) + "\n.ends\n"
            ".control\nop\nlet v_rfin = v(rfin)\necho \"v_rfin = $&v_rfin\"\n.endc\n.end\n")
    assert bench.figures(deck, tmp_path, "sink", ["v_rfin"])["v_rfin"] == pytest.approx(0.91, abs=1e-6)


@pytest.mark.parametrize("shift_mv, refused", [(0.9, False), (-0.9, False), (1.1, True), (-1.1, True)])
def test_lossless_bias_shift_limit(monkeypatch, tmp_path, shift_mv, refused):
    monkeypatch.setattr(bench, "junctions_at_bias", lambda *arguments: (100e-15, 1e-9))
    monkeypatch.setattr(bench, "noise_figure",
                        lambda *arguments, **keywords: (1.0, 0.7 + shift_mv / 1000))
    if refused:
        with pytest.raises(BenchError, match="moves the gate bias"):
            bench.lossless_noise_figure(HEADER, "cells.spice", 5, tmp_path, 0.7)
    else:
        result = bench.lossless_noise_figure(HEADER, "cells.spice", 5, tmp_path, 0.7)
        assert result["shift_mv"] == pytest.approx(shift_mv)


def test_lossless_figures_keep_their_names(monkeypatch, tmp_path):
    monkeypatch.setattr(bench, "junctions_at_bias", lambda *arguments: (100e-15, 2e-9))
    monkeypatch.setattr(bench, "noise_figure", lambda *arguments, **keywords: (1.25, 0.7004))
    result = bench.lossless_noise_figure(HEADER, "cells.spice", 5, tmp_path, 0.7)
    assert result == pytest.approx({"nf_db": 1.25, "capacitance": 100e-15, "leakage": 2e-9,
                                    "bias": 0.7004, "shift_mv": 0.4}, rel=1e-9, abs=0)


def test_lossless_noise_figure_runs_without_the_junctions(monkeypatch, tmp_path):
    # 75 ohm behind the block, with the junctions' 5 kohm across it in the
    # full run only: F = 1 + |50 + Zblock|^2 G / 50
    use_stand_in(monkeypatch, tmp_path, STAND_IN_ESD)
    monkeypatch.setattr(bench, "MACRO", STAND_IN_ESD)
    nf_db, bias = bench.noise_figure(HEADER, STAND_IN_LOSSY_JUNCTIONS, 5, tmp_path, "noise")
    lossless = bench.lossless_noise_figure(HEADER, STAND_IN_LOSSY_JUNCTIONS, 5, tmp_path, bias)

    source = abs(50 + block_impedance(bench.FREQUENCY_HZ)) ** 2
    assert bias == pytest.approx(4e-3 * 75 * 5000 / 5075, abs=1e-6)
    assert nf_db == pytest.approx(10 * math.log10(1 + source * (1 / 75 + 1 / 5000) / 50), abs=1e-4)
    assert lossless["nf_db"] == pytest.approx(10 * math.log10(1 + source / (75 * 50)), abs=1e-4)
    assert lossless["capacitance"] == pytest.approx(100e-15, rel=1e-6, abs=0)
    assert lossless["leakage"] == pytest.approx(bias / 5000, rel=1e-6)
    assert lossless["bias"] == pytest.approx(bias, abs=1e-5)


# ------------------------------------------------------------------------------
# Package fixture
# ------------------------------------------------------------------------------

def test_package_rails_hold_the_bond_wires():
    lines, vss = bench.rails(package=True)
    elements = {line.split()[0]: line.split()[1:] for line in lines.splitlines()}
    assert vss == "vss"
    assert elements["rbond"] == ["supply", "bond", "0.1"]
    assert elements["lbond"] == ["bond", "vdd", "1e-09"]
    assert elements["ldown"] == ["vss", "0", "2e-10"]
    assert bench.rails(package=False) == (bench.supply(), "0")


def test_package_load_and_pins_return_to_the_macro_vss(stand_in, tmp_path):
    s21_db, _ = bench.sparameters(HEADER, stand_in, 9, tmp_path, package=True)
    deck = (tmp_path / "sparameters_package.sp").read_text()
    assert "vp2    rfout  vss  dc 0 ac 0 portnum 2 z0 50" in deck
    assert "iref_dut   iref_dut  vss" in deck
    assert "xdut  rfin  rfout  iref_dut  trim0_dut trim1_dut trim2_dut trim3_dut  en_dut  lowgain_dut  vdd  vss  komet_lna" in deck

    # the input current returns through the 0.2 nH down-bond
    down = 2j * math.pi * bench.FREQUENCY_HZ * 0.2e-9
    expected = (1 + 9) * 1.8 / 28.8 * 75 / (125 + block_impedance(bench.FREQUENCY_HZ) + down)
    assert s21_db == pytest.approx(db(expected), abs=1e-4)


def test_package_noise_load_returns_to_the_macro_vss(stand_in, tmp_path):
    bench.noise_figure(HEADER, stand_in, 5, tmp_path, "noise_package", package=True)
    deck = (tmp_path / "noise_package.sp").read_text()
    assert "rterm  rfout  vss  50 noisy=0" in deck
    assert "ldown  vss     0     2e-10" in deck


def test_package_noise_source_returns_to_the_board(stand_in, tmp_path):
    # The source's loop closes through the 0.2 nH down-bond, and v(rfout) is
    # read against board ground, so the down-bond's voltage adds to the output.
    # The 50 ohm load halves the stand-in's open-circuit gain.
    nf_db, _ = bench.noise_figure(HEADER, stand_in, 5, tmp_path, "noise_package", package=True)
    gain = (1 + 5) * 1.8 / 28.8 / 2
    source = 50 + block_impedance(bench.FREQUENCY_HZ)
    down = 2j * math.pi * bench.FREQUENCY_HZ * 0.2e-9
    emf = 75 * (gain * (source + down) - down) / (gain * 75 + down)
    assert nf_db == pytest.approx(10 * math.log10(1 + abs(emf) ** 2 / (75 * 50)), abs=1e-4)
