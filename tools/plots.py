#!/usr/bin/env python3
# ==============================================================================
# plots.py  datasheet plots from the macro's own simulations
# ==============================================================================

import csv
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Patch

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna import bench
from komet_lna.measure import MeasureError, noise_figure_db, read_wrdata
from komet_lna.trim import NOMINAL_CODE, TESTER_CODES, TrimError, trim_code

FOLDER = bench.ROOT / "build" / "plots"
OUTPUT = bench.ROOT / "doc" / "plots"
CONFIG = "signoff/komet_lna.toml"
GDS    = bench.ROOT / "build" / "gds"
RECORDS = bench.ROOT / "doc" / "records" / "model_against_code.csv"

CODES   = list(range(16))

# specification limits
S21_MIN_DB     = 11.0
S11_MAX_DB     = -8.0
NF_MAX_DB      = 4.5
ESD_VDD_MAX_V  = 3.3

# sign-off corners: name, process, vdd, temp
CORNERS = [
    ("tt",      "tt", 1.80,  25),
    ("ss_cold", "ss", 1.62, -40),
    ("ss_hot",  "ss", 1.62,  85),
    ("ff_cold", "ff", 1.98, -40),
    ("ff_hot",  "ff", 1.98,  85),
]
GAIN_TEMPS = (-40, 25, 85)

# drawn layers of the core picture, bottom to top: GDS layer, name, colour
LAYERS = [
    ("64/20", "nwell", "#c7e9c0"),
    ("65/20", "diff",  "#2ca02c"),
    ("66/20", "poly",  "#d62728"),
    ("67/20", "li1",   "#9467bd"),
    ("68/20", "met1",  "#1f77b4"),
    ("69/20", "met2",  "#ff7f0e"),
    ("70/20", "met3",  "#17becf"),
    ("71/20", "met4",  "#8c564b"),
    ("89/44", "capm",  "#e377c2"),
]
CORE_CELL   = "lna_core"
CORE_SIZE   = (259.1, 215.5)    # um, drawn outline
CORE_PIXELS = 900               # width of KLayout's picture

PNG = {"dpi": 100, "metadata": {"Software": None}}


class PlotError(RuntimeError):
    pass


def finite(name, values):
    array = np.asarray(values)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise PlotError(f"{name} is missing or not finite")
    return array


def at_tone(frequency, values, name):
    index = int(np.abs(frequency - bench.FREQUENCY_HZ).argmin())
    if abs(frequency[index] - bench.FREQUENCY_HZ) > 1e6:
        raise PlotError(f"{name} has no point at 2.44 GHz")
    return float(values[index])


# ------------------------------------------------------------------------------
# Corner headers
# ------------------------------------------------------------------------------
# The sign-off model header of a corner is taken from a run of the short dac
# bench, whose deck holds it above the netlist include. The tt corner uses the
# kit's own typical library instead, as the stored trim shape does.

def corner_header(corner):
    if corner == "tt":
        return bench.typical_header(bench.TESTER_TEMP, bench.TESTER_VDD)

    done = subprocess.run(["signoff", "sim", CONFIG, "dac", "--corner", corner],
                          cwd=bench.ROOT, capture_output=True, text=True)
    deck = bench.ROOT / "build" / "signoff" / "komet_lna.sim.dac" / "spec" / "dac" / corner / "run.sp"
    if done.returncode != 0 or not deck.is_file():
        raise PlotError(f"signoff sim dac --corner {corner} failed:\n{done.stdout}{done.stderr}")

    lines = deck.read_text().splitlines()
    ends = [i for i, line in enumerate(lines) if re.match(r"^\.include\s+cells\.spice\s*$", line)]
    if not ends:
        raise PlotError(f"{deck}: no netlist include after the header")
    header = "\n".join(lines[1:ends[0]]) + "\n"
    process = next(process for name, process, _, _ in CORNERS if name == corner)
    if f"parameters_fet_{process}.spice" not in header:
        raise PlotError(f"{deck}: header does not hold the {process} models")
    (FOLDER / f"header_{corner}.spice").write_text(header)
    return header


# ------------------------------------------------------------------------------
# Model table
# ------------------------------------------------------------------------------
# The model's S21 against code at tt and 1.80 V, from the records that
# `make records` writes.

def model_gains():
    try:
        lines = [line for line in RECORDS.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"{RECORDS}: {error}; run make records first") from None
    table = {}
    for row in csv.DictReader(lines):
        if row["process"] == "tt" and row["vdd_v"] == "1.80":
            table.setdefault(int(row["temp_c"]), {})[int(row["code"])] = float(row["s21_db"])
    for temp in GAIN_TEMPS:
        if sorted(table.get(temp, {})) != CODES:
            raise PlotError(f"{RECORDS}: no tt row for every code at {temp} C")
    return {temp: table[temp] for temp in GAIN_TEMPS}


# ------------------------------------------------------------------------------
# Simulations
# ------------------------------------------------------------------------------

def sweep_sparameters(header, netlist, package=False):
    lines, vss = bench.rails(package)
    name = "sweep_sp_package" if package else "sweep_sp"
    body = lines + (
        "vp1    p1  0  dc 0 ac 1 portnum 1 z0 50\n"
        "cblk   p1  rfin  22p\n"
        f"vp2    rfout  {vss}  dc 0 ac 0 portnum 2 z0 50\n")
    body += bench.part("dut", "rfin", "rfout", NOMINAL_CODE, vss_node=vss)
    body += (".control\n"
             "sp lin 401 1g 5g\n"
             f"wrdata {name}.txt s_1_1 s_2_1 s_2_2\n"
             ".endc\n")
    bench.run(bench.deck("plots: S-parameters", header, netlist, body), FOLDER, name)
    data = read_wrdata(FOLDER / f"{name}.txt", ["s11", "s21", "s22"])
    frequency = finite("S-parameter frequency", data["frequency"].real)
    return frequency, {name: finite(name, 20 * np.log10(np.abs(data[name])))
                       for name in ("s11", "s21", "s22")}


def sweep_noise(header, netlist, package=False):
    name = "sweep_noise_package" if package else "sweep_noise"
    body = bench.noise_fixture(NOMINAL_CODE, package) + (
        ".control\n"
        "noise v(rfout) vin lin 401 1g 5g\n"
        "setplot noise1\n"
        f"wrdata {name}.txt inoise_spectrum\n"
        ".endc\n")
    bench.run(bench.deck("plots: noise", header, netlist, body), FOLDER, name)
    data = read_wrdata(FOLDER / f"{name}.txt", ["inoise"])
    frequency = finite("noise frequency", data["frequency"])
    return frequency, finite("NF", noise_figure_db(finite("inoise", data["inoise"])))


def gain_tables(headers, netlist):
    """S21 at 2.44 GHz against code at tt over temperature, and at every corner."""
    labels = {temp: f"temp{index}" for index, temp in enumerate(GAIN_TEMPS)}
    steps = [(labels[temp], temp, bench.TESTER_VDD, CODES) for temp in GAIN_TEMPS]
    table = bench.gain_table(headers["tt"], netlist, FOLDER, "gain_tt", steps)
    by_temp = {temp: table[labels[temp]] for temp in GAIN_TEMPS}

    # tt is its own tester, at 25 C and 1.80 V
    corners = {"tt": ({code: by_temp[25][code] for code in TESTER_CODES}, by_temp[25])}
    for corner, _, vdd, temp in CORNERS[1:]:
        steps = [("tester", bench.TESTER_TEMP, bench.TESTER_VDD, list(TESTER_CODES)),
                 ("corner", temp, vdd, CODES)]
        table = bench.gain_table(headers[corner], netlist, FOLDER, f"gain_{corner}", steps)
        corners[corner] = (table["tester"], table["corner"])

    for gains in list(by_temp.values()) + [gain for pair in corners.values() for gain in pair]:
        finite("S21 at 2.44 GHz", list(gains.values()))
    return by_temp, corners


def esd_waveform(header, netlist, corner):
    """VDD during the esd bench's pulse into the unpowered macro."""
    lines = (bench.ROOT / "benches" / "esd.sp").read_text().splitlines()
    includes = [i for i, line in enumerate(lines) if line.startswith(".include ../cells/komet_lna.sp")]
    runs = [i for i, line in enumerate(lines) if line.strip() == "run"]
    if len(includes) != 1 or len(runs) != 1:
        raise PlotError("benches/esd.sp: macro include or run line not found")
    lines[includes[0]] = f"{header}\n.include {netlist}\n.include {bench.MACRO}"
    lines[runs[0]] = f"run\nwrdata esd_{corner}.txt v(VDD)"
    text = f"* plots: esd at {corner}\n" + "\n".join(lines[1:]) + "\n"

    values = bench.figures(text, FOLDER, f"esd_{corner}", ["vdd_peak_v"])
    data = read_wrdata(FOLDER / f"esd_{corner}.txt", ["vdd"], scale="time")
    time, vdd = finite("ESD time", data["time"]), finite("ESD VDD", data["vdd"])
    if time[-1] < 390e-9:
        raise PlotError(f"esd run at {corner} stopped at {time[-1] * 1e9:.1f} ns")
    return time, vdd, values["vdd_peak_v"]


# ------------------------------------------------------------------------------
# Core layout picture
# ------------------------------------------------------------------------------
# KLayout's Python module is in $PYTHON_EXE, which has no matplotlib, so it
# draws the picture alone and matplotlib adds the axes in um.

RENDER = """
import json, sys
import klayout.lay as lay
gds, cell_name, output, width, layers = sys.argv[1:6]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.clear_layers()
for source, colour in json.loads(layers):
    node = lay.LayerPropertiesNode()
    node.source = source + "@1"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = 0
    node.width = 1
    view.insert_layer(view.end_layers(), node)
layout = view.active_cellview().layout()
cell = layout.cell(cell_name)
if cell is None:
    sys.exit(f"{gds}: no cell {cell_name}")
box = cell.dbbox()
height = round(int(width) * box.height() / box.width())
view.save_image_with_options(output, int(width), height, 0, 1, 0, box, False)
used = [layout.get_info(index).to_s() for index in layout.layer_indexes()
        if not cell.bbox_per_layer(index).empty()]
print(json.dumps({"left": box.left, "bottom": box.bottom, "width": box.width(),
                  "height": box.height(), "layers": used}))
"""


def render_core():
    gds = GDS / f"{CORE_CELL}.gds"
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise PlotError("PYTHON_EXE is unset, so KLayout's Python module cannot be found")
    image = FOLDER / "core_render.png"
    image.unlink(missing_ok=True)
    layers = json.dumps([[source, colour] for source, _, colour in LAYERS])
    done = subprocess.run([python, "-c", RENDER, str(gds), CORE_CELL, str(image),
                           str(CORE_PIXELS), layers], capture_output=True, text=True)
    if done.returncode != 0 or not image.is_file():
        raise PlotError(f"KLayout could not draw {gds}:\n{done.stdout}{done.stderr}")
    found = json.loads(done.stdout.strip().splitlines()[-1])
    size = (found["width"], found["height"])
    origin = (found["left"], found["bottom"])
    if any(abs(drawn - expected) > 1.0 for drawn, expected in zip(size, CORE_SIZE)):
        raise PlotError(f"{gds}: {CORE_CELL} is {size[0]:.2f} x {size[1]:.2f} um, "
                        f"not {CORE_SIZE[0]:g} x {CORE_SIZE[1]:g} um")
    missing = [source for source, *_ in LAYERS if source not in found["layers"]]
    if missing:
        raise PlotError(f"{gds}: no shapes on layers {', '.join(missing)}")
    return plt.imread(image), size, origin


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def band(axes):
    axes.axvspan(bench.BAND_HZ[0] / 1e9, bench.BAND_HZ[1] / 1e9, color="0.85", zorder=0)


def save(figure, name):
    path = OUTPUT / name
    figure.savefig(path, **PNG)
    plt.close(figure)
    return path


def plot_sparameters(frequency, sparameters, noise_frequency, nf_db, package):
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5),
                                          gridspec_kw={"height_ratios": [3, 2]})
    gigahertz = frequency / 1e9
    upper.plot(gigahertz, sparameters["s21"], label="S21", color="C0")
    upper.plot(gigahertz, sparameters["s11"], label="S11", color="C3")
    upper.plot(gigahertz, sparameters["s22"], label="S22", color="C2")
    for name, colour in (("s21", "C0"), ("s11", "C3"), ("s22", "C2")):
        upper.plot(package["frequency"] / 1e9, package[name], "--", color=colour, lw=1,
                   label=f"{name.upper()}, package" if name == "s21" else None)
    edges = [edge / 1e9 for edge in bench.BAND_HZ]
    upper.plot(edges, [S21_MIN_DB] * 2, "^-", color="C0", lw=3, markersize=6,
               label="S21 min 11 dB in band")
    upper.plot(edges, [S11_MAX_DB] * 2, "v-", color="C3", lw=3, markersize=6,
               label="S11 max -8 dB in band")
    band(upper)
    upper.set_ylabel("S-parameter (dB)")
    upper.set_title("S-parameters and noise figure, tt, 25 °C, 1.80 V, code 5")
    upper.grid(True)
    upper.legend(loc="lower right", fontsize="small", ncol=2)

    lower.plot(noise_frequency / 1e9, nf_db, color="C1", label="NF")
    lower.plot(package["noise_frequency"] / 1e9, package["nf_db"], "--", color="C1", lw=1,
               label="NF, package")
    lower.plot([bench.FREQUENCY_HZ / 1e9], [NF_MAX_DB], "v", color="C1", markersize=8,
               label="NF max 4.5 dB at 2.44 GHz")
    band(lower)
    lower.set_xlabel("Frequency (GHz)")
    lower.set_ylabel("NF (dB)")
    lower.set_xlim(1, 5)
    lower.grid(True)
    lower.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    return save(figure, "sparameters.png")


def plot_gain_vs_code(transistors, model=None):
    """S21 at 2.44 GHz against code; tables are {temp: {code: gain_db}}."""
    figure, axes = plt.subplots(figsize=(8, 5))
    for index, temp in enumerate(sorted(transistors)):
        codes = sorted(transistors[temp])
        colour = f"C{index}"
        axes.plot(codes, [transistors[temp][code] for code in codes], "o-", color=colour,
                  markersize=4, label=f"{temp:g} °C, transistors")
        if model is not None and temp in model:
            codes = sorted(model[temp])
            axes.plot(codes, [model[temp][code] for code in codes], "--", color=colour,
                      label=f"{temp:g} °C, model")
    axes.axhline(S21_MIN_DB, color="k", linestyle="--", linewidth=1, label="S21 min 11 dB")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("S21 at 2.44 GHz (dB)")
    axes.set_xticks(CODES)
    lowest = min(gain for table in (transistors, model or {}) for gains in table.values()
                 for gain in gains.values())
    axes.set_ylim(min(S21_MIN_DB, lowest) - 0.5, None)
    axes.set_title("Gain against trim code, tt, 1.80 V")
    axes.grid(True)
    axes.legend(loc="upper left", fontsize="small", ncol=1 if model is None else 2)
    figure.tight_layout()
    return save(figure, "gain_vs_code.png")


def plot_esd(waveforms):
    figure, axes = plt.subplots(figsize=(8, 5))
    for (corner, (time, vdd, peak)), colour in zip(waveforms.items(), ("C3", "C0")):
        axes.plot(time * 1e9, vdd, color=colour, label=f"{corner}, peak {peak:.2f} V")
    axes.axhline(ESD_VDD_MAX_V, color="k", linestyle="--", linewidth=1, label="limit 3.3 V")
    axes.axvspan(10, 110, color="0.9", zorder=0, label="0.5 A applied")
    axes.set_xlabel("Time (ns)")
    axes.set_ylabel("VDD (V)")
    axes.set_xlim(0, 200)
    axes.set_ylim(0, 3.6)
    axes.set_title("VDD of the unpowered macro, 0.5 A pulse into VDD")
    axes.grid(True)
    axes.legend(loc="center right", fontsize="small")
    figure.tight_layout()
    return save(figure, "vdd_esd_pulse.png")


def plot_core(image, size, origin):
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.imshow(image, extent=(origin[0], origin[0] + size[0], origin[1], origin[1] + size[1]),
                interpolation="antialiased")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"Drawn core {CORE_CELL}, {size[0]:.0f} x {size[1]:.0f} µm")
    axes.grid(True, color="0.5", linewidth=0.4, alpha=0.5)
    handles = [Patch(facecolor=colour, edgecolor=colour, label=name)
               for _, name, colour in LAYERS]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0),
                fontsize="small", frameon=False)
    figure.tight_layout()
    return save(figure, "core_layout.png")


def plot_after_trim(results):
    figure, axes = plt.subplots(figsize=(8, 5))
    positions = np.arange(len(results))
    before = [result["before"] for result in results.values()]
    after = [result["after"] for result in results.values()]
    axes.plot(positions, before, "o", markerfacecolor="none", color="C7", markersize=11,
              label=f"before trim, code {NOMINAL_CODE}")
    axes.plot(positions, after, "o", color="C0", markersize=8, label="after trim")
    for position, result in zip(positions, results.values()):
        axes.annotate(f"code {result['code']}", (position, result["after"]),
                      textcoords="offset points", xytext=(10, -4), fontsize="small")
    axes.axhline(S21_MIN_DB, color="k", linestyle="--", linewidth=1, label="S21 min 11 dB")
    axes.set_xticks(positions)
    axes.set_xticklabels([f"{corner}\n{process} {vdd:.2f} V {temp:g} °C"
                          for corner, process, vdd, temp in CORNERS])
    axes.set_xlim(-0.5, len(results) - 0.3)
    axes.set_ylim(S21_MIN_DB - 0.5, max(before + after) + 1.0)
    axes.set_ylabel("S21 at 2.44 GHz (dB)")
    axes.set_title("Gain after production trim at the sign-off corners")
    axes.grid(True)
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()
    return save(figure, "gain_after_trim.png")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    missing = [f"{cell}.gds" for cell in bench.CELLS + (CORE_CELL,) if not (GDS / f"{cell}.gds").is_file()]
    if missing:
        raise PlotError(f"build/gds/ lacks {', '.join(missing)}: run make layout first")
    FOLDER.mkdir(parents=True, exist_ok=True)

    # netlist and headers
    netlist = bench.extracted_netlist(FOLDER)
    headers = {corner: corner_header(corner) for corner, *_ in CORNERS}

    # every simulation before any plot
    frequency, sparameters = sweep_sparameters(headers["tt"], netlist)
    noise_frequency, nf_db = sweep_noise(headers["tt"], netlist)
    package_frequency, package = sweep_sparameters(headers["tt"], netlist, package=True)
    package_noise_frequency, package_nf_db = sweep_noise(headers["tt"], netlist, package=True)
    package.update(frequency=package_frequency, noise_frequency=package_noise_frequency,
                   nf_db=package_nf_db)
    by_temp, corners = gain_tables(headers, netlist)
    model = model_gains()
    waveforms = {}
    for corner in ("ss_hot", "tt"):
        waveforms[corner] = esd_waveform(headers[corner], netlist, corner)
    image, size, origin = render_core()

    trimmed = {}
    for corner, (tester, gains) in corners.items():
        code = trim_code(tester)
        trimmed[corner] = {"tester": tester, "code": code, "after": gains[code],
                           "before": gains[NOMINAL_CODE]}

    # figures at 2.44 GHz
    print("sparameters.png  tt, 25 C, 1.80 V, code 5, at 2.44 GHz")
    for name in ("s21", "s11", "s22"):
        print(f"  {name}_db = {at_tone(frequency, sparameters[name], name):.2f}")
    print(f"  nf_db = {at_tone(noise_frequency, nf_db, 'NF'):.2f}")
    in_band = (frequency >= bench.BAND_HZ[0]) & (frequency <= bench.BAND_HZ[1])
    print(f"  s11_worst_in_band_db = {sparameters['s11'][in_band].max():.2f}")
    print(f"  s21_least_in_band_db = {sparameters['s21'][in_band].min():.2f}")
    print("  in the package:")
    for name in ("s21", "s11", "s22"):
        print(f"  package_{name}_db = {at_tone(package['frequency'], package[name], name):.2f}")
    print(f"  package_nf_db = {at_tone(package['noise_frequency'], package['nf_db'], 'NF'):.2f}")

    print("gain_vs_code.png  tt, 1.80 V, S21 at 2.44 GHz")
    for temp, gains in by_temp.items():
        worst = max(abs(model[temp][code] - gains[code]) for code in CODES)
        print(f"  {temp:+g} C: code0 = {gains[0]:.2f}, code5 = {gains[5]:.2f}, code15 = {gains[15]:.2f}, "
              f"model less transistors at most {worst:.3f} dB")

    print("vdd_esd_pulse.png  0.5 A, 100 ns pulse into unpowered VDD")
    for corner, (_, _, peak) in waveforms.items():
        print(f"  {corner}: vdd_peak_v = {peak:.3f}")

    print(f"core_layout.png  {CORE_CELL}, {size[0]:.2f} x {size[1]:.2f} um")

    print("gain_after_trim.png  S21 at 2.44 GHz")
    for corner, result in trimmed.items():
        tester = result["tester"]
        print(f"  {corner}: tester code1 = {tester[1]:.2f}, code12 = {tester[12]:.2f}, "
              f"trim code = {result['code']}, after = {result['after']:.2f}, "
              f"code5 = {result['before']:.2f}")

    # plots
    OUTPUT.mkdir(parents=True, exist_ok=True)
    paths = [
        plot_sparameters(frequency, sparameters, noise_frequency, nf_db, package),
        plot_gain_vs_code(by_temp, model),
        plot_esd(waveforms),
        plot_core(image, size, origin),
        plot_after_trim(trimmed),
    ]
    for path in paths:
        print(f"wrote {path.relative_to(bench.ROOT)} ({path.stat().st_size / 1024:.0f} kB)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, bench.BenchError, MeasureError, TrimError) as error:
        sys.exit(f"plots: {error}")
