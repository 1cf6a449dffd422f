#!/usr/bin/env python3
# ==============================================================================
# stab_mu.py  mu-factor from the stab bench's S-parameters
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from komet_lna.measure import least_in_band, mu_factor, read_wrdata

# high gain, whose figures the stability rows hold, and low gain
FILES = {"code0": "stab_code0.txt", "code15": "stab_code15.txt"}
LOWGAIN_FILES = {"lowgain_code0": "stab_lowgain_code0.txt", "lowgain_code15": "stab_lowgain_code15.txt"}
VECTORS = ["s11", "s21", "s12", "s22"]
LOW_HZ = 100e6


def least_mu(path):
    """Least mu over the whole sweep, and above 100 MHz, with its frequency."""
    data = read_wrdata(path, VECTORS)
    frequency = data["frequency"]
    mu = mu_factor(data["s11"], data["s12"], data["s21"], data["s22"])
    above = least_in_band(frequency, mu, LOW_HZ, frequency.max())
    at = frequency[frequency >= LOW_HZ][np.argmin(mu[frequency >= LOW_HZ])]
    return float(np.min(mu)), above, float(at)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stab_mu: SIGNOFF_DIR is unset", file=sys.stderr)
        return 1

    for prefix, files in (("", FILES), ("lowgain_", LOWGAIN_FILES)):
        results = {name: least_mu(Path(folder) / file) for name, file in files.items()}
        for name, (least, above, at) in results.items():
            print(f"mu_{name} = {least:.6f}")
            print(f"mu_{name}_above_100mhz = {above:.6f}")
            print(f"mu_{name}_above_100mhz_ghz = {at / 1e9:.4f}")
        print(f"{prefix}mu_min = {min(least for least, _, _ in results.values()):.6f}")
        print(f"{prefix}mu_min_above_100mhz = {min(above for _, above, _ in results.values()):.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
