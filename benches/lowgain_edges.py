#!/usr/bin/env python3
# ==============================================================================
# lowgain_edges.py  settling after LOWGAIN edges and the round trip
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna import bench
from komet_lna.windows import settling_time

NOMINAL_CODE = 5
TONE_DBM     = -30.0
TOLERANCE_DB = 0.5

# High gain is read at 0.5 us, LOWGAIN rises at 1 us and falls at 5 us, and
# each edge is followed by windows up to 3.5 us later, the last of which is
# the final tone of that mode.
BEFORE_S = 0.5e-6
RISE_S   = 1.0e-6
FALL_S   = 5.0e-6
DELAYS_S = tuple(delay * 1e-6 for delay in (0.25, 0.5, 0.75, 1.0, 1.5, 2.0, 2.5, 3.5))


def main():
    env = bench.environment()
    starts = [BEFORE_S] + [edge + delay for edge in (RISE_S, FALL_S) for delay in DELAYS_S]
    part = bench.part("dut", "rfin", "rfout", NOMINAL_CODE,
                      edges={"lowgain": [(RISE_S, 1), (FALL_S, 0)]})
    gains, _ = bench.window_gains(env, "edges", "lowgain_edges: LOWGAIN up and down", starts, "22p",
                                  part, TONE_DBM)
    before, low, high = gains[0], gains[1:1 + len(DELAYS_S)], gains[1 + len(DELAYS_S):]
    into_low = settling_time(DELAYS_S, low, low[-1], TOLERANCE_DB)
    into_high = settling_time(DELAYS_S, high, high[-1], TOLERANCE_DB)

    print(f"edges_high_before_db = {before:.4f}")
    print(f"edges_low_db = {low[-1]:.4f}")
    print(f"edges_high_after_db = {high[-1]:.4f}")
    print(f"round_trip_db = {high[-1] - before:.4f}")
    print(f"settle_into_low_us = {into_low * 1e6:.3f}")
    print(f"settle_into_high_us = {into_high * 1e6:.3f}")
    print(f"settle_us = {max(into_low, into_high) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
