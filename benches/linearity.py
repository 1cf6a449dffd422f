#!/usr/bin/env python3
# ==============================================================================
# linearity.py  input P1dB and IIP3 at the nominal code
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna import bench, sweeps
from komet_lna.linearity import clear_of_floor, load_dbm, tone_amplitudes, two_tone_iip3

NOMINAL_CODE = 5

STEP_S = sweeps.STEP_S

# compression: one tone at 2.44 GHz
COMPRESSION_DBM = (-40, -30, -26, -24, -22, -21, -20, -19, -18, -17, -16, -14, -12)

# intercept: 2.44 and 2.46 GHz, 50 ns window (122 and 123 periods), 5.12 ps bound
# IM3 falls at 2.42 and 2.48 GHz, and the seventh-order products at 2.38 and
# 2.52 GHz show the numerical floor. With the 10.25 ps bound the floor was
# near -120 dBm and moved IIP3 by up to 0.5 dB between levels, and it rose to
# -80 dBm when a tighter reltol made the steps irregular. The 5.12 ps bound
# puts it near -150 dBm. At -30 dBm a tone the IM3 slope read 3.09 and IIP3
# read 0.4 dB below its value at -40 dBm, so the levels stop at -35 dBm.
TONES_HZ          = (2.44e9, 2.46e9)
INTERCEPT_DBM     = (-45, -40, -35)
INTERCEPT_WINDOW  = 4880 * STEP_S
INTERCEPT_BOUND   = STEP_S / 2
FLOOR_MARGIN_DB   = 20.0


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def intercept(env, folder):
    f1, f2 = TONES_HZ
    products = (f1, f2, 2 * f1 - f2, 2 * f2 - f1, 4 * f1 - 3 * f2, 4 * f2 - 3 * f1)

    # One run a level keeps each run near a minute.
    powers = []
    for index, level in enumerate(INTERCEPT_DBM):
        data, = sweeps.sweep(env, folder, f"intercept_{index}", TONES_HZ, [level],
                             INTERCEPT_WINDOW, INTERCEPT_BOUND, NOMINAL_CODE)
        amplitudes = tone_amplitudes(data["time"], data["rfout"], products, INTERCEPT_WINDOW)
        powers.append([load_dbm(amplitude) for amplitude in amplitudes])
    lower, upper, lower_im3, upper_im3, lower_floor, upper_floor = zip(*powers)

    # The floor is read at each level against that level's products, because
    # the integration error that makes it grows with the tones: with the
    # low-gain leaf in the core it reads about 103 dB under the tones at every
    # level, where it read near -150 dBm before.
    margin = min(clear_of_floor(level_im3, level_floor, FLOOR_MARGIN_DB)
                 for level_im3, level_floor in zip(zip(lower_im3, upper_im3),
                                                   zip(lower_floor, upper_floor)))
    return two_tone_iip3(INTERCEPT_DBM, lower, upper, lower_im3, upper_im3) + (margin,)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = bench.environment()
    folder = env["folder"]

    p1db_dbm, gain_db = sweeps.compression(env, folder, COMPRESSION_DBM, NOMINAL_CODE)
    iip3_dbm, im3_slope, fundamental_slope, floor_margin_db = intercept(env, folder)

    print(f"tone_gain_db = {gain_db:.4f}")
    print(f"p1db_in_dbm = {p1db_dbm:.3f}")
    print(f"iip3_dbm = {iip3_dbm:.3f}")
    print(f"im3_slope = {im3_slope:.4f}")
    print(f"fundamental_slope = {fundamental_slope:.4f}")
    print(f"im3_floor_margin_db = {floor_margin_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
