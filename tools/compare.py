#!/usr/bin/env python3
# ==============================================================================
# compare.py  merged against finger-by-finger netlist figures
# ==============================================================================
# Run by `make compare`. Reads build/compare/{merged,full}.BENCH.CORNER.log,
# prints every figure of both and their difference, and marks a difference
# over its bound. Exits 1 when a log is missing, holds no figure, or when a
# figure stands in one log and not the other.

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna.measure import MeasureError, read_figures

# Bounds on merged less full, by the figure's name; the first match holds
BOUNDS = (
    (re.compile(r"_(ghz|us)$"),         None),
    (re.compile(r"vdd_peak"),           0.010),
    (re.compile(r"(^|_)mu_"),           0.001),
    (re.compile(r"s11"),                0.2),
    (re.compile(r"(^|_)nf(_|$)"),       0.02),
    (re.compile(r"s21|gain_db"),        0.02),
)


class CompareError(RuntimeError):
    pass


def bound(name):
    for pattern, limit in BOUNDS:
        if pattern.search(name):
            return limit
    return None


def read_log(path):
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    try:
        figures = read_figures(path.read_text())
    except MeasureError as error:
        raise CompareError(f"{path}: {error}") from None
    if not figures:
        raise CompareError(f"{path} holds no figure")
    return figures


def compare(folder, benches, corners):
    """Rows of (bench, corner, figure, merged, full, difference, over)."""
    rows = []
    for bench in benches:
        for corner in corners:
            merged = read_log(folder / f"merged.{bench}.{corner}.log")
            full = read_log(folder / f"full.{bench}.{corner}.log")
            if merged.keys() != full.keys():
                odd = sorted(merged.keys() ^ full.keys())
                raise CompareError(f"{bench} at {corner}: {', '.join(odd)} in one log only")
            for name in merged:
                difference = merged[name] - full[name]
                limit = bound(name)
                over = limit is not None and abs(difference) > limit
                rows.append((bench, corner, name, merged[name], full[name], difference, over))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--corners", nargs="+", required=True)
    arguments = parser.parse_args(argv)
    try:
        rows = compare(arguments.folder, arguments.benches, arguments.corners)
    except CompareError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    print(f"{'bench':10s} {'corner':8s} {'figure':32s} {'merged':>12s} {'full':>12s} "
          f"{'difference':>12s}")
    for bench, corner, name, merged, full, difference, over in rows:
        mark = "  over its bound" if over else ""
        print(f"{bench:10s} {corner:8s} {name:32s} {merged:12.5g} {full:12.5g} "
              f"{difference:+12.4g}{mark}")
    print(f"compare: {sum(row[-1] for row in rows)} of {len(rows)} figures over their bounds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
