#!/usr/bin/env python3
"""Ideal second-order loop of loris-monitor, for bitstreams of known content."""

import argparse
import sys

import numpy as np

A1, C2, B2 = 0.2, 0.5, 0.2
SETTLE = 1024


def modulate(inputs):
    """Bits of the ideal loop for inputs relative to full scale (vref)."""
    y1 = y2 = 0.0
    bits = np.empty(len(inputs), dtype=np.int8)
    for index, value in enumerate(inputs.tolist()):
        feedback = 1.0 if y2 > 0.0 else -1.0
        bits[index] = feedback > 0.0
        y1, y2 = y1 + A1 * (value - feedback), y2 + C2 * y1 - B2 * feedback
    return bits


def tone(amplitude, frequency_bin, samples):
    """A sine on an FFT bin of a record of samples, with SETTLE clocks in front."""
    time = np.arange(-SETTLE, samples)
    return amplitude * np.sin(2.0 * np.pi * frequency_bin * time / samples)


def dbfs(level):
    return 10.0 ** (level / 20.0)


def write_bits(path, bits):
    with open(path, "w", encoding="ascii") as handle:
        handle.write("\n".join("1" if bit else "0" for bit in bits))
        handle.write("\n")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("--level-dbfs", type=float, required=True)
    parser.add_argument("--bin", type=int, default=64)
    parser.add_argument("--samples", type=int, default=2 ** 17)
    options = parser.parse_args(argv)
    write_bits(options.output, modulate(tone(dbfs(options.level_dbfs), options.bin, options.samples)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
