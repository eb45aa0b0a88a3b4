"""Pulse measurements on simulated transmitter output."""

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot be measured."""


# The smallest high burst must reach this multiple of the largest low one
# before two PAM levels are told apart.
SEPARATION = 1.2


# WAVEFORM CHECKS

def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.ndim != 1 or time.size != value.size:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    if time.size < 8:
        raise MeasurementError(f"waveform has only {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not strictly increasing")
    return time, value


def window(time, value, start, stop):
    """Samples between start and stop, with both ends interpolated."""
    time, value = _checked(time, value)
    slack = 1e-15  # the simulator's last point may fall a rounding short of the stop time
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise MeasurementError(
            f"window {start:.4g} to {stop:.4g} s lies outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return t, v


# SPECTRUM

def spectrum(time, value, start, stop, step=1e-12, resolution=5e6):
    """Energy spectrum |V(f)|^2 of one burst, taken between start and stop.

    The burst is resampled on a uniform grid, its mean removed, and zero-padded
    so that the frequency grid is no coarser than resolution.
    """
    t, v = window(time, value, start, stop)
    grid = np.arange(start, stop, step)
    samples = np.interp(grid, t, v)
    samples = samples - samples.mean()
    length = max(grid.size, int(np.ceil(1.0 / (step * resolution))))
    length = 1 << int(np.ceil(np.log2(length)))
    amplitude = np.fft.rfft(samples, n=length) * step
    frequency = np.fft.rfftfreq(length, d=step)
    return frequency, np.abs(amplitude) ** 2


def peak_frequency(frequency, energy, low=0.1e9, high=15e9):
    """Frequency of the spectral peak between low and high, interpolated."""
    frequency = np.asarray(frequency, dtype=float)
    energy = np.asarray(energy, dtype=float)
    band = np.flatnonzero((frequency >= low) & (frequency <= high))
    if band.size < 3:
        raise MeasurementError("spectrum has fewer than 3 points in the search band")
    if not np.any(energy[band] > 0):
        raise MeasurementError("spectrum is empty in the search band")
    index = band[np.argmax(energy[band])]
    if index in (band[0], band[-1]):
        raise MeasurementError(
            f"spectral peak sits at the edge of the search band ({frequency[index] / 1e9:.3f} GHz)")
    # parabola through the peak and its neighbours, in dB
    left, centre, right = 10 * np.log10(energy[index - 1:index + 2])
    bend = left - 2 * centre + right
    shift = 0.5 * (left - right) / bend if bend < 0 else 0.0
    return frequency[index] + shift * (frequency[index + 1] - frequency[index])


def bandwidth(frequency, energy, drop_db=10.0, low=0.1e9, high=15e9):
    """Width of the contiguous band around the peak that stays within drop_db of it."""
    frequency = np.asarray(frequency, dtype=float)
    energy = np.asarray(energy, dtype=float)
    band = np.flatnonzero((frequency >= low) & (frequency <= high))
    peak = band[np.argmax(energy[band])]
    level = energy[peak] * 10 ** (-drop_db / 10)
    below = energy < level

    lower = peak
    while lower > band[0] and not below[lower - 1]:
        lower -= 1
    upper = peak
    while upper < band[-1] and not below[upper + 1]:
        upper += 1
    if lower == band[0] or upper == band[-1]:
        raise MeasurementError(f"the -{drop_db:g} dB band runs past the search band")

    def crossing(inside, outside):
        a, b = 10 * np.log10(energy[[inside, outside]])
        target = 10 * np.log10(level)
        fraction = (a - target) / (a - b)
        return frequency[inside] + fraction * (frequency[outside] - frequency[inside])

    return crossing(upper, upper + 1) - crossing(lower, lower - 1)


# AMPLITUDES AND SYMBOLS

def peak_to_peak(time, value, start, stop):
    """Peak-to-peak value between start and stop."""
    _, v = window(time, value, start, stop)
    return float(v.max() - v.min())


def decode(amplitudes, floor, separation=SEPARATION):
    """Two-level PAM decision on burst amplitudes.

    A burst below floor is missing and decodes as None. The rest are split at
    the midpoint between the largest and the smallest of them. The two levels
    must stand apart: unless the smallest high burst is at least separation
    times the largest low one, no level can be told and every burst decodes
    as None.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size == 0:
        raise MeasurementError("no burst amplitudes to decode")
    present = amplitudes >= floor
    if not np.any(present):
        return [None] * amplitudes.size
    threshold = 0.5 * (amplitudes[present].max() + amplitudes[present].min())
    high = amplitudes[present & (amplitudes > threshold)]
    low = amplitudes[present & (amplitudes <= threshold)]
    if high.size == 0 or low.size == 0 or high.min() < separation * low.max():
        return [None] * amplitudes.size
    return [None if not p else int(a > threshold) for a, p in zip(amplitudes, present)]


def polarity(time, value, start, stop, share=0.3):
    """Sign of the first excursion from the median that reaches share of the largest one.

    A burst of several monocycles has inner spikes twice as tall as its first,
    so the first spike is found against the largest excursion, not against
    half of the peak-to-peak value.
    """
    _, v = window(time, value, start, stop)
    centred = v - np.median(v)
    largest = np.abs(centred).max()
    if largest <= 0:
        raise MeasurementError("burst is flat, so it has no polarity")
    first = np.flatnonzero(np.abs(centred) >= share * largest)[0]
    return 1 if centred[first] > 0 else -1


def symbol_errors(sent, rising, falling, floor, polarities=None, expected=None):
    """Symbol errors of one record.

    sent holds the data bits, rising the burst amplitude after each rising
    clock edge and falling that after each falling edge. A wrong or missing
    symbol is one error, and so is any burst after a falling edge that
    reaches floor. Where polarities and the expected polarity are given, a
    burst of the other polarity is an error too.
    """
    sent = list(sent)
    if len(sent) != len(rising) or len(sent) != len(falling):
        raise MeasurementError("sent bits and burst amplitudes differ in number")
    if any(bit not in (0, 1) for bit in sent):
        raise MeasurementError("sent bits must be 0 or 1")
    if (polarities is None) != (expected is None):
        raise MeasurementError("burst polarities need the expected polarity, and the other way round")
    if polarities is not None and len(polarities) != len(sent):
        raise MeasurementError("sent bits and burst polarities differ in number")
    decoded = decode(rising, floor)
    wrong = [got != bit for bit, got in zip(sent, decoded)]
    if polarities is not None:
        wrong = [w or (got is not None and sign != expected)
                 for w, got, sign in zip(wrong, decoded, polarities)]
    return sum(wrong) + sum(1 for a in falling if a >= floor)
