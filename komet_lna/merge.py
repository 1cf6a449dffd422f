# ==============================================================================
# merge.py  parallel fingers of an extracted leaf merged into banks
# ==============================================================================
# Run as `python3 -m komet_lna.merge [FOLDER]` (make merged). Each drawn leaf
# is extracted by `signoff extract`, and every set of MOS fingers on the same
# four nets with the same model, L and finger W becomes one instance with W,
# AD, AS, PD and PS summed and nf set to the finger count. m is never used,
# because copies made with m share one mismatch draw, while the kit's
# mismatch scales with 1/sqrt(l w mult), so a summed W keeps the bank's
# statistics. The leaves of KEPT are written finger by finger.

import re
import sys
from pathlib import Path

MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SUMMED    = ("w", "ad", "as", "pd", "ps")
SWAPPED   = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALE     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER    = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.I)


# Leaves whose fingers are kept. The kit's cards give every instance its own
# 50 ohm body network whatever its nf, so a merged bank carries N times the
# body resistance of its N fingers. In the clamp's shunt that network carries
# the ESD current: with the clamp merged, the esd_rfin run at tt had not
# finished after 18 minutes, and with its fingers kept it takes 3 s and reads
# what Magic's whole netlist reads (design notes, Section 13.3).
KEPT = {"lna_esd_clamp": "fingers kept, because their body networks carry the ESD current"}


class MergeError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE[suffix] if suffix else value


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MergeError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    """Name, nets (d g s b), model and parameters of one MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "Xx" or not MOS_MODEL.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise MergeError(f"{words[0]}: unparsed word {word!r}")
        parameters[key.lower()] = spice_number(value)
    if "m" in parameters or "mult" in parameters:
        raise MergeError(f"{words[0]}: m= would make the fingers share one mismatch draw")
    missing = [key for key in ("w", "l", *SUMMED[1:]) if key not in parameters]
    if missing:
        raise MergeError(f"{words[0]}: no {', '.join(missing)}")
    parameters.setdefault("nf", 1.0)
    return words[0], words[1:5], words[5], parameters


def bank_key(nets, model, parameters):
    """Fingers with equal keys are parallel; drain and source are taken in a fixed order."""
    drain, gate, source, body = nets
    finger_w = parameters["w"] / parameters["nf"]
    return (model, gate, body, min(drain, source), max(drain, source),
            round(parameters["l"], 6), round(finger_w, 6))


def oriented(nets, parameters):
    """Parameters with drain-side and source-side terms swapped where the finger is reversed."""
    drain, _, source, _ = nets
    if drain <= source:
        return parameters
    return {SWAPPED.get(key, key): value for key, value in parameters.items()}


def merge(text):
    """The netlist with parallel fingers merged, and the MOS counts before and after."""
    banks = {}
    order = []
    before = 0
    for line in logical_lines(text):
        mos = parse_mos(line)
        if mos is None:
            order.append(line)
            continue
        before += 1
        name, nets, model, parameters = mos
        key = bank_key(nets, model, parameters)
        if key not in banks:
            banks[key] = {"name": name, "fingers": []}
            order.append(key)
        banks[key]["fingers"].append(oriented(nets, parameters))

    lines = []
    for item in order:
        if isinstance(item, str):
            lines.append(item)
            continue
        model, gate, body, drain, source, length, _ = item
        fingers = banks[item]["fingers"]
        total = {key: sum(finger[key] for finger in fingers) for key in (*SUMMED, "nf")}
        lines.append(f"{banks[item]['name']} {drain} {gate} {source} {body} {model} "
                     f"ad={total['ad']:.6g} pd={total['pd']:.6g} as={total['as']:.6g} "
                     f"ps={total['ps']:.6g} w={total['w']:.6g} l={length:.6g} "
                     f"nf={total['nf']:.0f}")
    return "\n".join(lines) + "\n", before, len(banks)


def merged_cell(cell, text):
    """One leaf's extraction merged, or kept finger by finger for a leaf of KEPT, with its title line saying so."""
    merged, before, after = merge(text)
    title = f"* {cell}, extracted by Magic"
    if not merged.startswith(title):
        raise MergeError(f"{cell}: the extraction does not open with {title!r}")
    if cell in KEPT:
        kept = text.replace(title, f"{title}, {KEPT[cell]} (komet_lna/merge.py)", 1)
        return kept, before, before
    merged = merged.replace(title, f"{title}, parallel fingers merged by komet_lna/merge.py", 1)
    return merged, before, after


def main(argv=None):
    from komet_lna.bench import CELLS, ROOT, extract_cell

    arguments = sys.argv[1:] if argv is None else argv
    folder = Path(arguments[0]) if arguments else ROOT / "build" / "merged"
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        text, before, after = merged_cell(cell, extract_cell(cell))
        (folder / f"{cell}.spice").write_text(text)
        print(f"{cell}: {before} MOS fingers in {after} banks")
    return 0


if __name__ == "__main__":
    sys.exit(main())
