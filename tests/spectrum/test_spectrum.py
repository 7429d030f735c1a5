#!/usr/bin/env python3
"""spectrum.py on bitstreams of known SNDR and DR, and on bad input."""

import os
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
from ideal_loop import dbfs, modulate, tone, write_bits  # noqa: E402

SPECTRUM = os.path.join(ROOT, "model", "spectrum.py")
CASES = os.path.join(ROOT, "tests", "cases", "spectrum")
N = 2 ** 17
FS = 1.024e6
BAND = 2000.0
NOISE_SEEDS = 16

# Band bins are 2 to 256 and the signal takes the peak and two bins either side, so a noise record
# has 250 bins of 2 sigma^2 / N each.
NOISE_BINS_SNDR = 250
NOISE_BINS_DR = 255


class Checks:
    def __init__(self, folder):
        self.folder = folder
        self.total = 0
        self.wrong = 0

    def report(self, name, good, detail):
        self.total += 1
        if not good:
            self.wrong += 1
        print(f"{'ok    ' if good else 'WRONG '} {name}: {detail}")

    def bits_file(self, name, inputs):
        path = os.path.join(self.folder, name + ".bits")
        write_bits(path, modulate(inputs))
        return path


def run(measure, path, *extra):
    result = subprocess.run([sys.executable, SPECTRUM, measure, path, "--fs", str(FS), "--band", str(BAND),
                             *extra], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr.strip()


def measured(measure, path):
    status, figures, error = run(measure, path)
    if status != 0:
        raise RuntimeError(f"spectrum.py {measure} {os.path.basename(path)} failed: {error}")
    return figures


def near(checks, name, value, expected, tolerance):
    checks.report(name, abs(value - expected) <= tolerance,
                  f"{value:.3f} against {expected:.3f} (within {tolerance})")


def tones(*pairs):
    """Sum of (level in dBFS, bin) tones."""
    return sum(tone(dbfs(level), frequency_bin, N) for level, frequency_bin in pairs)


def gaussian_cases(checks):
    # A -3 dBFS sine plus white noise of sigma 8e-3 of full scale, for an SNDR near 60 dB. The
    # quantisation noise of the ideal loop lies over 30 dB under this noise, so it moves the result
    # by under 0.01 dB.
    sigma = 8e-3
    level = -3.0
    signal = dbfs(level) ** 2 / 2.0
    expected_sndr = 10.0 * np.log10(signal / (NOISE_BINS_SNDR * 2.0 * sigma ** 2 / N))
    expected_dr = 10.0 * np.log10(0.5 / (NOISE_BINS_DR * 2.0 * sigma ** 2 / N))

    sndr_noise, dr_noise = [], []
    for seed in range(1, NOISE_SEEDS + 1):
        noise = np.random.default_rng(seed).normal(0.0, sigma, N + 1024)
        sine_path = checks.bits_file(f"noise_sine_{seed}", tone(dbfs(level), 64, N) + noise)
        figures = measured("sndr", sine_path)
        sndr_noise.append(signal / 10.0 ** (figures["sndr_db"] / 10.0))
        idle_path = checks.bits_file(f"noise_idle_{seed}", noise)
        dr_noise.append(0.5 / 10.0 ** (measured("dr", idle_path)["dr_db"] / 10.0))

    # One record scatters by about 0.3 dB, so the test judges the mean of 16 noise powers
    near(checks, "sndr of a sine in white noise, mean of 16 records",
         10.0 * np.log10(signal / np.mean(sndr_noise)), expected_sndr, 0.5)
    near(checks, "dr of white noise, mean of 16 records",
         10.0 * np.log10(0.5 / np.mean(dr_noise)), expected_dr, 0.5)
    worst = max(abs(10.0 * np.log10(signal / power) - expected_sndr) for power in sndr_noise)
    checks.report("sndr of every noise record", worst < 1.5, f"worst {worst:.2f} dB from {expected_sndr:.2f}")


def tone_cases(checks):
    # Tones 40 dB and more apart come through the ideal loop with its quantisation noise some
    # 50 dB under the smaller one, so these results are exact to 0.01 dB.
    signal_a = measured("sndr", checks.bits_file("amplitude_a", tones((-12.0, 64), (-52.0, 200))))
    signal_2a = measured("sndr", checks.bits_file("amplitude_2a", tones((-12.0 + 20 * np.log10(2), 64),
                                                                        (-52.0, 200))))
    near(checks, "signal level at -12 dBFS", signal_a["signal_dbfs"], -12.0, 0.02)
    near(checks, "sndr of a -12 dBFS sine over a -52 dBFS tone", signal_a["sndr_db"], 40.0, 0.02)
    near(checks, "twice the amplitude reads 6.02 dB more", signal_2a["signal_dbfs"] - signal_a["signal_dbfs"],
         20 * np.log10(2), 0.02)
    near(checks, "twice the amplitude gives 6.02 dB more sndr", signal_2a["sndr_db"], 40.0 + 20 * np.log10(2), 0.02)

    # Both orders of two unequal tones
    low_first = measured("sndr", checks.bits_file("peak_low_bin", tones((-6.0, 64), (-26.0, 160))))
    high_first = measured("sndr", checks.bits_file("peak_high_bin", tones((-26.0, 64), (-6.0, 160))))
    near(checks, "larger tone at 500 Hz: signal frequency", low_first["signal_hz"], 500.0, 0.1)
    near(checks, "larger tone at 500 Hz: sndr", low_first["sndr_db"], 20.0, 0.02)
    near(checks, "larger tone at 1250 Hz: signal frequency", high_first["signal_hz"], 1250.0, 0.1)
    near(checks, "larger tone at 1250 Hz: sndr", high_first["sndr_db"], 20.0, 0.02)
    near(checks, "larger tone at 1250 Hz: signal level", high_first["signal_dbfs"], -6.0, 0.02)

    # Band edges. A tone on bin k fills bins k-1, k, k+1 with 1/4, 1, 1/4 of its peak, so a tone on
    # bin 255 lies wholly in band, one on bin 257 leaves 1/6 of its power in bin 256 and one on
    # bin 258 none at all. At the low end bin 3 is wholly in band and DC never is.
    inside = measured("sndr", checks.bits_file("edge_255", tones((-6.0, 64), (-56.0, 255))))
    straddle = measured("sndr", checks.bits_file("edge_257", tones((-6.0, 64), (-56.0, 257))))
    outside = measured("sndr", checks.bits_file("edge_258", tones((-6.0, 64), (-56.0, 258))))
    low = measured("sndr", checks.bits_file("edge_3", tones((-6.0, 64), (-56.0, 3))))
    offset = measured("sndr", checks.bits_file("edge_dc", tones((-6.0, 64), (-56.0, 200)) + 0.1))
    near(checks, "tone on bin 255 counts as noise", inside["sndr_db"], 50.0, 0.02)
    near(checks, "tone on bin 257 counts one sixth", straddle["sndr_db"], 50.0 + 10 * np.log10(6), 0.02)
    checks.report("tone on bin 258 does not count", outside["sndr_db"] > 80.0, f"{outside['sndr_db']:.2f} dB")
    near(checks, "tone on bin 3 counts as noise", low["sndr_db"], 50.0, 0.02)
    near(checks, "a DC offset of 0.1 does not count", offset["sndr_db"], 50.0, 0.02)

    # DR of a small tone alone, which stands in for the idle noise
    idle = measured("dr", checks.bits_file("dr_tone", tones((-60.0, 100))))
    idle_2a = measured("dr", checks.bits_file("dr_tone_2a", tones((-60.0 + 20 * np.log10(2), 100))))
    near(checks, "dr with a -60 dBFS tone in band", idle["dr_db"], 60.0, 0.05)
    near(checks, "dr with twice that tone", idle_2a["dr_db"], 60.0 - 20 * np.log10(2), 0.05)


def bad_input_cases(checks):
    short_path = os.path.join(checks.folder, "short.bits")
    write_bits(short_path, modulate(tone(0.5, 64, 4096)))
    garbled_late = os.path.join(checks.folder, "garbled_late.bits")
    with open(checks.bits_file("garbled_late_source", tone(0.5, 64, N)), encoding="ascii") as handle:
        lines = handle.read().splitlines()
    lines[N // 2] = "2"
    with open(garbled_late, "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")

    cases = [
        ("a missing file", os.path.join(checks.folder, "no_such.bits"), "cannot read"),
        ("an empty file", os.path.join(CASES, "empty.bits"), "0 bits"),
        ("a garbled file", os.path.join(CASES, "garbled.bits"), "line 3"),
        ("a 2 in the middle of a record", garbled_late, f"line {N // 2 + 1}"),
        ("a short record", short_path, "needed"),
    ]
    for name, path, message in cases:
        for measure in ("sndr", "dr"):
            status, figures, error = run(measure, path)
            good = status != 0 and not figures and error.startswith("spectrum.py: error:") and message in error
            checks.report(f"{measure} refuses {name}", good, f"exit {status}, '{error}'")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "spectrum_test")
    os.makedirs(folder, exist_ok=True)
    checks = Checks(folder)
    tone_cases(checks)
    gaussian_cases(checks)
    bad_input_cases(checks)
    print(f"spectrum cases: {checks.total} run, {checks.wrong} wrong")
    return 0 if checks.total > 0 and checks.wrong == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
