#!/usr/bin/env python3
import glob
import os
import sys

import numpy as np

STEP = 1e-12
NFFT = 1 << 16


def spectrum(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 100:
        raise ValueError(f"{path}: too few samples")
    time, value = data[:, 0], data[:, 1]
    grid = np.arange(time[0], time[-1], STEP)
    wave = np.interp(grid, time, value)
    rest = wave[(grid > 0.1e-9) & (grid < 0.35e-9)]
    wave = wave - rest.mean()
    power = np.abs(np.fft.rfft(wave, NFFT)) ** 2
    freq = np.fft.rfftfreq(NFFT, STEP)
    return freq, power


def centre_and_band(freq, power):
    peak = int(np.argmax(power))
    floor = power[peak] / 10
    low = peak
    while low > 0 and power[low - 1] > floor:
        low -= 1
    high = peak
    while high < len(power) - 1 and power[high + 1] > floor:
        high += 1
    return freq[peak], freq[high] - freq[low]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = sorted(glob.glob(os.path.join(folder, "vdif_*.txt")))
    if len(paths) != 4:
        print(f"expected 4 waveforms in {folder}, found {len(paths)}", file=sys.stderr)
        return 1
    band = {}
    for path in paths:
        case = os.path.basename(path)[len("vdif_"):-len(".txt")]
        centre, width = centre_and_band(*spectrum(path))
        band[case] = width
        print(f"fc_{case}_ghz = {centre / 1e9:.4f}")
        print(f"bw10_{case}_ghz = {width / 1e9:.4f}")
    print(f"bw_ratio = {band['n8_high'] / band['n1_high']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
