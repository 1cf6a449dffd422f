#!/usr/bin/env python3
# ==============================================================================
# lowgain.py  low-gain S-parameters, noise, power and compression
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna import bench, sweeps

# One tone at 2.44 GHz up to +12 dBm, where the protection junctions conduct.
COMPRESSION_DBM = (-20, -10, -6, -4, -2, -1, 0, 1, 2, 3, 4, 5, 6, 8, 10, 12)


def main():
    env = bench.environment()
    folder = env["folder"]
    header, netlist = env["header"], env["netlist"]

    # The tester trims in high gain, and the same code serves both modes.
    readings, code = bench.tester_trim(header, netlist, folder)

    high_s21_db, _ = bench.sparameters(header, netlist, code, folder)
    low_s21_db, low_s11_db = bench.sparameters(header, netlist, code, folder, lowgain=1)
    low_nf_db, _ = bench.noise_figure(header, netlist, code, folder, "noise_lowgain", lowgain=1)
    low_power_mw, low_rfin_v = bench.operating_point(header, netlist, code, folder, lowgain=1)
    high_power_mw, high_rfin_v = bench.operating_point(header, netlist, code, folder)
    p1db_dbm, tone_gain_db = sweeps.compression(env, folder, COMPRESSION_DBM, code, lowgain=1,
                                                name="compression_lowgain")

    print(f"trim_code = {code}")
    print(f"high_s21_db = {high_s21_db:.4f}")
    print(f"lowgain_s21_db = {low_s21_db:.4f}")
    print(f"gain_step_db = {high_s21_db - low_s21_db:.4f}")
    print(f"lowgain_s11_db = {low_s11_db:.4f}")
    print(f"lowgain_nf_db = {low_nf_db:.4f}")
    print(f"lowgain_power_mw = {low_power_mw:.4f}")
    print(f"high_power_mw = {high_power_mw:.4f}")
    print(f"lowgain_rfin_v = {low_rfin_v:.4f}")
    print(f"high_rfin_v = {high_rfin_v:.4f}")
    print(f"lowgain_tone_gain_db = {tone_gain_db:.4f}")
    print(f"lowgain_p1db_dbm = {p1db_dbm:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
