"""Transmitter model: cell delays to tap edges, lobe trains through the output chain, long PAM records."""

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

from . import decks, measure, tx
from .ring_start import crossings
from .spice import ROOT, Setup, SimulationError, corner, read_table, run

# The starving current is I_u (BASE_UNITS + code), so each window follows
# W(code) = a + b / (BASE_UNITS + code). The fit codes hold the DAC's weights
# apart from the judged code, which is never fitted on.
BASE_UNITS = 20
FIT_CODES = (0, 6, 16, 31)
JUDGED_CODE = 15
CELLS = 8
PULSE_DATA = [1]

# time grid of the lobe trains and the chain response
STEP = 1e-12
SPAN = 6e-9                  # one burst, from b0 to the end of the chain's ring-down
LEAD = 0.5e-9                # grid time of b0
CHAIN_TOP = 50e9             # highest frequency of the chain's AC response
CHAIN_POINTS = 5000

# reference lobes of the chain bench: one sink and one source window per data level
CHAIN_CYCLES = (("sink", 1), ("source", 1), ("sink", 0), ("source", 0))
# a first, unread lobe leaves unit 1 and the demultiplexer as the previous burst does in a transmission
SCHEDULE = (("sink", 1),) + CHAIN_CYCLES
SHAPE_TAU = np.arange(-150e-12, 250e-12 + 1e-15, 2e-12)   # recorded tap edges around their crossing
UNIT_KINDS = ["sink", "source"] * 4     # units 1 to 8


class ModelError(RuntimeError):
    """A model input that is missing, garbled or out of range."""


# CELL DELAYS

def taps_deck(header, netlist, code, vdd, output):
    """dl_core in normal mode with the eight units on its taps, their selects held low."""
    taps = " ".join(f"v(b{k})" for k in range(CELLS + 1))
    units = "\n".join(
        f"xu{k} b{k - 1} b{k} en_hi sel_lo sel_lo pgn pgp vdd 0 pgu_{UNIT_KINDS[k - 1]}"
        for k in range(1, CELLS + 1))
    return f"""* hutch_pulse tap edges at code {code}
{header}
{netlist}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd:g}
iref vdd iref 20u

* CONTROLS
{decks._codes(code, vdd)}vtest test 0 0
ven en_hi 0 {vdd:g}
vsel sel_lo 0 0
vpgn pgn_src 0 {0.3 * vdd:g}
rpgn pgn_src pgn 1k
vpgp pgp_src 0 {0.7 * vdd:g}
rpgp pgp_src pgp 1k

* CLOCK
vclk clk_src 0 pulse(0 {vdd:g} 1n {decks.EDGE:g} {decks.EDGE:g} 4.95n 10n)
rclk clk_src clk {decks.SOURCE_OHMS}
xclk clk ck_line ck_demux vdd 0 clk_buf
xdemux ck_demux data sel_h sel_l vdd 0 demux
vdata data 0 0
cw_clk clk 0 10f
cw_ck_line ck_line 0 8f
cw_ck_demux ck_demux 0 4f
cw_sel_h sel_h 0 30f
cw_sel_l sel_l 0 30f

* DUT
xcore ck_line test code4 code3 code2 code1 code0 iref b0 b1 b2 b3 b4 b5 b6 b7 b8 ring_out nref vdd 0 dl_core

* LOADS
{units}
cwire_b0 b0 0 5f
cwire_b1 b1 0 5f
cwire_b2 b2 0 5f
cwire_b3 b3 0 5f
cwire_b4 b4 0 5f
cwire_b5 b5 0 5f
cwire_b6 b6 0 5f
cwire_b7 b7 0 5f
cwire_b8 b8 0 5f

.save v(clk) {taps}
.tran 1p 3.5n 0 {decks.MAX_STEP:g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {output} v(clk) {taps}
.endc
.end
"""


def read_edges(table, vdd, after=1e-9):
    """Tap times after the rising clock edge, relative to the clock source, the taps' 20-80 % edges,
    and the waveforms of the first three taps around their crossings, as a share of vdd."""
    times, rises, falls, shapes = [], [], [], {}
    for k in range(CELLS + 1):
        value = table.get(f"v(b{k})")
        if value is None:
            raise ModelError(f"the tap record lacks b{k}")
        found = crossings(table["time"], value, vdd / 2)
        found = found[found > after]
        if found.size == 0:
            raise ModelError(f"tap b{k} never switches after the clock edge")
        times.append(found[0])
        low = crossings(table["time"], value, 0.2 * vdd)
        high = crossings(table["time"], value, 0.8 * vdd)
        low, high = low[low > after], high[high > after]
        if low.size == 0 or high.size == 0:
            raise ModelError(f"tap b{k} does not swing from 20 to 80 %")
        (rises if k % 2 == 0 else falls).append(abs(high[0] - low[0]))
        if k < 3:
            shapes[k] = np.interp(found[0] + SHAPE_TAU, table["time"], value) / vdd
    clock = crossings(table["time"], table["v(clk)"], vdd / 2)
    clock = clock[clock > after - 0.2e-9]
    if clock.size == 0:
        raise ModelError("the clock never rises")
    times = np.array(times) - clock[0]
    if np.any(np.diff(times) <= 0):
        raise ModelError("the taps do not switch in order")
    return times, float(np.mean(rises)), float(np.mean(falls)), shapes


def tap_edges(setup, code, temp, vdd):
    name = f"taps_code{code:02d}"
    folder = setup.folder / "model"
    run(taps_deck(setup.header_at(temp, vdd), setup.netlist, code, vdd, f"{name}.txt"), folder, name)
    return read_edges(read_table(folder / f"{name}.txt"), vdd)


def fit_windows(codes, windows):
    """Least-squares a and b of W = a + b / (BASE_UNITS + code), one pair per window."""
    codes = np.asarray(codes, dtype=float)
    windows = np.asarray(windows, dtype=float)
    if codes.ndim != 1 or windows.shape != (codes.size, CELLS):
        raise ModelError(f"the fit needs {CELLS} windows at each code")
    if codes.size < 2 or np.unique(codes).size != codes.size:
        raise ModelError("the fit needs at least two different codes")
    if not np.all(np.isfinite(windows)) or np.any(windows <= 0):
        raise ModelError("a window is not a positive time")
    basis = np.column_stack([np.ones_like(codes), 1 / (BASE_UNITS + codes)])
    solution, *_ = np.linalg.lstsq(basis, windows, rcond=None)
    return solution[0], solution[1]


def windows_at(fit, code):
    """The eight windows at a code, from the fit."""
    if not 0 <= code <= 31:
        raise ModelError(f"code {code} lies outside 0 to 31")
    a, b = fit
    windows = np.asarray(a) + np.asarray(b) / (BASE_UNITS + code)
    if np.any(windows <= 0):
        raise ModelError(f"the fit gives a window of no length at code {code}")
    return windows


def tap_times(windows, start=0.0):
    """Tap edge times t_0 .. t_8 from the windows, t_k = t_0 + W_1 + ... + W_k."""
    windows = np.asarray(windows, dtype=float)
    if windows.ndim != 1 or windows.size != CELLS:
        raise ModelError(f"expected {CELLS} windows, got {windows.size}")
    if np.any(windows <= 0) or not np.all(np.isfinite(windows)):
        raise ModelError("a window is not a positive time")
    return start + np.concatenate(([0.0], np.cumsum(windows)))


# OUTPUT CHAIN

def _tap_wave(name, rest, edges, vdd, shape):
    """PWL of one tap: the rest level, then at each listed (time, level) the recorded edge of that tap
    when it opens a window, or a plain 50 ps ramp when it returns to rest."""
    level = rest
    points = [(0.0, level * vdd)]
    for index, (time, new) in enumerate(edges):
        if index % 2 == 0:
            wave = shape if shape[-1] > shape[0] else 1 - shape
            wave = wave if new else 1 - wave
            points += [(time + tau, value * vdd) for tau, value in zip(SHAPE_TAU, wave)]
        else:
            points += [(time, level * vdd), (time + decks.EDGE, new * vdd)]
        level = new
    text = " ".join(f"{time:.6g} {value:.5g}" for time, value in points)
    return f"v{name} {name}_src 0 pwl({text})\nr{name} {name}_src {name} 10\n"


def chain_schedule(launch, window):
    """Tap edges and enables of the chain bench, one reference lobe per clock cycle.

    launch is the time from the clock source edge to b0. Each cycle opens one
    unit: unit 1 (sink) between b0 rising and b1 falling, unit 2 (source)
    between b1 falling and b2 rising. The taps return to rest while the clock
    is low, in the order that leaves every window shut.
    """
    first = decks.CLOCK_PERIOD / 2
    taps = {k: [] for k in range(3)}
    enables = {1: [], 2: []}
    opens = []
    for cycle, (kind, _) in enumerate(SCHEDULE):
        edge = first + cycle * decks.CLOCK_PERIOD
        ready = edge - 0.25 * decks.CLOCK_PERIOD
        done = edge + 0.6 * decks.CLOCK_PERIOD
        unit = 1 if kind == "sink" else 2
        enables[unit].append((ready, done))
        start = edge + launch
        if kind == "sink":
            taps[0] += [(start, 1), (done, 0)]
            taps[1] += [(start + window, 0), (done + 0.5e-9, 1)]
        else:
            taps[1] += [(start, 0), (done, 1)]
            taps[2] += [(start + window, 1), (done + 0.5e-9, 0)]
        opens.append(start)
    return taps, enables, opens


def chain_deck(header, netlist, vdd, launch, window, shapes, output, response):
    """Units, cascodes, filter and balun: reference lobes in transient, then the AC response from pg."""
    taps, enables, _ = chain_schedule(launch, window)
    sources = ""
    for k, rest in ((0, 0), (1, 1), (2, 0)):
        sources += _tap_wave(f"b{k}", rest, taps[k], vdd, shapes[k])
    for k in range(3, CELLS + 1):
        sources += f"vb{k} b{k} 0 {(k % 2) * vdd:g}\n"
    for unit in range(1, CELLS + 1):
        windows = enables.get(unit, [])
        points = ["0 0"] + [f"{a:g} 0 {a + decks.EDGE:g} {vdd:g} {b:g} {vdd:g} {b + decks.EDGE:g} 0"
                            for a, b in windows]
        sources += f"ven{unit} en{unit} 0 pwl({' '.join(points)})\n"
    previous = SCHEDULE[0][1]
    data_points = [f"0 {previous * vdd:g}"]
    for cycle, (_, level) in enumerate(SCHEDULE[1:]):
        change = decks.CLOCK_PERIOD / 2 + (cycle + 0.75) * decks.CLOCK_PERIOD
        data_points.append(f"{change:g} {previous * vdd:g} {change + decks.EDGE:g} {level * vdd:g}")
        previous = level
    stop = decks.CLOCK_PERIOD / 2 + len(SCHEDULE) * decks.CLOCK_PERIOD
    first = decks.CLOCK_PERIOD / 2
    units = "\n".join(
        f"xu{k} b{k - 1} b{k} en{k} selh sell pgn pgp vdd 0 pgu_{UNIT_KINDS[k - 1]}"
        for k in range(1, CELLS + 1))
    return f"""* hutch_pulse output chain, reference lobes and AC response from pg
{header}
{netlist}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd:g}
iref 0 nref 20u
xref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CLOCK AND DATA
vclk clk_src 0 pulse(0 {vdd:g} {first:g} {decks.EDGE:g} {decks.EDGE:g} {first - decks.EDGE:g} {decks.CLOCK_PERIOD:g})
rclk clk_src clk {decks.SOURCE_OHMS}
vdata data_src 0 pwl({' '.join(data_points)})
rdata data_src data {decks.SOURCE_OHMS}
xclk clk ck_line ck_demux vdd 0 clk_buf
xdemux ck_demux data selh sell vdd 0 demux
cck_line ck_line 0 20f

* TAPS AND ENABLES
{sources}
* DUT
{units}
xcas pgn pgp pg_out nref vdd 0 pg_cascode
vsense pg_out pg 0
iac 0 pg dc 0 ac 1
xfilter pg bin vr vdd 0 band_filter
xbalun bin vr nref txp txn gn gn gp gp vdd 0 balun

* WIRE LOADS
* as in the top level
cw_selh selh 0 30f
cw_sell sell 0 30f
cw_pgn pgn 0 40f
cw_pgp pgp 0 40f
cw_pg pg 0 5f
cw_bin bin 0 3f
cw_vr vr 0 5f
cw_nref nref 0 30f

* LOADS
cpadp txp 0 {decks.PAD_FARADS:g}
rloadp txp 0 {decks.LOAD_OHMS}
cpadn txn 0 {decks.PAD_FARADS:g}
rloadn txn 0 {decks.LOAD_OHMS}

.option vntol=1e-4 abstol=1e-10
.save v(b0) v(b1) v(b2) i(vsense) v(txp) v(txn)
.control
tran 1p {stop:g} 0 {decks.MAX_STEP:g}
set wr_singlescale
set wr_vecnames
wrdata {output} v(b0) v(b1) v(b2) i(vsense) v(txp) v(txn)
ac lin {CHAIN_POINTS} {CHAIN_TOP / CHAIN_POINTS:g} {CHAIN_TOP:g}
let h_re = real(v(txp) - v(txn))
let h_im = imag(v(txp) - v(txn))
wrdata {response} h_re h_im
.endc
.end
"""


class Chain:
    """What the output chain does with a lobe: its lobes' edges and its response from pg.

    lobes[(kind, level)] holds the plateau current into pg (A, negative for a
    sink) and the normalised on and off edges, each on the grid tau (s)
    around the tap crossing that makes it. frequency and response give the
    differential output per ampere into pg.
    """

    def __init__(self, tau, lobes, frequency, response):
        self.tau = np.asarray(tau, dtype=float)
        self.lobes = lobes
        self.frequency = np.asarray(frequency, dtype=float)
        self.response = np.asarray(response, dtype=complex)
        if self.frequency.ndim != 1 or self.frequency.size != self.response.size or self.frequency.size < 16:
            raise ModelError("the chain response needs matching frequency and response arrays")
        if np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0:
            raise ModelError("the chain response frequencies must rise from above zero")
        if not np.all(np.isfinite(self.response)):
            raise ModelError("the chain response holds NaN or infinite values")
        for key, (plateau, on, off) in lobes.items():
            if np.shape(on) != self.tau.shape or np.shape(off) != self.tau.shape:
                raise ModelError(f"the {key} lobe edges do not lie on the edge grid")
            if not np.isfinite(plateau) or plateau == 0:
                raise ModelError(f"the {key} lobe has no plateau current")

    def transfer(self, frequency):
        """Response at the given frequencies, zero at DC and above the measured band."""
        frequency = np.asarray(frequency, dtype=float)
        real = np.interp(frequency, self.frequency, self.response.real, left=0.0, right=0.0)
        imag = np.interp(frequency, self.frequency, self.response.imag, left=0.0, right=0.0)
        # below the first AC point the response falls linearly to zero at DC
        low = frequency < self.frequency[0]
        scale = frequency[low] / self.frequency[0]
        real[low] = self.response.real[0] * scale
        imag[low] = self.response.imag[0] * scale
        return real + 1j * imag


def read_lobes(table, vdd, launch, window):
    """Plateau current and normalised edges of each reference lobe in the chain record.

    The lobe follows its taps by the unit's decode latency. Its on edge is
    taken up to the middle of the lobe and its off edge after it, each
    against the tap crossing that makes it.
    """
    time = table["time"]
    current = table["i(vsense)"]          # from the cascodes into pg
    _, _, opens = chain_schedule(launch, window)
    tau = np.arange(-100e-12, 400e-12 + STEP / 2, STEP)
    lobes = {}
    for (kind, level), start in zip(CHAIN_CYCLES, opens[1:]):
        first_tap, second_tap = ("v(b0)", "v(b1)") if kind == "sink" else ("v(b1)", "v(b2)")
        a = crossings(time, table[first_tap], vdd / 2)
        c = crossings(time, table[second_tap], vdd / 2)
        a = a[(a > start - 0.1e-9) & (a < start + window / 2)]
        c = c[(c > start + window / 2) & (c < start + window + 0.2e-9)]
        if a.size == 0 or c.size == 0:
            raise ModelError(f"the {kind} reference window at data {level} never opens or closes")
        a, c = a[0], c[0]
        rest = float(np.interp(a - 0.3e-9, time, current))
        inside = (time > a) & (time < c + 0.5e-9)
        lobe = current[inside] - rest
        if lobe.size < 8 or np.max(np.abs(lobe)) < 1e-4:
            raise ModelError(f"the {kind} reference lobe at data {level} carries no current")
        strong = np.abs(lobe) > 0.8 * np.max(np.abs(lobe))
        plateau = float(np.median(lobe[strong]))
        edges = crossings(time[inside], lobe / plateau, 0.5)
        if edges.size < 2:
            raise ModelError(f"the {kind} reference lobe at data {level} has no clear edges")
        middle = (edges[0] + edges[-1]) / 2
        on = (np.interp(a + tau, time, current) - rest) / plateau
        on[a + tau > middle] = 1.0
        off = 1 - (np.interp(c + tau, time, current) - rest) / plateau
        off[c + tau < middle] = 0.0
        lobes[(kind, level)] = (plateau, on, off)
    return tau, lobes


def chain_response(setup, temp, vdd, launch, window, shapes):
    folder = setup.folder / "model"
    name = "chain"
    deck = chain_deck(setup.header_at(temp, vdd), setup.netlist, vdd, launch, window, shapes,
                      f"{name}.txt", f"{name}_ac.txt")
    run(deck, folder, name)
    table = read_table(folder / f"{name}.txt")
    tau, lobes = read_lobes(table, vdd, launch, window)
    ac = read_table(folder / f"{name}_ac.txt")
    try:
        response = ac["h_re"] + 1j * ac["h_im"]
        frequency = ac["frequency"]
    except KeyError as missing:
        raise ModelError(f"the AC record lacks {missing}") from None
    return Chain(tau, lobes, frequency, response), table


# LOBE TRAIN

def lobe_current(time, taps, monocycles, level, chain):
    """Current into pg of a burst of monocycles lobes whose windows lie between the tap times.

    Lobe k runs from t_(k-1) to t_k with the on edge of its kind and level
    at t_(k-1) and the off edge at t_k: i = I u_on(t - t_(k-1)) (1 - u_off(t - t_k)).
    """
    taps = np.asarray(taps, dtype=float)
    if not 1 <= monocycles <= CELLS:
        raise ModelError(f"N = {monocycles} lies outside 1 to {CELLS}")
    if taps.size < monocycles + 1 or np.any(np.diff(taps) <= 0):
        raise ModelError("the tap times must rise and cover the burst")
    current = np.zeros_like(time, dtype=float)
    for k in range(1, monocycles + 1):
        plateau, on, off = chain.lobes[(UNIT_KINDS[k - 1], level)]
        rise = np.interp(time - taps[k - 1], chain.tau, on, left=0.0, right=1.0)
        fall = np.interp(time - taps[k], chain.tau, off, left=0.0, right=1.0)
        current += plateau * rise * (1 - fall)
    return current


def output(time, current, chain):
    """Differential output of a current into pg, through the chain's response."""
    step = time[1] - time[0]
    length = 1 << int(np.ceil(np.log2(2 * time.size)))
    spectrum = np.fft.rfft(current, n=length)
    frequency = np.fft.rfftfreq(length, d=step)
    return np.fft.irfft(spectrum * chain.transfer(frequency), n=length)[:time.size]


def burst(taps, monocycles, level, chain):
    """Time grid and model output of one burst, b0 at LEAD."""
    time = np.arange(0, SPAN, STEP)
    current = lobe_current(time, LEAD + np.asarray(taps) - taps[0], monocycles, level, chain)
    return time, output(time, current, chain)


def centre_frequency(time, value):
    frequency, energy = measure.spectrum(time, value, time[0], time[-1])
    return measure.peak_frequency(frequency, energy)


# EDGE JITTER
# ngspice devices are silent in transient, so the timing error of an edge is
# an estimate from .noise of one cell. While the starved stage slews, one path
# (starving device and switch) charges its output node. Its noise current,
# taken with the node held at vdd / 2, is integrated over the cell delay, and
# the charge error over the path current gives the time error.

PROBE_OHMS = 10              # noiseless sense resistor on the starved stage's output


def probe_cell():
    """delay_cell with its starved stage's output node brought out as the port stage1."""
    text = (ROOT / "cells" / "delay_cell.spice").read_text()
    header = ".subckt delay_cell in out tap vbn vbp vdd vss"
    if header not in text or "stage1" not in text:
        raise ModelError("cells/delay_cell.spice no longer has the ports or the node stage1 of the noise bench")
    text = text.replace(header, ".subckt delay_cell_probe in out tap vbn vbp vdd vss stage1")
    return text.replace(".ends delay_cell", ".ends delay_cell_probe")


def noise_deck(header, code, vdd, level, output):
    """One cell with its input at a rail and its starved stage held at vdd / 2 through a noiseless resistor."""
    units = BASE_UNITS + code
    return f"""* delay_cell path noise at mid-swing, code {code}, input at {level * vdd:g} V
{header}
{probe_cell()}

* BIAS
* reference, DAC total in unit fingers and masters as in dl_core
vsup vdd 0 {vdd:g}
iref vdd nref 20u
XMREF nref nref 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDAC vbp nref 0 0 sky130_fd_pr__nfet_01v8 w={1.8 * units:g} l=1 nf={units}
+ ad={units * 0.261:g} as={units * 0.261:g} pd={units * 4.18:g} ps={units * 4.18:g}
XMPM vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.174 as=1.174 pd=8.68 ps=8.68
XMPC vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.05 l=0.15 ad=1.174 as=1.174 pd=8.68 ps=8.68
XMNM vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74

* DUT
vin in 0 dc {level * vdd:g} ac 1
xcell in out tap vbn vbp vdd 0 stage1 delay_cell_probe
xnext out next next_tap vbn vbp vdd 0 next_stage1 delay_cell_probe
rsense stage1 hold {PROBE_OHMS} noisy=0
vhold hold 0 {vdd / 2:g}

* .noise needs the sparse solver, not KLU
.option sparse
.control
op
let path = i(vhold)
echo "path_current = $&path"
noise v(stage1) vin lin 20 200e6 2e9
setplot noise1
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata {output} density
.endc
.end
"""


def path_noise(setup, code, temp, vdd, level):
    """White noise current (A^2/Hz) and current (A) of the path that charges the starved node."""
    folder = setup.folder / "model"
    name = f"noise_in{level}"
    header = setup.header_at(temp, vdd)
    log = run(noise_deck(header, code, vdd, level, f"{name}.txt"), folder, name)
    table = read_table(folder / f"{name}.txt")
    try:
        current = abs(float(log.split("path_current = ")[1].split()[0]))
        volts = table["density"]
    except (IndexError, ValueError, KeyError):
        raise ModelError("the noise run printed no path current or noise density") from None
    if current <= 0 or not np.all(np.isfinite(volts)) or np.any(volts <= 0):
        raise ModelError("the noise run gave no current or no noise")
    return float(np.median(volts / PROBE_OHMS) ** 2), current


def edge_jitter(setup, code, temp, vdd, delay):
    """Estimated rms timing error that one cell adds to an edge (s), and the two paths' noise and current.

    Cells alternate between rising and falling edges, so the rms of the
    pull-down (input high) and pull-up (input low) paths stands for a cell.
    """
    paths = {level: path_noise(setup, code, temp, vdd, level) for level in (1, 0)}
    sigmas = [jitter_from_noise(density, delay, current) for density, current in paths.values()]
    return float(np.sqrt(np.mean(np.square(sigmas)))), paths


def jitter_from_noise(density, delay, current):
    """sigma_t = sqrt(S_i t_d / 2) / I: white noise current integrated over the delay."""
    if density < 0 or delay <= 0 or current <= 0:
        raise ModelError("noise density, delay and current must be positive")
    return float(np.sqrt(density * delay / 2) / current)


def jittered_taps(taps, sigma, rng):
    """Tap times with each cell adding an independent edge error, so the error walks down the line."""
    taps = np.asarray(taps, dtype=float)
    steps = rng.normal(0.0, sigma, taps.size - 1)
    return taps + np.concatenate(([0.0], np.cumsum(steps)))


# LONG RECORDS

def record(taps, monocycles, chain, symbols, seed, sigma=0.0, step=5e-12):
    """Seeded random PAM data, one burst per clock period; returns the data and the record on a grid of step."""
    if symbols < 1:
        raise ModelError("a record needs at least one symbol")
    rng = np.random.default_rng(seed)
    data = rng.integers(0, 2, symbols)
    period = int(round(decks.CLOCK_PERIOD / step))
    decimate = int(round(step / STEP))
    length = symbols * period + int(SPAN / step)
    signal = np.zeros(length)
    shapes = {}
    for index, bit in enumerate(data):
        edges = jittered_taps(taps, sigma, rng) if sigma > 0 else np.asarray(taps)
        if sigma > 0 or bit not in shapes:
            _, wave = burst(edges, monocycles, int(bit), chain)
            if sigma == 0:
                shapes[bit] = wave
        else:
            wave = shapes[bit]
        piece = wave[::decimate]
        start = index * period
        signal[start:start + piece.size] += piece
    return data, signal[:symbols * period], step


def psd(signal, step, segment=1e-6):
    """Welch estimate of the one-sided PSD, V^2/Hz, with Hann segments overlapping by half."""
    size = int(round(segment / step))
    if signal.size < 2 * size:
        raise ModelError("the record is shorter than two PSD segments")
    window = np.hanning(size)
    scale = 1 / (np.sum(window ** 2) / step)
    total = np.zeros(size // 2 + 1)
    count = 0
    for start in range(0, signal.size - size + 1, size // 2):
        piece = signal[start:start + size]
        total += np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
        count += 1
    density = 2 * total / count * scale
    return np.fft.rfftfreq(size, d=step), density


def smooth(values, width):
    """Running median, to take the spectral lines out of a PSD."""
    if width < 1 or values.size < width:
        raise ModelError("the smoothing width does not fit the PSD")
    half = width // 2
    padded = np.pad(values, half, mode="edge")
    windows = np.lib.stride_tricks.sliding_window_view(padded, width)
    return np.median(windows, axis=1)[:values.size]


def record_figures(frequency, density, low=0.5e9, high=12e9):
    """Centre frequency and -10 dB bandwidth of the smoothed PSD, and the largest line over the mean PSD."""
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 16:
        raise ModelError("the PSD has too few points in its band")
    resolution = frequency[1] - frequency[0]
    continuous = smooth(density, max(3, int(round(50e6 / resolution)) | 1))
    centre = measure.peak_frequency(frequency, continuous, low, high)
    width = measure.bandwidth(frequency, continuous, 10.0, low, high)
    inner = band & (frequency >= centre - width / 2) & (frequency <= centre + width / 2)
    line = float(np.max(density[band]) / np.mean(density[inner]))
    return centre, width, 10 * np.log10(line)


# BENCH

class Model:
    """The model at one corner: the window fit, the tap edges it was made from, and the chain."""

    def __init__(self, fit, chain, edges):
        self.fit = fit
        self.chain = chain
        self.edges = edges

    def taps(self, code):
        return tap_times(windows_at(self.fit, code))

    def fc(self, code, monocycles=1, level=1):
        time, value = burst(self.taps(code), monocycles, level, self.chain)
        return centre_frequency(time, value)


def build(setup, temp, vdd, codes=FIT_CODES):
    """Tap benches at the fit codes, the window fit, then the chain bench.

    The chain's reference lobes take the mean window 1 of the fit codes and
    the recorded tap edges of the middle fit code, so that their edges and
    width are those of the line at this corner.
    """
    edges = {code: tap_edges(setup, code, temp, vdd) for code in codes}
    windows = [np.diff(edges[code][0]) for code in codes]
    fit = fit_windows(codes, windows)
    launch = float(np.mean([edges[code][0][0] for code in codes]))
    reference = float(np.mean([window[0] for window in windows]))
    shapes = edges[codes[len(codes) // 2]][3]
    chain, table = chain_response(setup, temp, vdd, launch, reference, shapes)
    return Model(fit, chain, edges), table


def transistor_fc(setup, code, temp, vdd):
    time, out, _ = tx.transmit(setup, code, temp, vdd, 1, PULSE_DATA, name=f"model_pulse_code{code:02d}")
    start = decks.symbol_starts(len(PULSE_DATA))[0]
    frequency, energy = measure.spectrum(time, out, start, start + decks.CLOCK_PERIOD / 2)
    return measure.peak_frequency(frequency, energy), (time, out)


def bench(setup, temp, vdd, code=JUDGED_CODE):
    """The agreement row: the model's f_c at the judged code against one transistor transmission."""
    model, _ = build(setup, temp, vdd)
    for fitted in FIT_CODES:
        windows = np.diff(model.edges[fitted][0])
        print(f"d_code{fitted:02d}_ps = {np.mean(windows) * 1e12:.2f}")
    windows = windows_at(model.fit, code)
    print(f"window1_code{code:02d}_ps = {windows[0] * 1e12:.2f}")
    sigma, _ = edge_jitter(setup, code, temp, vdd, float(np.mean(windows)))
    print(f"* edge jitter of one cell, an estimate from .noise: {sigma * 1e15:.1f} fs rms")
    modelled = model.fc(code)
    measured, _ = transistor_fc(setup, code, temp, vdd)
    error = (modelled / measured - 1) * 100
    print(f"fc_model_ghz = {modelled / 1e9:.4f}")
    print(f"fc_transistor_ghz = {measured / 1e9:.4f}")
    print(f"fc_error_pct = {abs(error):.3f}")
    print(f"* signed model error {error:+.3f} % at code {code}")
    return model, modelled, measured


# RECORDS OUTSIDE SIGNOFF

def nearest_code(model, target=4.0e9):
    """The code whose modelled N = 1 centre lies nearest the target, and f_c at every code."""
    centres = [model.fc(code) for code in range(32)]
    return int(np.argmin([abs(f - target) for f in centres])), centres


def long_records(model, code, sigma, symbols, seed):
    """PSD figures of seeded PAM records at N = 1 and N = 8."""
    results = {}
    for monocycles in (1, 8):
        data, signal, step = record(model.taps(code), monocycles, model.chain, symbols, seed, sigma)
        frequency, density = psd(signal, step)
        centre, width, line = record_figures(frequency, density)
        results[monocycles] = dict(frequency=frequency, density=density, fc_ghz=centre / 1e9,
                                   bw_ghz=width / 1e9, line_db=line, ones=int(data.sum()))
    return results


def plot_records(results, title, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.4))
    for monocycles, colour in ((1, "tab:blue"), (8, "tab:red")):
        figures = results[monocycles]
        frequency, density = figures["frequency"], figures["density"]
        keep = frequency <= 12e9
        level = 10 * np.log10(density[keep] / density[keep].max())
        axis.plot(frequency[keep] / 1e9, level, color=colour, linewidth=0.6,
                  label=f"N = {monocycles}, f_c {figures['fc_ghz']:.2f} GHz")
    axis.set_ylim(-40, 2)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("PSD (dB below its largest bin)")
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def explore(setup, corner_name, temp, vdd, view, code, symbols, seed, folder):
    """make model: the model over the code, its jitter estimate and long records, written to folder."""
    model, _ = build(setup, temp, vdd)
    pick, centres = nearest_code(model)
    code = pick if code is None else code
    windows = windows_at(model.fit, code)
    sigma, paths = edge_jitter(setup, code, temp, vdd, float(np.mean(windows)))
    results = long_records(model, code, sigma, symbols, seed)
    label = f"model ({view}), {corner_name}, {temp:g} C, {vdd:g} V, code {code}, {symbols} symbols, seed {seed}"

    print(label)
    print("code  D_ps  window1_ps  fc_n1_ghz  fc_n8_ghz")
    centres_n8 = []
    for c in range(32):
        w = windows_at(model.fit, c)
        centres_n8.append(model.fc(c, monocycles=8))
        print(f"{c:4d} {np.mean(w) * 1e12:6.1f} {w[0] * 1e12:10.1f} {centres[c] / 1e9:10.3f} {centres_n8[-1] / 1e9:10.3f}")
    print(f"code nearest 4.0 GHz in the model = {pick}")
    print(f"edge jitter of one cell (estimate from .noise) = {sigma * 1e15:.1f} fs rms")
    for monocycles, figures in results.items():
        print(f"record N = {monocycles}: f_c {figures['fc_ghz']:.3f} GHz, -10 dB bandwidth "
              f"{figures['bw_ghz']:.3f} GHz, largest line {figures['line_db']:.1f} dB over the mean PSD")

    folder.mkdir(parents=True, exist_ok=True)
    bursts = {}
    for monocycles in (1, 8):
        for level in (1, 0):
            time, value = burst(model.taps(code), monocycles, level, model.chain)
            bursts[f"n{monocycles}_{'high' if level else 'low'}"] = value
    np.savez_compressed(folder / "model.npz", frequency=results[1]["frequency"],
                        psd_n1=results[1]["density"], psd_n8=results[8]["density"],
                        time=np.arange(0, SPAN, STEP), **bursts)
    summary = {
        "generated_by": "hutch_pulse.model (make model)",
        "corner": corner_name, "temp": temp, "vdd": vdd, "view": view,
        "code": code, "code_nearest_4ghz": pick, "fit_codes": list(FIT_CODES),
        "fit_a_ps": [x * 1e12 for x in model.fit[0]], "fit_b_ps_units": [x * 1e12 for x in model.fit[1]],
        "d_ps": [float(np.mean(windows_at(model.fit, c))) * 1e12 for c in range(32)],
        "d_measured_ps": {str(c): float(np.mean(np.diff(model.edges[c][0]))) * 1e12 for c in FIT_CODES},
        "fc_n1_ghz": [f / 1e9 for f in centres], "fc_n8_ghz": [f / 1e9 for f in centres_n8],
        "jitter_fs": sigma * 1e15,
        "path_noise": {("pull_down" if level else "pull_up"): {"noise_current_a2_hz": density, "current_a": current}
                       for level, (density, current) in paths.items()},
        "symbols": symbols, "seed": seed,
        "records": {str(n): {k: v for k, v in r.items() if k not in ("frequency", "density")}
                    for n, r in results.items()},
    }
    (folder / "model.json").write_text(json.dumps(summary, indent=1) + "\n")
    plot_records(results, label, folder / "model_psd.png")
    print(f"wrote {folder / 'model.json'}, model.npz and model_psd.png")
    return summary


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, ss, ff, sf or fs (outside signoff)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--code", type=int, help="code of the records (default: the model's code nearest 4.0 GHz)")
    parser.add_argument("--symbols", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    parser.add_argument("--core", help="extracted dl_core netlist in place of the schematic")
    parser.add_argument("--bench", action="store_true", help="the agreement bench alone, as signoff runs it")
    args = parser.parse_args(argv)
    try:
        if "SIGNOFF_HEADER" in os.environ:
            setup = Setup.from_signoff()
            bench(setup, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
        else:
            if args.corner is None:
                raise SimulationError("give --corner outside signoff")
            if args.code is not None and not 0 <= args.code <= 31:
                raise ModelError(f"code {args.code} lies outside 0 to 31")
            settings = corner(args.corner)
            temp = settings["temp"] if args.temp is None else args.temp
            vdd = settings["vdd"] if args.vdd is None else args.vdd
            folder = Path(args.folder) / f"{args.corner}_{temp:g}C_{vdd:g}V"
            setup = Setup.standalone(args.corner, temp, vdd, folder / "runs", args.core)
            view = "dl_core extracted" if args.core else "schematic"
            if args.bench:
                print(f"model bench, {args.corner}, {temp:g} C, {vdd:g} V, {view}")
                bench(setup, temp, vdd)
                return 0
            explore(setup, args.corner, temp, vdd, view, args.code, args.symbols, args.seed, folder)
    except (SimulationError, ModelError, measure.MeasurementError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
