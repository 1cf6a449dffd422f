# ==============================================================================
# blocks.py  block runs that give the model its parameters
# ==============================================================================
# Every block is biased as in the macro: the DAC feeds the core and the
# buffer, the junctions and the buffer take their DC from the core through
# 1 H chokes, and Ld carries the drain current through another. At RF the
# chokes are open and the 1 uF blocks are shorts, so each block is measured
# alone at its own ports. The lumped values come from the macro's own file.

import re
from pathlib import Path

import numpy as np
import skrf

from komet_lna import bench
from komet_lna.measure import MeasureError, read_figures, read_wrdata
from komet_lna.model import (BAND_HZ, BlockRuns, Lumped, ModelError, Z0_OHM,
                             noise_from_source_pull)

PASSIVES = bench.ROOT / "models" / "lna_passives.sp"

POINTS = 9      # 2.40 to 2.48 GHz in 10 MHz steps

# Source networks of the noise runs: R (ohm), L (H) and C (F) in series. The
# C is the DC block of the source. At 2.44 GHz they are about 50, 10 and
# 200 ohm, and 50 ohm with +j100 and -j100 ohm.
SOURCE_PULL = (
    (50.0,  0.4254e-9, 10e-12),
    (10.0,  0.4254e-9, 10e-12),
    (200.0, 0.4254e-9, 10e-12),
    (50.0,  6.95e-9,   10e-12),
    (50.0,  0.4254e-9, 0.6124e-12),
)


# ------------------------------------------------------------------------------
# Lumped values and topology of the macro
# ------------------------------------------------------------------------------
# The model is a cascade in this order, so every instance of the macro must
# sit on the nodes below. A macro that differs is refused, not modelled.

TOPOLOGY = {
    "xpad":         ("RFIN", "VSS", "lna_pad"),
    "xesd":         ("RFIN", "VDD", "VSS", "lna_esd_diodes"),
    "xlg":          ("RFIN", "LGOUT", "lna_inductor"),
    "rg":           ("LGOUT", "GATE"),
    "xamp":         ("GATE", "SOURCE", "DRAIN", "ICORE", "ICAS", "VDD", "VSS", "lna_amp"),
    "xls":          ("SOURCE", "VSS", "lna_inductor"),
    "xld":          ("VDD", "DRAIN", "lna_inductor"),
    "xbuf":         ("DRAIN", "RFOUT", "IBUF", "VDD", "VSS", "lna_buffer"),
    "xdac":         ("IREFI", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "ICORE", "ICAS", "IBUF",
                     "VDD", "VSS", "lna_trim_dac"),
    "xmode":        ("EN", "LOWGAIN", "IREF", "IREFI", "ICORE", "ICAS", "IBUF", "LG",
                     "VDD", "VSS", "lna_mode"),
    "xlow":         ("GATE", "DRAIN", "LG", "VSS", "lna_lowgain"),
    "xclamp":       ("CLAMPVDD", "CLAMPVSS", "lna_esd_clamp"),
    "xdecap":       ("DECAPVDD", "VSS", "lna_decap"),
    "xwiring":      ("RFIN", "GATE", "SOURCE", "DRAIN", "RFOUT", "ICORE", "ICAS", "IBUF",
                     "IREFI", "LG", "VSS", "lna_core_wiring"),
    "rw_clamp_vdd": ("VDD", "CLAMPVDD"),
    "rw_clamp_vss": ("CLAMPVSS", "VSS"),
    "rw_decap":     ("VDD", "DECAPVDD"),
}

# the model's inductor equation, as the SPICE writes it
INDUCTOR_LINES = ["lind A mid {l}", "rloss mid B {6.283185307*f0*l/q}"]

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*",
                     re.I | re.ASCII)


def spice_number(text):
    """A SPICE value such as 4.5n, 161f, 0.57 or 2.44e9 (unit letters after the scale are ignored)."""
    match = _NUMBER.fullmatch(text.strip())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    scale = _SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def _subckt_lines(text, name):
    """Header and instance lines of one subcircuit.

    Comments and trailing $ and ; notes are removed, + continuation lines
    joined, and blanks around = dropped.
    """
    lines = []
    for line in text.splitlines():
        line = re.split(r"[$;]", line)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    lines = [re.sub(r"\s*=\s*", "=", line) for line in lines]

    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{name}\b", line, re.I)]
    if len(starts) != 1:
        raise ModelError(f"no single subcircuit {name}")
    ends = [i for i in range(starts[0], len(lines)) if re.match(r"\.ends\b", lines[i], re.I)]
    if not ends:
        raise ModelError(f"subcircuit {name} has no .ends")
    return lines[starts[0]], lines[starts[0] + 1:ends[0]]


def _parameters(words):
    values = {}
    for word in words:
        key, separator, value = word.partition("=")
        if not separator:
            raise ModelError(f"{word!r} is not a parameter")
        values[key.lower()] = value
    return values


def macro_lumped(macro=bench.MACRO, passives=PASSIVES):
    """Lumped values of the macro, after checking its topology against the model's."""
    macro, passives = Path(macro), Path(passives)
    try:
        macro_text, passive_text = macro.read_text(), passives.read_text()
    except OSError as error:
        raise ModelError(f"cannot read the macro: {error}") from None

    instances = {}
    for line in _subckt_lines(macro_text, "komet_lna")[1]:
        words = line.split()
        name = words[0].lower()
        if name in instances:
            raise ModelError(f"{macro}: {words[0]} is given twice")
        instances[name] = words[1:]
    if set(instances) != set(TOPOLOGY):
        extra = sorted(set(instances) - set(TOPOLOGY))
        missing = sorted(set(TOPOLOGY) - set(instances))
        raise ModelError(f"{macro}: the model's topology differs (extra {extra}, missing {missing})")

    values = {}
    for name, nodes in TOPOLOGY.items():
        words = instances[name]
        if [word.upper() for word in words[:len(nodes)]] != [node.upper() for node in nodes]:
            raise ModelError(f"{macro}: {name} is on {' '.join(words[:len(nodes)])}, "
                             f"the model has it on {' '.join(nodes)}")
        rest = words[len(nodes):]
        if name.startswith("r"):
            if len(rest) != 1:
                raise ModelError(f"{macro}: {name} has no single value")
            values[name] = spice_number(rest[0])
        elif nodes[-1] == "lna_inductor":
            # Q, f0 or m on one instance would leave the model's equation
            # behind, so an inductor may set its inductance alone.
            parameters = _parameters(rest)
            if set(parameters) != {"l"}:
                raise ModelError(f"{macro}: {name} sets {', '.join(sorted(parameters))}; "
                                 f"the model reads l alone")
            values[name] = spice_number(parameters["l"])
        elif rest:
            raise ModelError(f"{macro}: {name} has parameters the model does not read")

    header, inductor = _subckt_lines(passive_text, "lna_inductor")
    defaults = _parameters(header.split()[4:])
    if [" ".join(line.split()) for line in inductor] != INDUCTOR_LINES:
        raise ModelError(f"{passives}: lna_inductor is not L with a series loss of 2 pi f0 L / Q")
    pad = [line.split() for line in _subckt_lines(passive_text, "lna_pad")[1]]
    if (len(pad) != 1 or len(pad[0]) != 4 or not pad[0][0].lower().startswith("c")
            or [word.upper() for word in pad[0][1:3]] != ["PAD", "VSS"]):
        raise ModelError(f"{passives}: lna_pad is not one capacitor from PAD to VSS")
    pad_value = re.sub(r"^c=", "", pad[0][3], flags=re.I)

    lumped = Lumped(pad_f=spice_number(pad_value), lg_h=values["xlg"], rg_ohm=values["rg"],
                    ls_h=values["xls"], ld_h=values["xld"], q=spice_number(defaults["q"]),
                    q_hz=spice_number(defaults["f0"]))
    rails = (values["rw_clamp_vdd"], values["rw_clamp_vss"], values["rw_decap"])
    return lumped, rails


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fixture(lumped, rails, code):
    """The macro's DC network with its blocks apart at RF."""
    return bench.supply() + bench.bias_pins("dut", code) + f"""
xdac          iref_dut trim0_dut trim1_dut trim2_dut trim3_dut icore icas ibuf vdd 0 lna_trim_dac
rw_clamp_vdd  vdd  clampvdd  {rails[0]:.6g}
rw_clamp_vss  clampvss  0  {rails[1]:.6g}
xclamp        clampvdd clampvss lna_esd_clamp
rw_decap      vdd  decapvdd  {rails[2]:.6g}
xdecap        decapvdd 0 lna_decap

* junctions
xesd          pad  vdd  0  lna_esd_diodes
lchoke_pad    pad  gate  1

* core with Ls, and the low-gain path from GATE to DRAIN as high gain
* leaves it, switched off with LG at VSS
xamp          gate source drain icore icas vdd 0 lna_amp
xlow          gate drain 0 0 lna_lowgain
xls           source sense  lna_inductor  l={lumped.ls_h:.6g}
vsense        sense  0  dc 0

* Ld feeds the drain; its RF part is an element of the model
xld           vdd  ldout  lna_inductor  l={lumped.ld_h:.6g}
lchoke_drain  ldout  drain  1

* buffer
lchoke_in     drain  in  1
xbuf          in  rfout  ibuf  vdd  0  lna_buffer

xwiring       pad gate source drain rfout icore icas ibuf iref_dut 0 0 lna_core_wiring
"""


def _code_and_bias(code, vdd):
    """Control lines that move the fixture to a code and print its bias."""
    return (bench.set_code("dut", code, vdd)
            + "op\n"
            + f"let gate_v_code{code} = v(gate)\n"
            + f"let core_ma_code{code} = 1000*i(vsense)\n"
            + f'echo "gate_v_code{code} = $&gate_v_code{code}"\n'
            + f'echo "core_ma_code{code} = $&core_ma_code{code}"\n')


# S-parameter ports: 1 junctions, 2 and 3 core, 4 and 5 buffer
SP_PORTS = """
vport1  port1  0  dc 0 ac 1 portnum 1 z0 50
cport1  port1  pad    1u
vport2  port2  0  dc 0 ac 0 portnum 2 z0 50
cport2  port2  gate   1u
vport3  port3  0  dc 0 ac 0 portnum 3 z0 50
cport3  port3  drain  1u
vport4  port4  0  dc 0 ac 0 portnum 4 z0 50
cport4  port4  in     1u
vport5  rfout  0  dc 0 ac 0 portnum 5 z0 50
"""
SP_VECTORS = ("s_1_1", "s_2_2", "s_2_3", "s_3_2", "s_3_3", "s_4_4", "s_4_5", "s_5_4", "s_5_5")


def sparameter_deck(header, netlist, lumped, rails, codes, vdd):
    control = [".control"]
    for code in codes:
        control.append(_code_and_bias(code, vdd).rstrip())
        control.append(f"sp lin {POINTS} {BAND_HZ[0]:g} {BAND_HZ[1]:g}")
        control.append(f"wrdata sp_code{code}.txt " + " ".join(SP_VECTORS))
    control.append(".endc")
    body = fixture(lumped, rails, codes[0]) + SP_PORTS + "\n".join(control) + "\n"
    return bench.deck("model: block S-parameters", header, netlist, body)


# Noise runs: a noiseless source network into the junctions, the core's GATE
# and the buffer's IN, and noiseless 50 ohm loads on DRAIN and RFOUT.
NOISE_PORTS = """
vsrc_pad   src_pad   0  dc 0 ac 1
rsrc_pad   src_pad   rs_pad   50 noisy=0
lsrc_pad   rs_pad    ls_pad   {inductance:g}
csrc_pad   ls_pad    pad      {capacitance:g}
vsrc_gate  src_gate  0  dc 0 ac 1
rsrc_gate  src_gate  rs_gate  50 noisy=0
lsrc_gate  rs_gate   ls_gate  {inductance:g}
csrc_gate  ls_gate   gate     {capacitance:g}
cload_drain  drain  load_drain  1u
rload_drain  load_drain  0  50 noisy=0
vsrc_in    src_in    0  dc 0 ac 1
rsrc_in    src_in    rs_in    50 noisy=0
lsrc_in    rs_in     ls_in    {inductance:g}
csrc_in    ls_in     in       {capacitance:g}
rload_out  rfout  0  50 noisy=0
"""
NOISE_RUNS = (("core", "v(load_drain)", "gate"), ("buffer", "v(rfout)", "in"))


def noise_deck(header, netlist, lumped, rails, codes, vdd):
    """Input-referred noise of the core and the buffer at every source network, and of the junctions."""
    control = [".control"]
    analyses = 0

    def noise(output, source, name):
        nonlocal analyses
        # Each noise analysis makes a spectrum plot and an integrated one.
        control.append(f"noise {output} {source} lin {POINTS} {BAND_HZ[0]:g} {BAND_HZ[1]:g}")
        control.append(f"setplot noise{2 * analyses + 1}")
        control.append(f"wrdata {name}.txt inoise_spectrum")
        control.append("setplot const")
        analyses += 1

    for code in codes:
        control.append(_code_and_bias(code, vdd).rstrip())
        for index, (resistance, inductance, capacitance) in enumerate(SOURCE_PULL):
            for _, _, port in NOISE_RUNS:
                control.append(f"alter rsrc_{port} = {resistance:g}")
                control.append(f"alter lsrc_{port} = {inductance:g}")
                control.append(f"alter csrc_{port} = {capacitance:g}")
            for block, output, port in NOISE_RUNS:
                noise(output, f"vsrc_{port}", f"noise_{block}_code{code}_source{index}")
        noise("v(pad)", "vsrc_pad", f"noise_junctions_code{code}")
    control.append(".endc")
    _, inductance, capacitance = SOURCE_PULL[0]
    ports = NOISE_PORTS.format(inductance=inductance, capacitance=capacitance)
    body = fixture(lumped, rails, codes[0]) + ports + "\n".join(control) + "\n"
    return bench.deck("model: block noise", header, netlist, body)


# ------------------------------------------------------------------------------
# Runs and readings
# ------------------------------------------------------------------------------

def _run(text, folder, name):
    try:
        log = bench.run(text, folder, name)
    except bench.BenchError as error:
        raise ModelError(str(error)) from None
    try:
        return read_figures(log)
    except MeasureError as error:
        raise ModelError(f"{Path(folder) / name}.log: {error}") from None


def _read(path, names):
    try:
        data = read_wrdata(path, names)
    except MeasureError as error:
        raise ModelError(str(error)) from None
    frequency = data["frequency"].real
    expected = np.linspace(BAND_HZ[0], BAND_HZ[1], POINTS)
    if frequency.shape != expected.shape or not np.allclose(frequency, expected, rtol=1e-9):
        raise ModelError(f"{path}: frequencies are not {POINTS} points from "
                         f"{BAND_HZ[0] / 1e9:g} to {BAND_HZ[1] / 1e9:g} GHz")
    return frequency, data


def source_impedances(frequency_hz):
    """Impedance of every source network at each frequency, one row a network."""
    omega = 2 * np.pi * np.asarray(frequency_hz)
    return np.array([resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
                     for resistance, inductance, capacitance in SOURCE_PULL])


def read_sparameters(path):
    """Junction admittance and the core's and buffer's Y-parameters from one wrdata file."""
    frequency, data = _read(path, SP_VECTORS)
    for name in SP_VECTORS:
        if data[name].dtype.kind != "c":
            raise ModelError(f"{path}: {name} is not complex")

    def matrix(first, second):
        s = np.empty((len(frequency), 2, 2), dtype=complex)
        for row, port in enumerate((first, second)):
            for column, other in enumerate((first, second)):
                s[:, row, column] = data[f"s_{port}_{other}"]
        return skrf.network.s2y(s, z0=Z0_OHM)

    s11 = data["s_1_1"]
    junction_y = (1 - s11) / (1 + s11) / Z0_OHM
    return frequency, junction_y, matrix(2, 3), matrix(4, 5)


def read_noise(folder, block, code):
    """ABCD noise correlation matrix of a block from its source-pull runs."""
    readings = []
    for index in range(len(SOURCE_PULL)):
        frequency, data = _read(Path(folder) / f"noise_{block}_code{code}_source{index}.txt",
                                ["inoise"])
        readings.append(data["inoise"].real ** 2)
    return noise_from_source_pull(source_impedances(frequency), np.array(readings))


def read_junction_noise(folder, code):
    """Shunt noise current of the junctions, A^2/Hz."""
    frequency, data = _read(Path(folder) / f"noise_junctions_code{code}.txt", ["inoise"])
    noise = data["inoise"].real ** 2 / abs(source_impedances(frequency)[0]) ** 2
    if not np.all(np.isfinite(noise)) or np.any(noise < 0):
        raise ModelError("junction noise is not finite and positive")
    return noise


def block_runs(header, netlist, folder, codes, temp_c, vdd, noise=True):
    """Model parameters at one corner for each code, {code: BlockRuns}.

    Without noise the noise matrices are zero, which serves the gain shape.
    """
    codes = [int(code) for code in codes]
    if not codes:
        raise ModelError("no codes to run")
    lumped, rails = macro_lumped()
    folder = Path(folder)

    bias = _run(sparameter_deck(header, netlist, lumped, rails, codes, vdd), folder, "blocks_sp")
    if noise:
        noise_bias = _run(noise_deck(header, netlist, lumped, rails, codes, vdd), folder, "blocks_noise")

    runs = {}
    for code in codes:
        gate_v, core_ma = (bias.get(f"{name}_code{code}") for name in ("gate_v", "core_ma"))
        if gate_v is None or core_ma is None:
            raise ModelError(f"the block run printed no bias at code {code}")
        if not 0.5 < core_ma < 30:
            raise ModelError(f"core current {core_ma:g} mA at code {code} is not credible")
        if noise and abs(noise_bias.get(f"gate_v_code{code}", np.inf) - gate_v) > 1e-6:
            raise ModelError(f"the noise run's bias differs from the S-parameter run's at code {code}")

        frequency, junction_y, core_y, buffer_y = read_sparameters(folder / f"sp_code{code}.txt")
        zeros = np.zeros((len(frequency), 2, 2), dtype=complex)
        runs[code] = BlockRuns(
            frequency_hz=frequency, temp_c=temp_c,
            junction_y=junction_y,
            junction_noise=read_junction_noise(folder, code) if noise else np.zeros(len(frequency)),
            core_y=core_y, core_noise=read_noise(folder, "core", code) if noise else zeros,
            buffer_y=buffer_y, buffer_noise=read_noise(folder, "buffer", code) if noise else zeros,
            core_ma=core_ma, gate_v=gate_v)
    return runs, lumped
