#!/usr/bin/env python3
# ==============================================================================
# trim.py  gain after trim against the typical part
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna import bench
from komet_lna.trim import NOMINAL_CODE, TESTER_CODES, trim_code

CODES = list(range(16))


def trimmed_gains(header, env, folder, name, corner_vdd):
    """Tester readings at 25 C and 1.80 V, then every code at the corner, in one run."""
    steps = [("tester", bench.TESTER_TEMP, bench.TESTER_VDD, list(TESTER_CODES)),
             ("corner", env["temp"], corner_vdd, CODES)]
    table = bench.gain_table(header, env["netlist"], folder, name, steps)
    code = trim_code(table["tester"])
    return code, table["corner"]


def main():
    env = bench.environment()
    folder = env["folder"]

    # part under test, at its own process, supply and mismatch sample
    code, gains = trimmed_gains(env["header"], env, folder, "part", env["vdd"])

    # typical part at the same temperature and the typical supply
    typical_header = bench.typical_header(env["temp"], bench.TESTER_VDD)
    typical_code, typical = trimmed_gains(typical_header, env, folder, "typical", bench.TESTER_VDD)

    print(f"trim_code = {code}")
    print(f"typical_trim_code = {typical_code}")
    print(f"gain_trimmed_db = {gains[code]:.5f}")
    print(f"typical_gain_trimmed_db = {typical[typical_code]:.5f}")
    print(f"gain_error_db = {gains[code] - typical[typical_code]:.5f}")
    print(f"spread_db = {gains[NOMINAL_CODE] - typical[NOMINAL_CODE]:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
