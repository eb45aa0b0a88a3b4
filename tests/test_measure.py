import numpy as np
import pytest

from hutch_pulse import measure

STEP = 0.5e-12


def monocycle(fc, sign=1, t0=2e-9, length=5e-9):
    """Gaussian monocycle whose energy spectrum peaks at fc."""
    sigma = 1 / (2 * np.pi * fc)
    time = np.arange(0, length, STEP)
    x = (time - t0) / sigma
    return time, -sign * x * np.exp(-x ** 2 / 2)


def tone_burst(f0, tau, t0=2.5e-9, length=5e-9):
    time = np.arange(0, length, STEP)
    return time, np.exp(-((time - t0) / tau) ** 2 / 2) * np.cos(2 * np.pi * f0 * (time - t0))


# SPECTRUM

@pytest.mark.parametrize("fc", [2.0e9, 4.0e9, 4.6e9])
def test_peak_of_a_monocycle(fc):
    time, value = monocycle(fc)
    frequency, energy = measure.spectrum(time, value, 0, time[-1])
    assert measure.peak_frequency(frequency, energy) == pytest.approx(fc, rel=0.005)


def test_peak_ignores_sign_and_amplitude():
    time, value = monocycle(4e9)
    f1, e1 = measure.spectrum(time, value, 0, time[-1])
    f2, e2 = measure.spectrum(time, -3 * value, 0, time[-1])
    assert measure.peak_frequency(f1, e1) == pytest.approx(measure.peak_frequency(f2, e2), rel=1e-6)


def test_bandwidth_of_a_monocycle():
    fc = 4e9
    time, value = monocycle(fc)
    frequency, energy = measure.spectrum(time, value, 0, time[-1])

    # |S|^2 / peak = x^2 exp(1 - x^2) with x = f / fc, solved for 0.1 on each side
    def root(low, high):
        g = lambda x: x * x * np.exp(1 - x * x) - 0.1
        for _ in range(60):
            mid = (low + high) / 2
            low, high = (mid, high) if g(low) * g(mid) > 0 else (low, mid)
        return (low + high) / 2

    expected = fc * (root(1.0, 3.0) - root(0.05, 1.0))
    assert measure.bandwidth(frequency, energy) == pytest.approx(expected, rel=0.01)


def test_bandwidth_of_a_tone_burst_and_the_ratio():
    tau = 400e-12
    time, value = tone_burst(4.5e9, tau)
    frequency, energy = measure.spectrum(time, value, 0, time[-1])
    expected = 2 * np.sqrt(np.log(10)) / (2 * np.pi * tau)
    narrow = measure.bandwidth(frequency, energy)
    assert narrow == pytest.approx(expected, rel=0.02)

    time, value = monocycle(4.5e9)
    frequency, energy = measure.spectrum(time, value, 0, time[-1])
    wide = measure.bandwidth(frequency, energy)
    assert narrow / wide < 0.4
    assert wide / narrow > 2.5


def test_peak_at_band_edge_fails():
    time, value = monocycle(0.04e9, length=100e-9, t0=50e-9)
    frequency, energy = measure.spectrum(time, value, 0, time[-1])
    with pytest.raises(measure.MeasurementError, match="edge"):
        measure.peak_frequency(frequency, energy)


# WAVEFORM CHECKS

def test_window_outside_record_fails():
    time, value = monocycle(4e9)
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.spectrum(time, value, 0, 2 * time[-1])


def test_garbled_waveforms_fail():
    time, value = monocycle(4e9)
    broken = value.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError, match="NaN"):
        measure.peak_to_peak(time, broken, 0, 1e-9)
    with pytest.raises(measure.MeasurementError, match="length"):
        measure.peak_to_peak(time, value[:-1], 0, 1e-9)
    with pytest.raises(measure.MeasurementError, match="increasing"):
        measure.peak_to_peak(time[::-1], value, 0, 1e-9)
    with pytest.raises(measure.MeasurementError, match="points"):
        measure.peak_to_peak(time[:3], value[:3], 0, 1e-12)


# AMPLITUDE AND POLARITY

def test_peak_to_peak_of_a_sine():
    time = np.arange(0, 2e-9, STEP)
    value = 0.04 * np.sin(2 * np.pi * 4e9 * time) + 0.9
    assert measure.peak_to_peak(time, value, 0, 2e-9) == pytest.approx(0.08, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_polarity_follows_the_first_lobe(sign):
    time, value = monocycle(4e9, sign=sign)
    assert measure.polarity(time, value, 0, time[-1]) == sign


@pytest.mark.parametrize("sign", [1, -1])
def test_polarity_of_a_differentiated_lobe_train(sign):
    # eight alternating lobes, differentiated: the first and last spikes are
    # half as tall as the inner ones
    time = np.arange(0, 4e-9, STEP)
    lobes = np.zeros_like(time)
    for k in range(8):
        inside = (time >= 1e-9 + k * 110e-12) & (time < 1e-9 + (k + 1) * 110e-12)
        lobes[inside] = sign * (-1) ** k
    smooth = np.convolve(lobes, np.ones(40) / 40, mode="same")
    spikes = np.gradient(smooth, time)
    assert measure.polarity(time, spikes, 0, time[-1]) == sign


def test_polarity_of_a_flat_burst_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(measure.MeasurementError, match="flat"):
        measure.polarity(time, np.zeros_like(time), 0, 1e-9)


# SYMBOLS

def test_clean_record_has_no_errors():
    assert measure.symbol_errors([1, 0, 1, 0], [0.12, 0.06, 0.12, 0.06], [0, 0, 0, 0], 0.01) == 0


def test_swapped_levels_are_all_wrong():
    assert measure.symbol_errors([1, 0, 1, 0], [0.06, 0.12, 0.06, 0.12], [0, 0, 0, 0], 0.01) == 4


def test_missing_and_spurious_bursts_count():
    assert measure.symbol_errors([1, 0, 1, 0], [0.12, 0.002, 0.12, 0.06], [0, 0, 0, 0], 0.01) == 1
    assert measure.symbol_errors([1, 0, 1, 0], [0.12, 0.06, 0.12, 0.06], [0, 0.03, 0, 0], 0.01) == 1
    assert measure.symbol_errors([1, 0, 1, 0], [0, 0, 0, 0], [0, 0, 0, 0], 0.01) == 4


def test_one_level_only_is_wrong():
    assert measure.symbol_errors([1, 0, 1, 0], [0.1, 0.1, 0.1, 0.1], [0, 0, 0, 0], 0.01) == 4


def test_nearly_equal_levels_are_all_wrong():
    # a transmitter with no PAM whose bursts differ by noise alone
    assert measure.decode([0.09841, 0.09838, 0.09841, 0.09838], 0.01) == [None] * 4
    assert measure.symbol_errors([1, 0, 1, 0], [0.09841, 0.09838, 0.09841, 0.09838], [0] * 4, 0.01) == 4


def test_separation_decides_in_both_orders():
    assert measure.decode([0.119, 0.1, 0.119, 0.1], 0.01) == [None] * 4
    assert measure.decode([0.121, 0.1, 0.121, 0.1], 0.01) == [1, 0, 1, 0]
    assert measure.decode([0.1, 0.121, 0.1, 0.121], 0.01) == [0, 1, 0, 1]
    assert measure.decode([0.1, 0.119, 0.1, 0.119], 0.01) == [None] * 4


def test_inverted_burst_is_an_error():
    sent = [1, 0, 1, 0]
    rising = [0.12, 0.06, 0.12, 0.06]
    assert measure.symbol_errors(sent, rising, [0] * 4, 0.01, [-1, -1, -1, -1], -1) == 0
    assert measure.symbol_errors(sent, rising, [0] * 4, 0.01, [-1, 1, -1, -1], -1) == 1
    assert measure.symbol_errors(sent, rising, [0] * 4, 0.01, [1, 1, 1, 1], -1) == 4


def test_garbled_symbol_inputs_fail():
    with pytest.raises(measure.MeasurementError, match="number"):
        measure.symbol_errors([1, 0, 1], [0.1, 0.05], [0, 0, 0], 0.01)
    with pytest.raises(measure.MeasurementError, match="0 or 1"):
        measure.symbol_errors([1, 2], [0.1, 0.05], [0, 0], 0.01)
    with pytest.raises(measure.MeasurementError, match="expected polarity"):
        measure.symbol_errors([1, 0], [0.1, 0.05], [0, 0], 0.01, [1, 1])
    with pytest.raises(measure.MeasurementError, match="no burst"):
        measure.decode([], 0.01)
