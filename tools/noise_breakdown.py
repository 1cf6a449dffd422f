#!/usr/bin/env python3
# ==============================================================================
# noise_breakdown.py  noise factor terms of the macro at tt
# ==============================================================================
# Runs the rf bench's .noise deck on the kit's typical models at 25 C, 1.80 V
# and code 5, and prints each device's share of the noise factor. The result
# is recorded in the design notes.

import re
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna import bench
from komet_lna.measure import noise_figure_db

GROUPS = [
    ("M1",                 r"xamp\.xm1\."),
    ("M2 (cascode)",       r"xamp\.xm2\."),
    ("Lg loss",            r"xlg\."),
    ("Ls loss",            r"xls\."),
    ("Rg",                 r"\.rg"),
    ("Rf",                 r"xamp\.xrf\."),
    ("junctions",          r"xesd\."),
    ("load (Ld loss, RL)", r"xld\.|xamp\.xrl\."),
    ("buffer",             r"xbuf\.xm[fs]\."),
    ("bias paths",         r"xamp\.x(m1r|m2r|ms|rb|rs|rcas)\.|xbuf\.(xmd|xrfl)\.|xdac\."),
]


def main():
    with tempfile.TemporaryDirectory() as folder:
        netlist = bench.schematic_netlist(folder)
        body = bench.noise_fixture(5) + (".control\n"
                 f"noise v(rfout) vin lin 1 {bench.FREQUENCY_HZ:g} {bench.FREQUENCY_HZ:g} 1\n"
                 "print all\n"
                 ".endc\n")
        header = bench.typical_header(bench.TESTER_TEMP, bench.TESTER_VDD)
        log = bench.run(bench.deck("noise breakdown", header, netlist, body), folder, "noise")

    total = float(re.search(r"^onoise_spectrum = (\S+)", log, re.M).group(1)) ** 2
    inoise = float(re.search(r"^inoise_spectrum = (\S+)", log, re.M).group(1))
    factor = 10 ** (noise_figure_db(inoise) / 10)
    terms = defaultdict(float)
    for name, value in re.findall(r"^onoise[._](\S+) = (\S+)$", log, re.M):
        # device totals only, not their mechanisms (.id, .1overf, _thermal, ...)
        if re.search(r"_thermal$|_1overf$", name) or re.search(r"msky130_fd_pr__\w+\.", name):
            continue
        if name == "spectrum":
            continue
        group = next((label for label, pattern in GROUPS if re.search(pattern, name)), "other")
        terms[group] += float(value) ** 2

    print(f"NF {noise_figure_db(inoise):.2f} dB, F - 1 = {factor - 1:.3f}")
    for label, _ in GROUPS + [("other", "")]:
        print(f"  {label:20s} {(factor - 1) * terms[label] / total:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
