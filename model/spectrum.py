#!/usr/bin/env python3
"""SNDR and dynamic range of a modulator bitstream (one bit a line, 0 or 1)."""

import argparse
import sys

import numpy as np

RECORD = 2 ** 17
FULL_SCALE_POWER = 0.5  # a full-scale sine on +-1 bits
FIRST_BAND_BIN = 2
SIGNAL_HALF_WIDTH = 2


class SpectrumError(Exception):
    pass


def read_bits(path, samples):
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SpectrumError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise SpectrumError(f"{path}: not a text file of bits")

    bits = np.empty(len(lines), dtype=np.int8)
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text not in ("0", "1"):
            raise SpectrumError(f"{path} line {number}: '{line[:20]}' is not 0 or 1")
        bits[number - 1] = int(text)
    if len(bits) < samples:
        raise SpectrumError(f"{path}: {len(bits)} bits, {samples} needed")

    # The last samples are the most settled
    return 2.0 * bits[-samples:] - 1.0


def power_spectrum(samples):
    """One-sided spectrum in which a tone's main lobe and the noise bins both sum to power."""
    count = len(samples)
    window = 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(count) / count)
    spectrum = np.abs(np.fft.rfft(samples * window)) ** 2 / (count * np.sum(window ** 2))
    spectrum[1:] *= 2.0
    if count % 2 == 0:
        spectrum[-1] /= 2.0
    return spectrum


def band_bins(count, fs, band):
    """Bins 2 to floor(band * N / fs). Bin 0 is DC and bin 1 its Hann leakage."""
    last = int(np.floor(band * count / fs + 1e-9))
    if last < FIRST_BAND_BIN + 2 * SIGNAL_HALF_WIDTH + 1:
        raise SpectrumError(f"band {band:g} Hz holds too few bins at fs {fs:g} Hz and {count} samples")
    if last >= count // 2:
        raise SpectrumError(f"band {band:g} Hz reaches fs/2")
    return FIRST_BAND_BIN, last


def sndr(samples, fs, band):
    """Signal is the largest band bin and two bins either side of it (the Hann main lobe); the
    other band bins are noise and distortion."""
    spectrum = power_spectrum(samples)
    first, last = band_bins(len(samples), fs, band)
    peak = first + int(np.argmax(spectrum[first:last + 1]))
    low = max(first, peak - SIGNAL_HALF_WIDTH)
    high = min(last, peak + SIGNAL_HALF_WIDTH)
    signal = np.sum(spectrum[low:high + 1])
    noise = np.sum(spectrum[first:last + 1]) - signal
    if noise <= 0.0:
        raise SpectrumError("no noise in band")
    return {
        "sndr_db": 10.0 * np.log10(signal / noise),
        "signal_dbfs": 10.0 * np.log10(signal / FULL_SCALE_POWER),
        "signal_hz": peak * fs / len(samples),
    }


def dynamic_range(samples, fs, band):
    """Full-scale sine power over every band bin of an idle record."""
    spectrum = power_spectrum(samples)
    first, last = band_bins(len(samples), fs, band)
    noise = np.sum(spectrum[first:last + 1])
    if noise <= 0.0:
        raise SpectrumError("no noise in band")
    return {
        "dr_db": 10.0 * np.log10(FULL_SCALE_POWER / noise),
        "noise_dbfs": 10.0 * np.log10(noise / FULL_SCALE_POWER),
    }


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measure", choices=("sndr", "dr"))
    parser.add_argument("bits", help="bitstream file, one bit a line")
    parser.add_argument("--fs", type=float, default=1.024e6, help="sample rate in Hz")
    parser.add_argument("--band", type=float, default=2000.0, help="band edge in Hz")
    parser.add_argument("--samples", type=int, default=RECORD, help="record length")
    options = parser.parse_args(argv)

    try:
        if options.fs <= 0.0 or options.band <= 0.0 or options.samples < 16:
            raise SpectrumError("fs and band must be positive and samples at least 16")
        samples = read_bits(options.bits, options.samples)
        if options.measure == "sndr":
            result = sndr(samples, options.fs, options.band)
            print(f"sndr_db = {result['sndr_db']:.2f}")
            print(f"signal_dbfs = {result['signal_dbfs']:.2f}")
            print(f"signal_hz = {result['signal_hz']:.1f}")
        else:
            result = dynamic_range(samples, options.fs, options.band)
            print(f"dr_db = {result['dr_db']:.2f}")
            print(f"noise_dbfs = {result['noise_dbfs']:.2f}")
    except SpectrumError as error:
        print(f"spectrum.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
