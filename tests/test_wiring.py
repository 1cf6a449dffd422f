# ==============================================================================
# test_wiring.py  inter-block wiring capacitance of the core
# ==============================================================================

import pytest

from komet_lna.wiring import NETS, WiringError, farads, net_capacitance, render, wiring

LEAF_PORTS = {
    "lna_amp":        "GATE SOURCE DRAIN IBIAS ICAS VDD VSS",
    "lna_buffer":     "IN OUT IBIAS VDD VSS",
    "lna_trim_dac":   "IREF TRIM0 TRIM1 TRIM2 TRIM3 ICORE ICAS IBUF VDD VSS",
    "lna_esd_diodes": "PAD VDD VSS",
    "lna_esd_clamp":  "VDD VSS",
    "lna_decap":      "VDD VSS",
    "lna_mode":       "EN LOWGAIN IREF IREFI ICORE ICAS IBUF LG VDD VSS",
    "lna_lowgain":    "GATE DRAIN LG VSS",
}


def leaf(cell, lines=()):
    return f"* {cell}, extracted by Magic\n.subckt {cell} {LEAF_PORTS[cell]}\n" + "".join(
        f"{line}\n" for line in lines) + "Cw99 VDD VSS 1e-12\n.ends\n"


def core(lines):
    return "* lna_core\n.subckt lna_core RFIN GATE SOURCE DRAIN RFOUT IREF VDD VSS\n" + "".join(
        f"{line}\n" for line in lines) + ".ends\n"


def leaves(**extra):
    return {cell: leaf(cell, extra.get(cell, ())) for cell in LEAF_PORTS}


def test_units():
    assert farads("2.5e-15") == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    assert farads("2.5f") == pytest.approx(2.5e-15, rel=1e-9, abs=0)
    assert farads("3p") == pytest.approx(3e-12, rel=1e-9, abs=0)
    with pytest.raises(WiringError):
        farads("x1")


def test_capacitance_counts_on_both_nets():
    total = net_capacitance("C1 a b 1e-15\nC2 b c 2e-15\n")
    assert total["A"] == pytest.approx(1e-15, rel=1e-9, abs=0)
    assert total["B"] == pytest.approx(3e-15, rel=1e-9, abs=0)
    assert total["C"] == pytest.approx(2e-15, rel=1e-9, abs=0)


def test_known_wiring():
    # DRAIN carries 30 fF in the core: 10 fF in the amp, 4 fF in the buffer's
    # IN, so 16 fF of wiring. ICORE carries 7 fF, of which the DAC has 2 fF.
    core_lines = [f"Cw{index} {net} VSS 1e-16" for index, net in enumerate(NETS)]
    core_lines += ["Cw20 DRAIN VSS 29.9e-15", "Cw21 ICORE VDD 6.9e-15"]
    values = wiring(core(core_lines), leaves(lna_amp=["Cw1 DRAIN VSS 10e-15"],
                                             lna_buffer=["Cw1 IN VDD 4e-15"],
                                             lna_trim_dac=["Cw1 ICORE VSS 2e-15"]))
    assert values["DRAIN"] == pytest.approx(16e-15, rel=1e-9, abs=0)
    assert values["ICORE"] == pytest.approx(5e-15, rel=1e-9, abs=0)
    assert values["GATE"] == pytest.approx(0.1e-15, rel=1e-9, abs=0)


def test_leaf_carrying_more_than_the_core_gives_zero():
    core_lines = [f"Cw{index} {net} VSS 1e-15" for index, net in enumerate(NETS)]
    values = wiring(core(core_lines), leaves(lna_amp=["Cw1 GATE VSS 5e-15"]))
    assert values["GATE"] == 0.0


def test_missing_net_fails():
    core_lines = [f"Cw{index} {net} VSS 1e-15" for index, net in enumerate(NETS) if net != "IBUF"]
    with pytest.raises(WiringError, match="IBUF"):
        wiring(core(core_lines), leaves())


@pytest.mark.parametrize("line", ["Cw1 DRAIN VSS", "Cw1 DRAIN VSS abc", "Cw1 DRAIN VSS -1e-15"])
def test_garbled_capacitor_fails(line):
    with pytest.raises(WiringError):
        net_capacitance(line + "\n")


def test_empty_netlist_fails():
    with pytest.raises(WiringError, match="no capacitor"):
        net_capacitance("* nothing\n.subckt x a b\n.ends\n")


def test_render_is_a_subcircuit():
    text = render({net: 1e-15 * (index + 1) for index, net in enumerate(NETS)})
    assert ".subckt lna_core_wiring " in text
    assert "cw_drain   DRAIN   VSS  4.00f" in text
    assert text.count("\ncw_") == len(NETS)
