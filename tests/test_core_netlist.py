# ==============================================================================
# test_core_netlist.py  the macro places the leaves as the drawn core does
# ==============================================================================

import re
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "cells"
LEAVES = {"lna_amp", "lna_buffer", "lna_trim_dac", "lna_esd_diodes", "lna_esd_clamp", "lna_decap",
          "lna_mode", "lna_lowgain"}

# Nets of the macro that are the core's through parts the core does not draw:
# the clamp's rail resistors and the decoupling's series resistor stand for
# metal, contacts and channel inside the drawn blocks.
MACRO_TO_CORE = {"CLAMPVDD": "VDD", "CLAMPVSS": "VSS", "DECAPVDD": "VDD"}


def leaf_instances(path, subckt):
    """{leaf: nets} of the leaf instances in one subcircuit."""
    text = path.read_text()
    body = re.search(rf"^\.subckt {subckt} .*?^\.ends", text, re.M | re.S)
    assert body, f"{path}: no subckt {subckt}"
    instances = {}
    for line in body.group(0).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and fields[-1] in LEAVES:
            assert fields[-1] not in instances, f"{path}: {fields[-1]} placed twice"
            instances[fields[-1]] = [MACRO_TO_CORE.get(net, net) for net in fields[1:-1]]
    return instances


def test_macro_and_core_place_the_same_leaves():
    macro = leaf_instances(CELLS / "komet_lna.sp", "komet_lna")
    core = leaf_instances(CELLS / "lna_core.sp", "lna_core")
    assert set(macro) == LEAVES
    assert macro == core


def test_comparison_sees_a_swapped_net(tmp_path):
    text = (CELLS / "lna_core.sp").read_text().replace("ICORE  ICAS  VDD", "ICAS  ICORE  VDD", 1)
    (tmp_path / "lna_core.sp").write_text(text)
    core = leaf_instances(tmp_path / "lna_core.sp", "lna_core")
    assert core != leaf_instances(CELLS / "komet_lna.sp", "komet_lna")
