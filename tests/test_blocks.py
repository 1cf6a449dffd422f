# ==============================================================================
# test_blocks.py  macro reading and block-run readers of the model
# ==============================================================================

import numpy as np
import pytest

from komet_lna import bench, blocks
from komet_lna.model import ModelError, input_noise

FREQUENCY = np.linspace(2.40e9, 2.48e9, 9)


# ------------------------------------------------------------------------------
# SPICE values and the macro's lumped parts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("4.5n", 4.5e-9), ("161f", 161e-15), ("0.57", 0.57), ("2.44e9", 2.44e9),
    ("10k", 1e4), ("1meg", 1e6), ("3m", 3e-3), ("22pF", 22e-12), ("-2u", -2e-6),
])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "n4", "4.5.1n", "{l}", "1_0", "\u0664"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ModelError):
        blocks.spice_number(text)


def test_lumped_values_of_the_macro():
    lumped, rails = blocks.macro_lumped()
    assert lumped.pad_f == pytest.approx(161e-15, rel=1e-9, abs=0)
    assert (lumped.lg_h, lumped.ls_h, lumped.ld_h) == pytest.approx((4.5e-9, 0.4e-9, 4.0e-9), rel=1e-9, abs=0)
    assert lumped.rg_ohm == pytest.approx(0.57)
    assert (lumped.q, lumped.q_hz) == pytest.approx((10, 2.44e9))
    assert rails == pytest.approx((0.395, 0.389, 0.58))


def copy_of_macro(tmp_path, old, new):
    text = bench.MACRO.read_text()
    assert old in text
    path = tmp_path / "komet_lna.sp"
    path.write_text(text.replace(old, new))
    return path


def test_a_moved_value_reaches_the_model(tmp_path):
    path = copy_of_macro(tmp_path, "lna_inductor  l=0.4n", "lna_inductor  l=0.5n")
    assert blocks.macro_lumped(macro=path)[0].ls_h == pytest.approx(0.5e-9)


@pytest.mark.parametrize("old, new, message", [
    ("xls     SOURCE VSS", "xls     SOURCE GATE", "model has it on"),
    ("xld     VDD    DRAIN", "xld     VDD    RFOUT", "model has it on"),
    ("rg      LGOUT  GATE          0.57", "rg      LGOUT  GATE          0.5x7", "not a SPICE number"),
    ("xpad    RFIN   VSS           lna_pad", "* no pad", "topology differs"),
])
def test_a_macro_the_model_does_not_describe_is_refused(tmp_path, old, new, message):
    with pytest.raises(ModelError, match=message):
        blocks.macro_lumped(macro=copy_of_macro(tmp_path, old, new))


@pytest.mark.parametrize("extra", ["q=5", "f0=1e9", "m=2"])
def test_an_inductor_with_its_own_q_f0_or_m_is_refused(tmp_path, extra):
    path = copy_of_macro(tmp_path, "lna_inductor  l=4.0n", f"lna_inductor  l=4.0n {extra}")
    with pytest.raises(ModelError, match="reads l alone"):
        blocks.macro_lumped(macro=path)


def test_legal_spellings_of_the_same_macro_are_read(tmp_path):
    # a continuation line, blanks around =, a ; note and c= on the pad
    path = copy_of_macro(tmp_path, "xdac    IREFI  TRIM0  TRIM1  TRIM2  TRIM3  ICORE",
                         "xdac    IREFI  TRIM0  TRIM1\n+ TRIM2  TRIM3  ICORE")
    path.write_text(path.read_text().replace("lna_inductor  l=4.5n", "lna_inductor  l = 4.5n ; Lg"))
    passives = tmp_path / "lna_passives.sp"
    passives.write_text(blocks.PASSIVES.read_text().replace("cpad  PAD  VSS  161f", "cpad  PAD  VSS  c=161f"))
    assert blocks.macro_lumped(macro=path, passives=passives) == blocks.macro_lumped()


def test_an_inductor_of_another_equation_is_refused(tmp_path):
    text = blocks.PASSIVES.read_text().replace("{6.283185307*f0*l/q}", "{6.283185307*f0*l*q}")
    path = tmp_path / "lna_passives.sp"
    path.write_text(text)
    with pytest.raises(ModelError, match="series loss"):
        blocks.macro_lumped(passives=path)


def test_a_missing_macro_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        blocks.macro_lumped(macro=tmp_path / "none.sp")


# ------------------------------------------------------------------------------
# Block-run files
# ------------------------------------------------------------------------------

def write_wrdata(path, vectors):
    """wrdata layout: for each vector the scale, then real and imaginary columns."""
    rows = []
    for index, frequency in enumerate(FREQUENCY):
        fields = []
        for values in vectors:
            value = complex(values[index])
            fields += [f"{frequency:.10e}", f"{value.real:.10e}", f"{value.imag:.10e}"]
        rows.append(" ".join(fields))
    path.write_text("\n".join(rows) + "\n")


def admittance(s):
    """Y of a 50 ohm two-port, (1 - S)(1 + S)^-1 / 50."""
    identity = np.eye(2)
    return (identity - s) @ np.linalg.inv(identity + s) / 50


def test_sparameter_file_gives_the_blocks_admittances(tmp_path):
    # junction S11 of a 1 mS conductance, and two 2-ports far from reciprocal
    # and unequal at their two ports, so that a swap of either pair shows
    s11 = (1 - 50e-3) / (1 + 50e-3)
    core = np.array([[0.3 + 0.1j, 0.02], [-3.0 + 1.0j, 0.5 - 0.2j]])
    buffer = np.array([[0.1j, 0.0], [10.0, -0.2]])
    vectors = ([np.full(9, s11)]
               + [np.full(9, core[row, column]) for row, column in ((0, 0), (0, 1), (1, 0), (1, 1))]
               + [np.full(9, buffer[row, column]) for row, column in ((0, 0), (0, 1), (1, 0), (1, 1))])
    write_wrdata(tmp_path / "sp.txt", vectors)
    frequency, junction_y, core_y, buffer_y = blocks.read_sparameters(tmp_path / "sp.txt")
    assert frequency == pytest.approx(FREQUENCY)
    assert junction_y == pytest.approx(np.full(9, 1e-3))
    assert core_y[4] == pytest.approx(admittance(core), rel=1e-9)
    assert buffer_y[4] == pytest.approx(admittance(buffer), rel=1e-9)
    assert buffer_y[4] == pytest.approx(np.array([[(1 - 0.1j) / (1 + 0.1j) / 50, 0],
                                                  [-2 * 10 / 50 / (1 + 0.1j) / 0.8, 1.2 / 0.8 / 50]]))


@pytest.mark.parametrize("case", ["missing", "garbled", "frequencies", "real"])
def test_bad_sparameter_files_fail(tmp_path, cases, case):
    path = tmp_path / "sp.txt"
    if case == "garbled":
        path = cases / "model_sp_garbled.txt"
    elif case == "frequencies":
        write_wrdata(path, [np.zeros(9)] * 9)
        path.write_text(path.read_text().replace("2.4400000000e+09", "2.4500000000e+09"))
    elif case == "real":
        rows = [" ".join(f"{frequency:.6e} 0.1" for _ in range(9)) for frequency in FREQUENCY]
        path.write_text("\n".join(rows) + "\n")
    with pytest.raises(ModelError):
        blocks.read_sparameters(path)


def write_source_pull(folder, matrix, skip=None):
    impedances = blocks.source_impedances(FREQUENCY)
    for index, row in enumerate(impedances):
        if index == skip:
            continue
        density = np.sqrt(input_noise(matrix, row))
        write_wrdata(folder / f"noise_core_code5_source{index}.txt", [density])


def test_noise_files_give_the_blocks_correlation_matrix(tmp_path):
    known = np.array([[4e-18, 3e-20 - 5e-20j], [3e-20 + 5e-20j, 2e-21]])
    write_source_pull(tmp_path, known)
    assert blocks.read_noise(tmp_path, "core", 5)[4] == pytest.approx(known, rel=1e-6, abs=0)


def test_a_missing_noise_file_fails(tmp_path):
    write_source_pull(tmp_path, np.diag([4e-18, 2e-21]), skip=3)
    with pytest.raises(ModelError, match="no such file"):
        blocks.read_noise(tmp_path, "core", 5)


def test_a_failed_operating_point_fails_the_run(tmp_path):
    # Two capacitors in series leave a floating node, and ngspice reports the
    # failed operating point as warnings only.
    deck = ("* floating node\nvin in 0 dc 1\nc1 in mid 1p\nc2 mid 0 1p\nr1 in 0 1k\n"
            ".control\nop\nlet v_mid = v(mid)\necho \"v_mid = $&v_mid\"\n.endc\n.end\n")
    with pytest.raises(ModelError, match="operating point failed"):
        blocks._run(deck, tmp_path, "floating")


def test_junction_noise_of_a_known_shunt_resistor(tmp_path, run_ngspice):
    # 1 kohm at the pad behind the deck's own 50 ohm source network, at 290 K:
    # its shunt current is 4kT/R whatever the source.
    _, inductance, capacitance = blocks.SOURCE_PULL[0]
    deck = ("* junction noise\n.temp 16.85\n"
            + blocks.NOISE_PORTS.format(inductance=inductance, capacitance=capacitance)
            + "rshunt pad 0 1k\nrgate gate 0 1k noisy=0\nrdrain drain 0 1k noisy=0\n"
              "rin in 0 1k noisy=0\n"
              ".control\nnoise v(pad) vsrc_pad lin 9 2.40e9 2.48e9\nsetplot noise1\n"
              "wrdata noise_junctions_code5.txt inoise_spectrum\n.endc\n.end\n")
    run_ngspice(deck)
    noise = blocks.read_junction_noise(tmp_path, 5)
    assert noise == pytest.approx(np.full(9, 4 * 1.380649e-23 * 290 / 1e3), rel=1e-6, abs=0)


def test_junction_noise_file_by_hand(tmp_path):
    # 50 ohm, 0.4254 nH and 10 pF in series, referred to the source
    omega = 2 * np.pi * FREQUENCY
    source = 50 + 1j * omega * 0.4254e-9 + 1 / (1j * omega * 10e-12)
    current = np.linspace(1e-23, 3e-23, 9)
    write_wrdata(tmp_path / "noise_junctions_code7.txt", [np.sqrt(current) * abs(source)])
    assert blocks.read_junction_noise(tmp_path, 7) == pytest.approx(current, rel=1e-9, abs=0)


# ------------------------------------------------------------------------------
# Port nodes of the block decks
# ------------------------------------------------------------------------------

def deck_elements(text):
    """Element lines of a deck ahead of its control section, by name."""
    elements = {}
    for line in text.split(".control")[0].splitlines():
        words = line.split()
        if words and not words[0].startswith(("*", ".", "+")):
            assert words[0].lower() not in elements, f"{words[0]} is given twice"
            elements[words[0].lower()] = words[1:]
    return elements


def pin_node(elements, instance, pin):
    """The deck's node on a pin of an instance, by the pin's name in the cell."""
    words = [word for word in elements[instance] if "=" not in word]
    cell = words[-1]
    header = (bench.ROOT / "cells" / f"{cell}.sp").read_text().split(f".subckt {cell} ")[1]
    pins = header.splitlines()[0].split()
    return words[pins.index(pin)]


def through_coupling(elements, node, prefix):
    """The node a port reaches through its 1 uF coupling capacitor, if it has one."""
    for name, words in elements.items():
        if name.startswith(prefix) and node in words[:2]:
            return words[1] if words[0] == node else words[0]
    return node


@pytest.fixture
def block_decks():
    lumped, rails = blocks.macro_lumped()
    header = "* corner\n.temp 25\n.param vdd=1.8\n"
    return (blocks.sparameter_deck(header, "cells.spice", lumped, rails, [5], 1.8),
            blocks.noise_deck(header, "cells.spice", lumped, rails, [5], 1.8))


def test_sparameter_ports_sit_on_the_blocks_pins(block_decks):
    elements = deck_elements(block_decks[0])
    expected = {1: pin_node(elements, "xesd", "PAD"),
                2: pin_node(elements, "xamp", "GATE"),
                3: pin_node(elements, "xamp", "DRAIN"),
                4: pin_node(elements, "xbuf", "IN"),
                5: pin_node(elements, "xbuf", "OUT")}
    assert expected == {1: "pad", 2: "gate", 3: "drain", 4: "in", 5: "rfout"}
    for number, node in expected.items():
        port = elements[f"vport{number}"]
        assert f"portnum {number} z0 50" in " ".join(port)
        assert through_coupling(elements, port[0], f"cport{number}") == node
    # one coupling capacitor a port, on its own port
    assert sorted(name for name in elements if name.startswith("cport")) == ["cport1", "cport2",
                                                                            "cport3", "cport4"]


def test_noise_sources_and_loads_sit_on_the_blocks_pins(block_decks):
    text = block_decks[1]
    elements = deck_elements(text)
    assert elements["csrc_pad"][1] == pin_node(elements, "xesd", "PAD")
    assert elements["csrc_gate"][1] == pin_node(elements, "xamp", "GATE")
    assert elements["csrc_in"][1] == pin_node(elements, "xbuf", "IN")
    assert elements["cload_drain"][0] == pin_node(elements, "xamp", "DRAIN")
    assert elements["rload_out"][0] == pin_node(elements, "xbuf", "OUT")
    for output, source in (("v(load_drain)", "vsrc_gate"), ("v(rfout)", "vsrc_in"), ("v(pad)", "vsrc_pad")):
        assert f"noise {output} {source} lin 9 " in text
