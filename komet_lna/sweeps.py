# ==============================================================================
# sweeps.py  tone sweeps of one part for the linearity benches
# ==============================================================================

from pathlib import Path

from komet_lna import bench
from komet_lna.linearity import input_p1db, load_dbm, source_emf, tone_amplitudes
from komet_lna.measure import read_wrdata

# time grid
# Every transient starts from the operating point with its tones on and is
# written on a 10.25 ps grid, forty points a period of 2.44 GHz, so that each
# window below is a whole number of points and of periods of every tone. The
# match settles in 2 ns. The bias drifts under a large tone, but only by
# 0.015 dB of gain in 40 ns at -10 dBm, so it is not waited for.
STEP_S   = 1.0 / (40 * bench.FREQUENCY_HZ)
SETTLE_S = 480 * STEP_S

# compression: one tone at 2.44 GHz, 4.92 ns window (12 periods), 10.25 ps bound
COMPRESSION_WINDOW = 480 * STEP_S
COMPRESSION_BOUND  = STEP_S


def fixture(tones_hz, code, lowgain=0):
    """The part between a 50 ohm source of one or two tones and a 50 ohm load."""
    body = bench.supply()
    node = "0"
    for number, frequency in enumerate(tones_hz, start=1):
        body += f"vtone{number}  src{number}  {node}  dc 0 sin(0 0 {frequency:.10g})\n"
        node = f"src{number}"
    body += (f"rsrc   {node}  blk  50\n"
             "cblk   blk  rfin  22p\n"
             "rload  rfout  0  50\n")
    body += bench.part("dut", "rfin", "rfout", code, lowgain=lowgain)
    body += ".option method=gear\n.save v(rfout)\n"
    return body


def sweep(env, folder, name, tones_hz, levels_dbm, window_s, bound_s, code, lowgain=0):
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
                      fixture(tones_hz, code, lowgain) + "\n".join(control) + "\n")
    bench.run(text, folder, name)

    return [read_wrdata(Path(folder) / f"{name}_{index}.txt", ["rfout"], scale="time")
            for index in range(len(levels_dbm))]


def compression(env, folder, levels_dbm, code, lowgain=0, name="compression"):
    """Input P1dB in dBm, and the gain at the lowest level, of one tone at 2.44 GHz."""
    readings = sweep(env, folder, name, [bench.FREQUENCY_HZ], levels_dbm,
                     COMPRESSION_WINDOW, COMPRESSION_BOUND, code, lowgain)
    gains = []
    for level, data in zip(levels_dbm, readings):
        amplitude, = tone_amplitudes(data["time"], data["rfout"], bench.FREQUENCY_HZ, COMPRESSION_WINDOW)
        gains.append(load_dbm(amplitude) - level)
    return input_p1db(levels_dbm, gains), gains[0]
