import numpy as np
import pytest

from hutch_pulse import measure, model

STEP = model.STEP


def flat_chain(gain=1.0, delay=0.0, top=200e9, points=4000, ramp=0.0):
    """A chain that passes the current into pg unchanged (gain ohms), delayed, with lobe edges
    that are steps or, given ramp, linear ramps centred on the tap crossing."""
    frequency = np.linspace(top / points, top, points)
    response = gain * np.exp(-2j * np.pi * frequency * delay)
    tau = np.arange(-100e-12, 400e-12 + STEP / 2, STEP)
    step = (tau >= 0).astype(float) if ramp == 0 else np.clip(tau / ramp + 0.5, 0, 1)
    lobes = {(kind, level): (-1e-3 if kind == "sink" else 1e-3) * (1.0 if level else 0.5)
             for kind in ("sink", "source") for level in (0, 1)}
    lobes = {key: (plateau, step, step) for key, plateau in lobes.items()}
    return model.Chain(tau, lobes, frequency, response)


# CELL DELAYS

def test_tap_times_add_the_windows():
    windows = [100e-12, 120e-12] * 4
    taps = model.tap_times(windows, start=1e-9)
    assert taps[0] == pytest.approx(1e-9)
    assert taps[8] == pytest.approx(1e-9 + 880e-12)
    assert np.diff(taps) == pytest.approx(windows)


def test_fit_returns_the_law_it_was_made_from():
    codes = [0, 6, 16, 31]
    a = np.linspace(60e-12, 67e-12, 8)
    b = np.linspace(1.0e-9, 1.7e-9, 8)
    windows = [a + b / (model.BASE_UNITS + code) for code in codes]
    fit = model.fit_windows(codes, windows)
    assert fit[0] == pytest.approx(a, rel=1e-6)
    assert fit[1] == pytest.approx(b, rel=1e-6)
    # a code never fitted on
    assert model.windows_at(fit, 15) == pytest.approx(a + b / 35, rel=1e-6)


def test_longer_window_at_lower_current():
    codes = [0, 31]
    windows = [np.full(8, 130e-12), np.full(8, 90e-12)]
    fit = model.fit_windows(codes, windows)
    assert np.all(model.windows_at(fit, 10) > model.windows_at(fit, 20))


@pytest.mark.parametrize("windows", [
    [100e-12] * 7,
    [100e-12] * 7 + [-1e-12],
    [100e-12] * 7 + [float("nan")],
])
def test_garbled_windows_fail(windows):
    with pytest.raises(model.ModelError):
        model.tap_times(windows)


def test_fit_needs_two_codes_and_eight_windows():
    with pytest.raises(model.ModelError):
        model.fit_windows([5], [np.full(8, 1e-10)])
    with pytest.raises(model.ModelError):
        model.fit_windows([0, 31], [np.full(7, 1e-10), np.full(7, 1e-10)])
    with pytest.raises(model.ModelError):
        model.windows_at(model.fit_windows([0, 31], [np.full(8, 2e-10), np.full(8, 1e-10)]), 40)


def test_tap_edges_read_from_a_record():
    vdd = 1.8
    time = np.arange(0, 3e-9, 1e-12)
    table = {"time": time, "v(clk)": vdd * (time > 1e-9)}
    expected = 1.2e-9 + 100e-12 * np.arange(9)
    for k, crossing in enumerate(expected):
        ramp = np.clip((time - crossing) / 50e-12 + 0.5, 0, 1)
        table[f"v(b{k})"] = vdd * (ramp if k % 2 == 0 else 1 - ramp)
    times, rise, fall, shapes = model.read_edges(table, vdd, after=0.9e-9)
    assert times == pytest.approx(expected - 1e-9, abs=1.5e-12)
    assert rise == pytest.approx(30e-12, rel=0.05)
    assert fall == pytest.approx(30e-12, rel=0.05)
    assert shapes[1][0] == pytest.approx(1.0) and shapes[1][-1] == pytest.approx(0.0)


def test_tap_record_without_a_tap_fails():
    time = np.arange(0, 3e-9, 1e-12)
    table = {"time": time, "v(clk)": 1.8 * (time > 1e-9)}
    with pytest.raises(model.ModelError):
        model.read_edges(table, 1.8)


# LOBE TRAIN

def test_one_lobe_spans_its_window_with_its_sign():
    chain = flat_chain()
    time = np.arange(0, 2e-9, STEP)
    taps = 0.5e-9 + 100e-12 * np.arange(9)
    current = model.lobe_current(time, taps, 1, 1, chain)
    inside = (time > taps[0] + STEP / 2) & (time < taps[1] - STEP / 2)
    outside = (time < taps[0] - STEP / 2) | (time > taps[1] + STEP / 2)
    assert current[inside] == pytest.approx(-1e-3)
    assert current[outside] == pytest.approx(0, abs=1e-12)
    # the charge of the lobe is I W, so a factor of 2 in either shows
    assert np.sum(current) * STEP == pytest.approx(-1e-3 * 100e-12, rel=0.02)


def test_lobes_alternate_and_the_low_level_is_smaller():
    chain = flat_chain()
    time = np.arange(0, 3e-9, STEP)
    taps = 0.5e-9 + 100e-12 * np.arange(9)
    current = model.lobe_current(time, taps, 8, 0, chain)
    middles = 0.5e-9 + 100e-12 * (np.arange(8) + 0.5)
    values = np.interp(middles, time, current)
    assert values == pytest.approx([-5e-4, 5e-4] * 4)


def test_burst_through_a_delaying_chain():
    chain = flat_chain(gain=50.0, delay=200e-12)
    taps = 100e-12 * np.arange(9)
    time, value = model.burst(taps, 1, 1, chain)
    # a -1 mA lobe into 50 ohm, 200 ps late
    at = model.LEAD + 250e-12
    assert np.interp(at, time, value) == pytest.approx(-50e-3, rel=0.05)
    assert np.interp(model.LEAD + 50e-12, time, value) == pytest.approx(0, abs=2e-3)


def differentiating_chain(ramp=0.0):
    chain = flat_chain(ramp=ramp)
    frequency = np.linspace(5e6, 200e9, 40000)
    return model.Chain(chain.tau, chain.lobes, frequency, 2j * np.pi * frequency * 1e-10)


def test_centre_of_a_differentiated_lobe_follows_its_width():
    # a differentiated lobe of width W with linear edges of length r has the energy spectrum
    # 4 sin^2(pi f W) sinc^2(f r), whose first peak lies just below 1 / (2 W)
    ramp = 40e-12
    chain = differentiating_chain(ramp)
    grid = np.linspace(0.1e9, 15e9, 150000)
    for width in (80e-12, 120e-12):
        expected = grid[np.argmax(np.sin(np.pi * grid * width) ** 2 * np.sinc(grid * ramp) ** 2)]
        assert 0.45 / width < expected < 0.5 / width
        taps = width * np.arange(9)
        time, value = model.burst(taps, 1, 1, chain)
        assert model.centre_frequency(time, value) == pytest.approx(expected, rel=0.01)


def test_garbled_chain_fails():
    tau = np.arange(-100e-12, 400e-12 + STEP / 2, STEP)
    good = {("sink", 1): (-1e-3, np.ones_like(tau), np.zeros_like(tau))}
    with pytest.raises(model.ModelError):
        model.Chain(tau, good, np.linspace(1e9, 2e9, 8), np.ones(8))
    with pytest.raises(model.ModelError):
        model.Chain(tau, good, np.linspace(0, 2e9, 32), np.ones(32))
    with pytest.raises(model.ModelError):
        model.Chain(tau, {("sink", 1): (0.0, np.ones_like(tau), np.zeros_like(tau))},
                    np.linspace(1e9, 2e9, 32), np.ones(32))
    with pytest.raises(model.ModelError):
        model.lobe_current(np.arange(0, 1e-9, STEP), np.arange(9)[::-1] * 1e-10, 1, 1, flat_chain())
    with pytest.raises(model.ModelError):
        model.lobe_current(np.arange(0, 1e-9, STEP), np.arange(9) * 1e-10, 9, 1, flat_chain())


# JITTER

def test_jitter_from_a_known_noise_current():
    # 4 kT gm with gm = 5 mS, over 100 ps, at 1 mA
    density = 4 * 1.38e-23 * 300 * 5e-3
    sigma = model.jitter_from_noise(density, 100e-12, 1e-3)
    assert sigma == pytest.approx(np.sqrt(density * 100e-12 / 2) / 1e-3)
    assert model.jitter_from_noise(4 * density, 100e-12, 1e-3) == pytest.approx(2 * sigma)
    with pytest.raises(model.ModelError):
        model.jitter_from_noise(density, 100e-12, 0)


def test_jittered_taps_walk_down_the_line():
    rng = np.random.default_rng(3)
    taps = np.arange(9) * 100e-12
    errors = np.array([model.jittered_taps(taps, 1e-12, rng) - taps for _ in range(4000)])
    assert np.all(errors[:, 0] == 0)
    assert np.std(errors[:, 8]) == pytest.approx(np.sqrt(8) * 1e-12, rel=0.06)
    assert np.std(errors[:, 2]) == pytest.approx(np.sqrt(2) * 1e-12, rel=0.06)


# PSD

def test_psd_of_a_tone_holds_its_power():
    step = 5e-12
    time = np.arange(0, 20e-6, step)
    amplitude = 0.1
    signal = amplitude * np.sin(2 * np.pi * 4.0e9 * time)
    frequency, density = model.psd(signal, step)
    resolution = frequency[1] - frequency[0]
    peak = np.argmax(density)
    assert frequency[peak] == pytest.approx(4.0e9, abs=resolution)
    # mean square of a sine, A^2 / 2, over the Hann window's noise bandwidth of 1.5 bins
    assert np.sum(density) * resolution == pytest.approx(amplitude ** 2 / 2, rel=0.01)


def test_psd_of_random_pam_pulses_follows_the_pulse_spectrum():
    chain = flat_chain(gain=50.0)
    taps = 100e-12 * np.arange(9)
    data, signal, step = model.record(taps, 1, chain, 4000, seed=5)
    assert 0.4 < data.mean() < 0.6
    frequency, density = model.psd(signal, step)
    # between the lines, the PSD is var(a) |P(f)|^2 / T, with levels 50 and 25 mV over a 100 ps lobe
    continuous = model.smooth(density, 101)
    f = 2.5e9
    pulse = 25e-3 * 100e-12 * abs(np.sinc(f * 100e-12))
    expected = 2 * (0.25 * pulse ** 2) / 10e-9
    assert np.interp(f, frequency, continuous) == pytest.approx(expected, rel=0.25)


def test_record_figures_of_differentiated_pam():
    chain = differentiating_chain()
    taps = 100e-12 * np.arange(9)
    _, signal, step = model.record(taps, 1, chain, 3000, seed=2)
    frequency, density = model.psd(signal, step)
    centre, width, line = model.record_figures(frequency, density)
    # 4 sin^2(pi f W) peaks at 5 GHz and stays within -10 dB from 1.02 to 8.98 GHz
    assert centre == pytest.approx(5e9, rel=0.03)
    assert width == pytest.approx(7.95e9, rel=0.05)
    # unipolar PAM puts lines at the 100 MHz clock harmonics, far above the continuous part
    assert line > 10


def test_short_record_fails():
    with pytest.raises(model.ModelError):
        model.psd(np.zeros(1000), 5e-12)
    with pytest.raises(model.ModelError):
        model.record(np.arange(9) * 1e-10, 1, flat_chain(), 0, seed=1)


def test_record_is_repeatable_from_its_seed():
    chain = flat_chain(gain=50.0)
    taps = 100e-12 * np.arange(9)
    first = model.record(taps, 1, chain, 50, seed=9, sigma=1e-12)[1]
    second = model.record(taps, 1, chain, 50, seed=9, sigma=1e-12)[1]
    other = model.record(taps, 1, chain, 50, seed=10, sigma=1e-12)[1]
    assert np.array_equal(first, second)
    assert not np.array_equal(first, other)


def test_measure_spectrum_agrees_with_model_centre():
    time = np.arange(0, 5e-9, STEP)
    sigma = 1 / (2 * np.pi * 4e9)
    x = (time - 2e-9) / sigma
    value = x * np.exp(-x ** 2 / 2)
    assert model.centre_frequency(time, value) == pytest.approx(4e9, rel=0.005)
    with pytest.raises(measure.MeasurementError):
        model.centre_frequency(time[:4], value[:4])


# CHAIN RECORD

def synthetic_chain_record(launch=0.3e-9, window=100e-12, latency=120e-12, vdd=1.8):
    """Taps and a current into pg as the chain bench lays them out, with trapezoid lobes."""
    time = np.arange(0, 60e-9, STEP)
    _, _, opens = model.chain_schedule(launch, window)
    table = {"time": time}
    taps = {0: np.zeros_like(time), 1: np.full_like(time, vdd), 2: np.zeros_like(time)}
    current = np.zeros_like(time)
    plateaus = {("sink", 1): -2.4e-3, ("source", 1): 2.0e-3, ("sink", 0): -1.2e-3, ("source", 0): 1.0e-3}
    for (kind, level), start in zip(model.SCHEDULE, opens):
        first, second = (0, 1) if kind == "sink" else (1, 2)
        rising = np.clip((time - start) / 40e-12 + 0.5, 0, 1)
        falling = np.clip((time - start - window) / 40e-12 + 0.5, 0, 1)
        taps[first] = np.where(time < start + 2e-9, taps[first] + (vdd if first != 1 else -vdd) * rising, taps[first])
        taps[second] = np.where(time < start + 2e-9, taps[second] + (-vdd if second == 1 else vdd) * falling,
                                taps[second])
        for k in (first, second):
            rest = vdd if k == 1 else 0.0
            taps[k] = np.where(time >= start + 2e-9, rest, taps[k])
        on = np.clip((time - start - latency) / 30e-12 + 0.5, 0, 1)
        off = np.clip((time - start - window - latency) / 30e-12 + 0.5, 0, 1)
        current += plateaus[(kind, level)] * on * (1 - off)
    for k in range(3):
        table[f"v(b{k})"] = taps[k]
    table["i(vsense)"] = current
    return table, plateaus


def test_lobes_read_from_a_chain_record():
    table, plateaus = synthetic_chain_record()
    tau, lobes = model.read_lobes(table, 1.8, 0.3e-9, 100e-12)
    for key, plateau in plateaus.items():
        measured, on, off = lobes[key]
        assert measured == pytest.approx(plateau, rel=0.01)
        # both edges reach half way at the decode latency after their tap
        assert np.interp(0.5, on, tau) == pytest.approx(120e-12, abs=2e-12)
        assert np.interp(0.5, off, tau) == pytest.approx(120e-12, abs=2e-12)


def test_chain_record_with_no_lobe_fails():
    table, _ = synthetic_chain_record()
    table["i(vsense)"] = np.zeros_like(table["time"])
    with pytest.raises(model.ModelError):
        model.read_lobes(table, 1.8, 0.3e-9, 100e-12)


def test_probe_cell_brings_out_the_starved_node():
    text = model.probe_cell()
    assert text.startswith(".subckt delay_cell_probe in out tap vbn vbp vdd vss stage1")
    assert text.rstrip().endswith(".ends delay_cell_probe")
