# ==============================================================================
# test_merge.py  parallel fingers merged into banks
# ==============================================================================

import pytest

from komet_lna.merge import KEPT, MergeError, merge, merged_cell, spice_number


def instances(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X"):
            parameters = dict(word.split("=") for word in words[6:] if "=" in word)
            found[words[0]] = (words[1:5], words[5] if len(words) > 5 else None,
                               {key: float(value) for key, value in parameters.items()})
    return found


@pytest.fixture
def bank(cases):
    return (cases / "merge_fingers.spice").read_text()


def test_parallel_fingers_become_one_bank(bank):
    text, before, after = merge(bank)
    assert (before, after) == (7, 5)
    nets, model, parameters = instances(text)["X0"]
    assert nets == ["D", "G", "S", "B"]
    assert model == "sky130_fd_pr__nfet_01v8"
    # X1 is reversed, so its source-side terms are X0's drain-side terms
    assert parameters["w"] == pytest.approx(6)
    assert parameters["nf"] == 3
    assert parameters["l"] == pytest.approx(0.15)
    assert parameters["ad"] == pytest.approx(0.5 + 0.7 + 1484.8)
    assert parameters["as"] == pytest.approx(0.2 + 0.3 + 0)
    assert parameters["pd"] == pytest.approx(3 + 4.7 + 10611.2)
    assert parameters["ps"] == pytest.approx(2.5 + 2.3 + 0)
    assert "X1" not in text and "X2" not in text


def test_other_length_width_model_or_nets_stay_apart(bank):
    found = instances(merge(bank)[0])
    for name in ("X3", "X4", "X5", "X7"):
        assert found[name][2]["nf"] == 1, name
    assert found["X3"][2]["l"] == pytest.approx(0.5)
    assert found["X4"][1] == "sky130_fd_pr__pfet_01v8"
    assert found["X5"][2]["w"] == pytest.approx(4)
    assert found["X7"][0] == ["D", "G", "S", "S"]


def test_other_lines_are_kept_in_place(bank):
    lines = merge(bank)[0].splitlines()
    assert lines[:3] == bank.splitlines()[:3]
    assert "X6 D S sky130_fd_pr__res_high_po_1p41 l=20.19" in lines
    assert lines[-1] == ".ends"


def test_reversed_first_finger_gives_the_same_bank(bank):
    reversed_first = bank.replace(
        "X0 D G S B sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=2.5",
        "X0 S G D B sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.5 as=0.5 ps=3")
    assert instances(merge(reversed_first)[0])["X0"] == instances(merge(bank)[0])["X0"]


def test_continuation_lines_are_joined():
    text = ("* c, extracted by Magic\n"
            "X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4\n+ as=1 ps=4 w=2 l=0.15\n"
            "X1 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15\n")
    assert instances(merge(text)[0])["X0"][2]["w"] == pytest.approx(4)


@pytest.mark.parametrize("text, value", [("1.4848k", 1484.8), ("2.5", 2.5), ("3u", 3e-6),
                                         ("1meg", 1e6), ("-2e-3", -0.002), ("4.1f", 4.1e-15)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("line, message", [
    ("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 l=0.15", "no w"),
    ("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 w=2 l=0.15", "no ps"),
    ("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2um3 l=0.15", "not a number"),
    ("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15 m=4", "mismatch"),
    ("X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as ps=4 w=2 l=0.15", "unparsed"),
])
def test_garbled_fingers_fail(line, message):
    with pytest.raises(MergeError, match=message):
        merge(f"* c, extracted by Magic\n{line}\n")


def test_title_names_the_merge(bank):
    text = merged_cell("bank", bank)[0]
    assert text.splitlines()[0] == ("* bank, extracted by Magic, parallel fingers merged by "
                                    "komet_lna/merge.py")


def test_netlist_of_another_cell_fails(bank):
    with pytest.raises(MergeError, match="does not open"):
        merged_cell("lna_amp", bank)


def test_the_clamp_keeps_its_fingers(bank):
    clamp = bank.replace("* bank, extracted by Magic", "* lna_esd_clamp, extracted by Magic", 1)
    text, before, after = merged_cell("lna_esd_clamp", clamp)
    assert (before, after) == (7, 7)
    assert text.splitlines()[1:] == clamp.splitlines()[1:]
    assert text.splitlines()[0] == ("* lna_esd_clamp, extracted by Magic, fingers kept, because "
                                    "their body networks carry the ESD current (komet_lna/merge.py)")
    assert set(KEPT) == {"lna_esd_clamp"}

    other = bank.replace("* bank, extracted by Magic", "* lna_decap, extracted by Magic", 1)
    assert merged_cell("lna_decap", other)[1:] == (7, 5)

