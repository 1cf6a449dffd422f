#!/usr/bin/env python3
# ==============================================================================
# model_table.py  model gain, S11 and NF against trim code
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna import bench, model
from komet_lna.blocks import block_runs

CODES = range(16)


def main():
    env = bench.environment()
    runs, lumped = block_runs(env["header"], env["netlist"], env["folder"], CODES,
                              env["temp"], env["vdd"])
    for code in CODES:
        figures = model.figures(runs[code], lumped)
        print(f"core_ma_code{code} = {runs[code].core_ma:.4f}")
        print(f"s21_code{code}_db = {figures['s21_db']:.4f}")
        print(f"s11_code{code}_db = {figures['s11_db']:.4f}")
        print(f"nf_code{code}_db = {figures['nf_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
