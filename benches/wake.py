#!/usr/bin/env python3
# ==============================================================================
# wake.py  wake-up from an EN edge, 47 pF block
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna import bench
from komet_lna.windows import settling_time

NOMINAL_CODE = 5
TONE_DBM     = -30.0
TOLERANCE_DB = 0.5

# The part sits powered down, with its gate and RFIN at VDD, until EN rises
# at 1 us. The windows are 0.5 us apart up to 5 us, so the settling time is
# read to the next 0.5 us above, and the last window, 11 us after the edge,
# is the final tone.
EDGE_S   = 1.0e-6
DELAYS_S = tuple(delay * 1e-6 for delay in (0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 6.0, 8.0, 11.0))


def main():
    env = bench.environment()
    starts = [EDGE_S + delay for delay in DELAYS_S]
    part = bench.part("dut", "rfin", "rfout", NOMINAL_CODE, enable=0,
                      edges={"en": [(EDGE_S, 1)]}, sink="mirror")
    gains, data = bench.window_gains(env, "wake", "wake: EN edge with a 47 pF block", starts, "47p",
                                     part, TONE_DBM, probes=("rfin",))
    settled = settling_time(DELAYS_S, gains, gains[-1], TOLERANCE_DB)

    before = data["time"].real < EDGE_S
    print(f"wake_rfin_powerdown_v = {float(np.mean(data['rfin'].real[before])):.4f}")
    print(f"wake_first_gain_db = {gains[0]:.4f}")
    print(f"wake_final_gain_db = {gains[-1]:.4f}")
    print(f"wake_en_us = {settled * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
