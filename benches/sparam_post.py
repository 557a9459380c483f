#!/usr/bin/env python3
"""Stability factor, gain and input match from the sparam bench's Touchstone file."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jiatrimpa.spicedata import SpiceDataError  # noqa: E402
from jiatrimpa.stability import stability_summary  # noqa: E402

BAND_LOW_HZ = 100e6
BAND_HIGH_HZ = 3e9
CARRIER_HZ = 850e6


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sparam_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / "sparam.s2p"

    try:
        summary = stability_summary(path, BAND_LOW_HZ, BAND_HIGH_HZ, CARRIER_HZ)
    except SpiceDataError as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        return 1

    print(f"sparam: mu over {BAND_LOW_HZ / 1e9:g} GHz to {BAND_HIGH_HZ / 1e9:g} GHz, "
          f"gain and S11 at {CARRIER_HZ / 1e9:g} GHz")
    print(f"mu_min = {summary.mu_min:.6g}")
    print(f"mu_min_freq_ghz = {summary.mu_frequency / 1e9:.6g}")
    print(f"gain_db = {summary.gain_db:.6g}")
    print(f"s11_db = {summary.s11_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
