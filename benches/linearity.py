#!/usr/bin/env python3
# ==============================================================================
# linearity.py  input P1dB and IIP3 at the nominal code
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna import bench
from komet_lna.linearity import (clear_of_floor, input_p1db, load_dbm, source_emf,
                                 tone_amplitudes, two_tone_iip3)
from komet_lna.measure import read_wrdata

NOMINAL_CODE = 5

# time grid
# Every transient starts from the operating point with its tones on and is
# written on a 10.25 ps grid, forty points a period of 2.44 GHz, so that each
# window below is a whole number of points and of periods of every tone. The
# match settles in 2 ns. The bias drifts under a large tone, but only by
# 0.015 dB of gain in 40 ns at -10 dBm, so it is not waited for.
STEP_S   = 1.0 / (40 * bench.FREQUENCY_HZ)
SETTLE_S = 480 * STEP_S

# compression: one tone at 2.44 GHz, 4.92 ns window (12 periods), 10.25 ps bound
COMPRESSION_DBM    = (-40, -30, -26, -24, -22, -21, -20, -19, -18, -17, -16, -14, -12)
COMPRESSION_WINDOW = 480 * STEP_S
COMPRESSION_BOUND  = STEP_S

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
# Deck
# ------------------------------------------------------------------------------

def fixture(tones_hz):
    """The part at code 5 between a 50 ohm source of one or two tones and a 50 ohm load."""
    body = bench.supply()
    node = "0"
    for number, frequency in enumerate(tones_hz, start=1):
        body += f"vtone{number}  src{number}  {node}  dc 0 sin(0 0 {frequency:.10g})\n"
        node = f"src{number}"
    body += (f"rsrc   {node}  blk  50\n"
             "cblk   blk  rfin  22p\n"
             "rload  rfout  0  50\n")
    body += bench.part("dut", "rfin", "rfout", NOMINAL_CODE)
    body += ".option method=gear\n.save v(rfout)\n"
    return body


def sweep(env, folder, name, tones_hz, levels_dbm, window_s, bound_s):
    """The output record at each level, one transient a level in one ngspice run."""
    stop = SETTLE_S + window_s
    control = [".control"]
    for index, level in enumerate(levels_dbm):
        emf = source_emf(level)
        for number, frequency in enumerate(tones_hz, start=1):
            control.append(f"alter @vtone{number}[sin] = [ 0 {emf:.10g} {frequency:.10g} ]")
        control.append(f"tran {STEP_S:.12g} {stop:.12g} 0 {bound_s:.12g}")
        control.append("linearize v(rfout)")
        control.append(f"wrdata {name}_{index}.txt v(rfout)")
    control.append(".endc")
    text = bench.deck(f"linearity: {name}", env["header"], env["netlist"],
                      fixture(tones_hz) + "\n".join(control) + "\n")
    bench.run(text, folder, name)

    return [read_wrdata(Path(folder) / f"{name}_{index}.txt", ["rfout"], scale="time")
            for index in range(len(levels_dbm))]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def compression(env, folder):
    readings = sweep(env, folder, "compression", TONES_HZ[:1], COMPRESSION_DBM,
                     COMPRESSION_WINDOW, COMPRESSION_BOUND)
    gains = []
    for level, data in zip(COMPRESSION_DBM, readings):
        amplitude, = tone_amplitudes(data["time"], data["rfout"], TONES_HZ[0], COMPRESSION_WINDOW)
        gains.append(load_dbm(amplitude) - level)
    return input_p1db(COMPRESSION_DBM, gains), gains[0]


def intercept(env, folder):
    f1, f2 = TONES_HZ
    products = (f1, f2, 2 * f1 - f2, 2 * f2 - f1, 4 * f1 - 3 * f2, 4 * f2 - 3 * f1)

    # One run a level keeps each run near a minute.
    powers = []
    for index, level in enumerate(INTERCEPT_DBM):
        data, = sweep(env, folder, f"intercept_{index}", TONES_HZ, [level],
                      INTERCEPT_WINDOW, INTERCEPT_BOUND)
        amplitudes = tone_amplitudes(data["time"], data["rfout"], products, INTERCEPT_WINDOW)
        powers.append([load_dbm(amplitude) for amplitude in amplitudes])
    lower, upper, lower_im3, upper_im3, lower_floor, upper_floor = zip(*powers)

    margin = clear_of_floor(lower_im3 + upper_im3, lower_floor + upper_floor, FLOOR_MARGIN_DB)
    return two_tone_iip3(INTERCEPT_DBM, lower, upper, lower_im3, upper_im3) + (margin,)


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    env = bench.environment()
    folder = env["folder"]

    p1db_dbm, gain_db = compression(env, folder)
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
