# ==============================================================================
# bench.py  decks and ngspice runs of the command benches
# ==============================================================================

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from komet_lna.linearity import source_emf
from komet_lna.measure import noise_figure_db, read_figures, read_wrdata, worst_in_band
from komet_lna.merge import merged_cell
from komet_lna.trim import TESTER_CODES, trim_code
from komet_lna.windows import STEP_S as WINDOW_STEP_S, tone_lines, window_amplitudes

ROOT   = Path(__file__).resolve().parents[1]
MACRO  = ROOT / "cells" / "komet_lna.sp"
KIT_LIB = "libs.tech/combined/sky130.lib.spice"
CELLS  = ("lna_amp", "lna_buffer", "lna_trim_dac", "lna_esd_diodes", "lna_esd_clamp", "lna_decap",
          "lna_mode", "lna_lowgain")

ESD_LINE = re.compile(r"^xesd\s+RFIN\s+VDD\s+VSS\s+lna_esd_diodes\s*$", re.M)

FREQUENCY_HZ = 2.44e9
BAND_HZ      = (2.40e9, 2.48e9)
TESTER_TEMP  = 25.0
TESTER_VDD   = 1.80
IREF_A       = 20e-6

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# ngspice reports a failed operating point as warnings and goes on from
# another one, so these lines fail the run.
OP_FAILURES = re.compile(r"singular matrix|stepping failed|timestep too small|"
                         r"iteration limit|no convergence", re.I)


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Sign-off environment
# ------------------------------------------------------------------------------

def environment():
    """Corner, header, netlist and run folder that signoff hands a command bench."""
    names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
             "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    return {
        "corner":  os.environ["SIGNOFF_CORNER"],
        "header":  header,
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "folder":  Path(os.environ["SIGNOFF_DIR"]),
        "temp":    float(os.environ["SIGNOFF_TEMP"]),
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
    }


def header_at(header, temp, vdd):
    """The corner's header with its temperature and supply replaced."""
    lines = header.splitlines()
    temps = [i for i, line in enumerate(lines) if re.match(r"^\s*\.temp\s", line, re.I)]
    vdds = [i for i, line in enumerate(lines) if re.match(r"^\s*\.param\s+vdd\s*=", line, re.I)]
    if len(temps) != 1 or len(vdds) != 1:
        raise BenchError("the header must hold exactly one .temp and one .param vdd line")
    lines[temps[0]] = f".temp {temp:g}"
    lines[vdds[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def typical_header(temp, vdd):
    """The kit's own typical models, for the reference part of the trim bench."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is unset")
    library = Path(pdk) / "sky130A" / KIT_LIB
    if not library.is_file():
        raise BenchError(f"{library}: no such file")
    return f".lib {library} tt\n.temp {temp:g}\n.param vdd={vdd:g}\n"


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def code_bits(code):
    if not 0 <= code <= 15:
        raise BenchError(f"trim code {code} outside 0 to 15")
    return [(code >> bit) & 1 for bit in range(4)]


def pin_level(level, edges=()):
    """Source value of a pin held at level (0 or 1), then switched at each (time, level) edge in 1 ns."""
    if level not in (0, 1) or any(step not in (0, 1) for _, step in edges):
        raise BenchError(f"pin levels must be 0 or 1, not {level!r} and {edges!r}")
    if not edges:
        return f"dc {{vdd*{level}}}"
    points = [f"0 {{vdd*{level}}}"]
    now, before = 0.0, level
    for time, after in edges:
        if not time > now + 1e-9:
            raise BenchError(f"pin edges must rise in time and lie 1 ns apart, not {edges!r}")
        points += [f"{time:.9g} {{vdd*{before}}}", f"{time + 1e-9:.9g} {{vdd*{after}}}"]
        now, before = time + 1e-9, after
    return f"dc {{vdd*{level}}} pwl({' '.join(points)})"


# Reference sink of a part that is powered down. The radio's reference is an
# nfet mirror output, which leaves the pin once the macro cuts it off; an
# ideal sink would drive the pin below VSS and force its 20 uA through the
# cut-off switch.
def mirror_sink(name, vss_node="0"):
    return (f"vsinksup_{name}  sinksup_{name}  {vss_node}  dc 1.8\n"
            f"isink_{name}  sinksup_{name}  sinkd_{name}  {IREF_A:g}\n"
            f"xsinkd_{name}  sinkd_{name}  sinkd_{name}  {vss_node}  {vss_node}  sky130_fd_pr__nfet_01v8"
            "  w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            f"xsinko_{name}  iref_{name}  sinkd_{name}  {vss_node}  {vss_node}  sky130_fd_pr__nfet_01v8"
            "  w=4 l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58\n")


def bias_pins(name, code, vss_node="0", lowgain=0, enable=1, edges=None, sink="ideal"):
    """Reference sink, trim and mode pins driven through 1 kohm, nodes iref_NAME, trimN_NAME, en_NAME and lowgain_NAME.

    edges maps "en" or "lowgain" to its (time, level) switchings; sink is
    "ideal" or "mirror".
    """
    edges = edges or {}
    if set(edges) - {"en", "lowgain"}:
        raise BenchError(f"only EN and LOWGAIN switch in a run, not {sorted(edges)}")
    if sink == "ideal":
        lines = [f"iref_{name}   iref_{name}  {vss_node}  {IREF_A:g}"]
    elif sink == "mirror":
        lines = [mirror_sink(name, vss_node).rstrip()]
    else:
        raise BenchError(f"unknown reference sink {sink!r}")
    for bit, level in enumerate(code_bits(code)):
        lines.append(f"vtrim{bit}_{name}  t{bit}_{name}  {vss_node}  dc {{vdd*{level}}}")
        lines.append(f"rtrim{bit}_{name}  t{bit}_{name}  trim{bit}_{name}  1k")
    for pin, level in (("en", enable), ("lowgain", lowgain)):
        lines.append(f"v{pin}_{name}  m{pin}_{name}  {vss_node}  {pin_level(level, edges.get(pin, ()))}")
        lines.append(f"r{pin}_{name}  m{pin}_{name}  {pin}_{name}  1k")
    return "\n".join(lines) + "\n"


def part(name, rfin, rfout, code, vdd_node="vdd", vss_node="0", lowgain=0, enable=1,
         edges=None, sink="ideal"):
    """One macro with its reference sink, trim and mode pins driven through 1 kohm."""
    pins = " ".join(f"trim{bit}_{name}" for bit in range(4))
    return (bias_pins(name, code, vss_node, lowgain, enable, edges, sink)
            + f"x{name}  {rfin}  {rfout}  iref_{name}  {pins}  en_{name}  lowgain_{name}  "
              f"{vdd_node}  {vss_node}  komet_lna\n")


def set_code(name, code, vdd):
    """Control lines that move a part to another trim code."""
    return "".join(f"alter vtrim{bit}_{name} dc={vdd * level:g}\n"
                   for bit, level in enumerate(code_bits(code)))


def supply(vdd_expression="{vdd}"):
    return f"vsup  supply  0  dc {vdd_expression}\nrsup  supply  vdd  1\n"


# Package of the die: VDD through its bond wire and pad, and every return of
# the macro through the down-bonds to the board ground (node vss).
PACKAGE = {"r_vdd": 0.1, "l_vdd": 1.0e-9, "l_vss": 0.2e-9}


def package_supply(vdd_expression="{vdd}"):
    return (f"vsup   supply  0     dc {vdd_expression}\n"
            f"rbond  supply  bond  {PACKAGE['r_vdd']:g}\n"
            f"lbond  bond    vdd   {PACKAGE['l_vdd']:g}\n"
            f"ldown  vss     0     {PACKAGE['l_vss']:g}\n")


def rails(package):
    """Supply lines and the macro's VSS node, on the 1 ohm feed or in the package.

    In the package the RF load returns to the macro's own VSS, because the
    mixer is on the same die, while the source returns to the board.
    """
    return (package_supply(), "vss") if package else (supply(), "0")


def schematic_netlist(folder):
    """The leaves' schematics in one file, for runs outside signoff."""
    path = Path(folder) / "cells.spice"
    path.write_text("".join((ROOT / "cells" / f"{cell}.sp").read_text() for cell in CELLS))
    return path


def extracted_netlist(folder):
    """The drawn leaves as the macro's sign-off simulates them, in one file.

    Each leaf is extracted by `signoff extract` with its own configuration,
    from the GDS that `make layout` built, and its parallel fingers are merged
    as in `make merged`.
    """
    path = Path(folder) / "cells.spice"
    path.write_text("".join(merged_cell(cell, extract_cell(cell))[0] for cell in CELLS))
    return path


def extract_cell(cell):
    """Magic's extraction of one drawn cell, by `signoff extract` with its own configuration."""
    config = f"signoff/{cell}.toml"
    done = subprocess.run(["signoff", "extract", config, cell], cwd=ROOT,
                          capture_output=True, text=True)
    extracted = ROOT / "build" / "extracted" / f"{cell}.spice"
    if done.returncode != 0 or not extracted.is_file():
        raise BenchError(f"signoff extract {config} {cell} failed:\n{done.stdout}{done.stderr}")
    return extracted.read_text()


def noise_fixture(code, package=False, lowgain=0):
    """A part between a noiseless 50 ohm source and a noiseless 50 ohm load."""
    lines, vss = rails(package)
    body = lines + (
        "vin    src  0  dc 0 ac 1\n"
        "rsrc   src  blk  50 noisy=0\n"
        "cblk   blk  rfin  22p\n"
        f"rterm  rfout  {vss}  50 noisy=0\n")
    return body + part("dut", "rfin", "rfout", code, vss_node=vss, lowgain=lowgain)


def deck(title, header, netlist, body, macro=MACRO):
    return (f"* {title}\n{header}\n.include {netlist}\n.include {macro}\n\n{body}\n.end\n")


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run(text, folder, name):
    """Run one deck in batch mode; any ngspice error or failed operating point fails the bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines()
              if re.match(r"^\s*(Error|Fatal)", line) or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit code {result.returncode}"
        raise BenchError(f"{path}: ngspice failed: {detail}")
    failures = [line for line in log.splitlines() if OP_FAILURES.search(line)]
    if failures:
        raise BenchError(f"{path}: operating point failed: {failures[0].strip()}")
    return log


def figures(text, folder, name, wanted):
    """Run a deck and return the named figures it echoes, all of them or fail."""
    values = read_figures(run(text, folder, name))
    missing = [key for key in wanted if key not in values]
    if missing:
        raise BenchError(f"{Path(folder) / name}.sp printed no {', '.join(missing)}")
    return values


# ------------------------------------------------------------------------------
# Gain table: S21 at 2.44 GHz against code, in one run
# ------------------------------------------------------------------------------
# One run holds every step, so a mismatch sample is the same part at the
# tester and at the corner.

def gain_table(header, netlist, folder, name, steps):
    """S21 in dB at 2.44 GHz for each step (label, temp, vdd, codes).

    Returns {label: {code: gain_db}}.
    """
    body = supply() + (
        "vp1    p1  0  dc 0 ac 1 portnum 1 z0 50\n"
        "cblk   p1  rfin  22p\n"
        "vp2    rfout  0  dc 0 ac 0 portnum 2 z0 50\n")
    body += part("dut", "rfin", "rfout", steps[0][3][0])
    control = [".control"]
    wanted = []
    for label, temp, vdd, codes in steps:
        control.append(f"option temp={temp:g}")
        control.append(f"alter vsup dc={vdd:g}")
        for code in codes:
            control.append(set_code("dut", code, vdd).rstrip())
            control.append(f"sp lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
            key = f"{label}_code{code}"
            control.append(f"let {key} = db(s_2_1)")
            control.append(f'echo "{key} = $&{key}"')
            wanted.append((label, code, key))
    control.append(".endc")
    text = deck(name, header, netlist, body + "\n".join(control) + "\n")
    values = figures(text, folder, name, [key for _, _, key in wanted])
    table = {}
    for label, code, key in wanted:
        table.setdefault(label, {})[code] = values[key]
    return table


def tester_trim(header, netlist, folder):
    """Tester readings at 25 C and 1.80 V on the corner's process, and the code the trim returns."""
    tester_header = header_at(header, TESTER_TEMP, TESTER_VDD)
    steps = [("tester", TESTER_TEMP, TESTER_VDD, list(TESTER_CODES))]
    readings = gain_table(tester_header, netlist, folder, "tester", steps)["tester"]
    return readings, trim_code(readings)


# ------------------------------------------------------------------------------
# S-parameters and noise figure of one part
# ------------------------------------------------------------------------------

def sparameters(header, netlist, code, folder, package=False, lowgain=0):
    """S21 at 2.44 GHz and the worst S11 from 2.40 to 2.48 GHz, in dB."""
    lines, vss = rails(package)
    name = ("sparameters_package" if package else "sparameters") + ("_lowgain" if lowgain else "")
    body = lines + (
        "vp1    p1  0  dc 0 ac 1 portnum 1 z0 50\n"
        "cblk   p1  rfin  22p\n"
        f"vp2    rfout  {vss}  dc 0 ac 0 portnum 2 z0 50\n")
    body += part("dut", "rfin", "rfout", code, vss_node=vss, lowgain=lowgain)
    body += (".control\n"
             # 10 MHz steps, so both band edges and 2.44 GHz are points
             "sp lin 9 2.40g 2.48g\n"
             f"wrdata {name}.txt s_1_1 s_2_1\n"
             ".endc\n")
    text = deck("S-parameters", header, netlist, body)
    run(text, folder, name)
    data = read_wrdata(Path(folder) / f"{name}.txt", ["s11", "s21"])
    frequency = data["frequency"].real
    at_tone = abs(frequency - FREQUENCY_HZ).argmin()
    if abs(frequency[at_tone] - FREQUENCY_HZ) > 1e6:
        raise BenchError("no S-parameter point at 2.44 GHz")
    s21_db = 20 * np.log10(abs(data["s21"][at_tone]))
    s11_db = worst_in_band(frequency, 20 * np.log10(abs(data["s11"])), *BAND_HZ)
    return s21_db, s11_db


def operating_point(header, netlist, code, folder, lowgain=0):
    """Supply power in mW and RFIN's DC level in V of one part on the 1 ohm feed."""
    name = "operating_point_lowgain" if lowgain else "operating_point"
    body = supply() + (
        "rsrc   src  blk  50\n"
        "vsrc   src  0  dc 0\n"
        "cblk   blk  rfin  22p\n"
        "rload  rfout  0  50\n")
    body += part("dut", "rfin", "rfout", code, lowgain=lowgain)
    body += (".control\n"
             "op\n"
             "let power_mw = -1e3*v(supply)*i(vsup)\n"
             "let rfin_v = v(rfin)\n"
             'echo "power_mw = $&power_mw"\n'
             'echo "rfin_v = $&rfin_v"\n'
             ".endc\n")
    values = figures(deck("operating point", header, netlist, body), folder, name, ["power_mw", "rfin_v"])
    return values["power_mw"], values["rfin_v"]


def noise_figure(header, netlist, code, folder, name, macro=MACRO, package=False, lowgain=0):
    """Two-port NF at 290 K, and the gate bias of the run."""
    body = noise_fixture(code, package, lowgain) + (
        ".control\n"
        "op\n"
        "let rfin_bias = v(rfin)\n"
        'echo "rfin_bias = $&rfin_bias"\n'
        f"noise v(rfout) vin lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}\n"
        "setplot noise1\n"
        "let inoise_density = inoise_spectrum\n"
        'echo "inoise_density = $&inoise_density"\n'
        ".endc\n")
    text = deck(name, header, netlist, body, macro=macro)
    values = figures(text, folder, name, ["inoise_density", "rfin_bias"])
    return noise_figure_db(values["inoise_density"]), values["rfin_bias"]


# ------------------------------------------------------------------------------
# Protection junctions replaced by a lossless capacitor
# ------------------------------------------------------------------------------

def junctions_at_bias(header, netlist, bias, folder):
    """Capacitance at 2.44 GHz and DC leakage of both protection junctions at the pad's bias."""
    body = supply() + (
        f"vpad  pad  0  dc {bias:.6g} ac 1\n"
        "xesd  pad  vdd  0  lna_esd_diodes\n"
        ".control\n"
        "op\n"
        "let junction_leak = -i(vpad)\n"
        'echo "junction_leak = $&junction_leak"\n'
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}\n"
        f"let junction_f = imag(-i(vpad))/(2*pi*{FREQUENCY_HZ:g})\n"
        'echo "junction_f = $&junction_f"\n'
        ".endc\n")
    text = deck("junctions", header, netlist, body)
    values = figures(text, folder, "junction", ["junction_f", "junction_leak"])
    capacitance, leakage = values["junction_f"], values["junction_leak"]
    if not 1e-15 < capacitance < 1e-11:
        raise BenchError(f"junction capacitance {capacitance:g} F is not credible")
    if not abs(leakage) < 1e-4:
        raise BenchError(f"junction leakage {leakage:g} A is not credible")
    return capacitance, leakage


def lossless_macro(capacitance, leakage, folder):
    """The macro with its protection junctions replaced by a plain capacitor.

    A DC sink equal to the junctions' leakage stands beside the capacitor, so
    that the gate bias and the core current stay where the junctions put them.
    """
    text = MACRO.read_text()
    if len(ESD_LINE.findall(text)) != 1:
        raise BenchError(f"{MACRO}: the lna_esd_diodes instance was not found once")
    text = ESD_LINE.sub(f"cesd    RFIN   VSS    {capacitance:.6g}\n"
                        f"iesd    RFIN   VSS    dc {leakage:.6g}", text)
    text = re.sub(r"^\.include\s+(?!/)(\S+)",
                  lambda match: f".include {(MACRO.parent / match.group(1)).resolve()}",
                  text, flags=re.M)
    path = Path(folder) / "komet_lna_lossless.sp"
    path.write_text(text)
    return path


def lossless_noise_figure(header, netlist, code, folder, bias):
    """NF with the junctions replaced by a lossless capacitor and their leakage, at the part's bias.

    The replacement must hold the gate bias within 1 mV of the junctions' own,
    or the two noise figures would compare two operating points.
    """
    capacitance, leakage = junctions_at_bias(header, netlist, bias, folder)
    nf_db, lossless_bias = noise_figure(header, netlist, code, folder, "noise_lossless",
                                        macro=lossless_macro(capacitance, leakage, folder))
    shift_mv = 1e3 * (lossless_bias - bias)
    if abs(shift_mv) > 1.0:
        raise BenchError(f"the lossless replacement moves the gate bias by {shift_mv:.2f} mV")
    return {"nf_db": nf_db, "capacitance": capacitance, "leakage": leakage,
            "bias": lossless_bias, "shift_mv": shift_mv}


# ------------------------------------------------------------------------------
# Tone gain in windows of a bias transient
# ------------------------------------------------------------------------------

def window_gains(env, name, title, starts, block, part_text, tone_dbm=-30.0, probes=()):
    """Tone gain in dB in each window of one transient, and the record.

    part_text is the part with its pins (part()), between a 50 ohm source
    through the DC block of value block and a 50 ohm load; probes are nodes
    written beside RFOUT.
    """
    emf = source_emf(tone_dbm)
    body = supply() + tone_lines(starts, emf, "src") + (
        "rsrc   src    blk    50\n"
        f"cblk   blk    rfin   {block}\n"
        "rload  rfout  0      50\n") + part_text
    vectors = " ".join(f"v({node})" for node in ("rfout",) + tuple(probes))
    body += (".option method=gear\n"
             f".save {vectors}\n"
             ".control\n"
             f"tran {WINDOW_STEP_S:.12g} {starts[-1] + 15e-9:.12g} 0 2n\n"
             f"wrdata {name}.txt {vectors}\n"
             ".endc\n")
    run(deck(title, env["header"], env["netlist"], body), env["folder"], name)
    data = read_wrdata(Path(env["folder"]) / f"{name}.txt", ["rfout"] + list(probes), scale="time")
    amplitudes = window_amplitudes(data["time"].real, data["rfout"].real, starts)
    return 20 * np.log10(2 * np.array(amplitudes) / emf), data
