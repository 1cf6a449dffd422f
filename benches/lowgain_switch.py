#!/usr/bin/env python3
# ==============================================================================
# lowgain_switch.py  switch on-resistance from the lowgain_switch bench
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna.measure import switch_on_resistance

PERIOD_S = 1 / 2.44e9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("lowgain_switch: SIGNOFF_DIR is unset", file=sys.stderr)
        return 1

    rest, largest, ratio = switch_on_resistance(Path(folder) / "lowgain_switch_rest.txt",
                                                Path(folder) / "lowgain_switch_large.txt",
                                                PERIOD_S)
    print(f"switch_ron_rest_ohm = {rest:.4f}")
    print(f"switch_ron_max_ohm = {largest:.4f}")
    print(f"switch_ron_ratio = {ratio:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
