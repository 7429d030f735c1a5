#!/usr/bin/env python3
"""Datasheet plots from the model's records: spectrum, SNDR against level, integrator histograms."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FS = 1.024e6
BAND = 2000.0


def read_bits(path):
    with open(path) as handle:
        text = handle.read().split()
    if not text or any(bit not in ("0", "1") for bit in text):
        sys.exit(f"plots: {path} is not a bitstream of 0 and 1")
    return 2.0 * np.array([int(bit) for bit in text], dtype=float) - 1.0


def spectrum(bits_path, label, out):
    samples = read_bits(bits_path)
    window = np.hanning(len(samples))
    # full-scale sine (amplitude 1) reads 0 dBFS at its peak bin
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2
    spectrum /= (np.sum(window) / 2.0) ** 2
    freq = np.arange(len(spectrum)) * FS / len(samples)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.semilogx(freq[1:], 10 * np.log10(spectrum[1:] + 1e-30), linewidth=0.6)
    axis.axvline(BAND, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlim(FS / len(samples), FS / 2)
    axis.set_ylim(-180, 10)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"Output spectrum, -3 dBFS 500 Hz, Hann, 2^17 points\n{label}", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def sweep(sweep_path, label, out):
    levels, sndr = [], []
    with open(sweep_path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0] != "level_dbfs":
                try:
                    levels.append(float(words[0]))
                    sndr.append(float(words[1]))
                except ValueError:
                    sys.exit(f"plots: cannot read '{line.strip()}' in {sweep_path}")
    if len(levels) < 3:
        sys.exit(f"plots: {sweep_path} holds fewer than 3 sweep points")
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(levels, sndr, marker="o")
    axis.axhline(74, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("input level (dBFS)")
    axis.set_ylabel("SNDR in 2 kHz (dB)")
    axis.set_title(f"SNDR against input level, 500 Hz sine\n{label}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)


def histograms(states_path, label, out):
    states = np.loadtxt(states_path)
    if states.ndim != 2 or states.shape[1] != 2 or len(states) < 1000:
        sys.exit(f"plots: {states_path} is not a table of y1 and y2")
    figure, axes = plt.subplots(1, 2, figsize=(6.4, 3.0), dpi=100, sharey=True)
    for axis, column, name in zip(axes, (0, 1), ("integrator 1", "integrator 2")):
        axis.hist(states[:, column], bins=100, range=(-0.4, 0.4))
        for edge in (-0.3, 0.3):
            axis.axvline(edge, color="grey", linestyle="--", linewidth=0.8)
        axis.set_xlabel(f"{name} output (V, differential)")
    axes[0].set_ylabel("clocks")
    figure.suptitle(f"Integrator outputs, -3 dBFS 500 Hz\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bits", required=True)
    parser.add_argument("--states", required=True)
    parser.add_argument("--sweep", required=True)
    parser.add_argument("--label", required=True, help="where the figures come from (run, source)")
    parser.add_argument("--out", default="doc", help="folder of the PNG files")
    arguments = parser.parse_args()
    spectrum(arguments.bits, arguments.label, f"{arguments.out}/model_spectrum.png")
    sweep(arguments.sweep, arguments.label, f"{arguments.out}/model_sndr_level.png")
    histograms(arguments.states, arguments.label, f"{arguments.out}/model_histograms.png")


if __name__ == "__main__":
    main()
