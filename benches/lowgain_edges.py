#!/usr/bin/env python3
# ==============================================================================
# lowgain_edges.py  settling after LOWGAIN edges and the round trip
# ==============================================================================

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna import bench
from komet_lna.linearity import source_emf
from komet_lna.measure import read_wrdata
from komet_lna.windows import STEP_S, settling_time, tone_lines, window_amplitudes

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


def deck(env):
    emf = source_emf(TONE_DBM)
    starts = [BEFORE_S] + [edge + delay for edge in (RISE_S, FALL_S) for delay in DELAYS_S]
    body = bench.supply() + tone_lines(starts, emf, "src") + (
        "rsrc   src    blk    50\n"
        "cblk   blk    rfin   22p\n"
        "rload  rfout  0      50\n")
    body += bench.part("dut", "rfin", "rfout", NOMINAL_CODE,
                       edges={"lowgain": [(RISE_S, 1), (FALL_S, 0)]})
    stop = starts[-1] + 15e-9
    body += (".option method=gear\n"
             ".save v(rfout)\n"
             ".control\n"
             f"tran {STEP_S:.12g} {stop:.12g} 0 2n\n"
             "wrdata edges.txt v(rfout)\n"
             ".endc\n")
    return bench.deck("lowgain_edges: LOWGAIN up and down", env["header"], env["netlist"], body), starts, emf


def main():
    env = bench.environment()
    folder = env["folder"]
    text, starts, emf = deck(env)
    bench.run(text, folder, "edges")

    data = read_wrdata(Path(folder) / "edges.txt", ["rfout"], scale="time")
    amplitudes = window_amplitudes(data["time"].real, data["rfout"].real, starts)
    gains = 20 * np.log10(2 * np.array(amplitudes) / emf)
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
