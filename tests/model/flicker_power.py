#!/usr/bin/env python3
"""In-band power of a recorded 1/f sequence against the integral of K/f."""

import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
from spectrum import power_spectrum  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--k", type=float, required=True, help="K of S(f) = K/f in V^2")
    parser.add_argument("--low", type=float, default=20.0)
    parser.add_argument("--high", type=float, default=2000.0)
    options = parser.parse_args(argv)

    with open(options.record, encoding="ascii") as handle:
        header = handle.readline().split()
        if header[:2] != ["#", "fclk_hz"]:
            print(f"flicker_power.py: error: {options.record} has no fclk_hz line", file=sys.stderr)
            return 1
        fclk = float(header[2])
        values = np.loadtxt(handle)
    if values.size < 2 ** 16:
        print(f"flicker_power.py: error: {values.size} samples, too few", file=sys.stderr)
        return 1

    # One Hann record; bin k stands for k +- 1/2 bins, so the sum over the bins from low to high
    # covers the band from (first - 1/2) to (last + 1/2) bins
    spectrum = power_spectrum(values)
    resolution = fclk / values.size
    first = math.ceil(options.low / resolution - 0.5)
    last = math.floor(options.high / resolution - 0.5)
    measured = float(np.sum(spectrum[first:last + 1]))
    expected = options.k * math.log((last + 0.5) / (first - 0.5))
    print(f"band_hz = {(first - 0.5) * resolution:.2f} to {(last + 0.5) * resolution:.2f}")
    print(f"flicker_band_v2 = {measured:.4e}")
    print(f"integral_v2 = {expected:.4e}")
    print(f"error_db = {10.0 * math.log10(measured / expected):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
