"""The production trim: a five-step search on the test-mode ring count."""

import numpy as np

from . import decks
from .spice import SimulationError, run, read_events

BITS = 5
PRESCALE = 4                 # ring_out to div_out
TARGET_GHZ = 4.0

# K = f_c / f_ring over the code, with the ring frequency in MHz, at 25 C and
# 1.8 V on each process corner of the specification, measured on the search
# deck and the whole macro at the same codes by make calibrate CORNER=ss, tt and
# ff with CORE=build/extracted/dl_core.spice (the drawn core, extracted; run in
# three lanes of three codes a corner). The N = 1 lobe is one odd window, while
# the ring averages odd and even windows, which move apart with the current and
# between corners; so K is read at the code and at the ring frequency counted
# there, between the corners' curves (doc/notes/trim-k-over-code.md).
K_TABLES = {
    "ss": ((0, 8.074, 370.37), (4, 8.332, 387.6), (8, 8.641, 397.58),
           (12, 8.897, 406.91), (16, 9.145, 412.56), (20, 9.398, 415.91),
           (24, 9.596, 417.49), (28, 9.783, 418.13), (31, 9.906, 417.99)),
    "tt": ((0, 7.81, 422.0), (4, 8.06, 439.95), (8, 8.198, 457.09),
           (12, 8.409, 467.29), (16, 8.607, 476.15), (20, 8.826, 480.78),
           (24, 8.968, 485.44), (28, 9.174, 487.54), (31, 9.298, 488.31)),
    "ff": ((0, 7.609, 476.19), (4, 7.728, 500.0), (8, 7.82, 520.74),
           (12, 8.042, 530.37), (16, 8.188, 541.71), (20, 8.263, 549.78),
           (24, 8.444, 555.56), (28, 8.542, 559.81), (31, 8.708, 561.87)),
}


def _curve(table):
    rows = sorted(table)
    if len(rows) < 2 or any(len(row) != 3 or row[1] <= 0 or row[2] <= 0 for row in rows):
        raise SimulationError("K is not set: run make calibrate at ss, tt and ff")
    return [row[0] for row in rows], [row[1] for row in rows], [row[2] for row in rows]


def k_at(code, ring_hz=None, tables=None):
    """K at a code and, where given, at the ring frequency counted there.

    Each corner's K and ring are taken at the code (linear between calibrated
    codes, held beyond them); K is then linear in the ring frequency between
    the corners and held beyond the slowest and fastest.
    """
    tables = K_TABLES if tables is None else tables
    if not tables:
        raise SimulationError("K is not set: run make calibrate at ss, tt and ff")
    points = []
    for table in tables.values():
        codes, ks, rings = _curve(table)
        points.append((float(np.interp(code, codes, rings)), float(np.interp(code, codes, ks))))
    if ring_hz is None:
        if "tt" not in tables:
            raise SimulationError("K without a ring frequency needs the typical corner's table")
        codes, ks, _ = _curve(tables["tt"])
        return float(np.interp(code, codes, ks))
    points.sort()
    rings = [point[0] for point in points]
    if any(b <= a for a, b in zip(rings, rings[1:])):
        raise SimulationError(f"the corners' rings at code {code} do not differ: {rings}")
    return float(np.interp(ring_hz / 1e6, rings, [point[1] for point in points]))


def fc_rises(tables=None):
    """Whether the calibrated f_c (K times the ring) rises with the code at every corner."""
    tables = K_TABLES if tables is None else tables
    if not tables:
        raise SimulationError("K is not set: run make calibrate at ss, tt and ff")
    directions = set()
    for table in tables.values():
        codes, ks, rings = _curve(table)
        first, last = ks[0] * rings[0], ks[-1] * rings[-1]
        if first == last:
            raise SimulationError("the calibrated f_c does not move with the code")
        directions.add(last > first)
    if len(directions) != 1:
        raise SimulationError("the calibrated f_c rises with the code at one corner and falls at another")
    return directions.pop()


def predicted_frequency(count, code, tables=None):
    """f_c that a count at a code stands for, Hz."""
    ring = ring_frequency(count)
    return k_at(code, ring, tables) * ring


def ring_frequency(count):
    """Ring frequency that a both-edge count over the window stands for."""
    return count / 2 * PRESCALE / (decks.WINDOW_CYCLES * decks.CLOCK_PERIOD)


def successive_approximation(count_at, target, bits=BITS):
    """MSB-first search, then the neighbour check.

    count_at(code) rises with the code. Each bit is kept while the count stays
    at or below target, which ends on the highest such code. That code and the
    one above it are compared, and the one nearer target is picked (the lower
    one on a tie). Returns the pick and every count taken.
    """
    counts = {}

    def measure(code):
        if code not in counts:
            counts[code] = count_at(code)
        return counts[code]

    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if measure(trial) <= target:
            code = trial
    candidates = [c for c in (code, code + 1) if c < (1 << bits)]
    pick = min(candidates, key=lambda c: (abs(measure(c) - target), c))
    return pick, counts


def count(setup, code, temp=25, vdd=1.8, record=None):
    """Runs one search step and returns the counter's reading."""
    nodes = ["done"] + [f"c{n}" for n in range(8, -1, -1)]
    deck = decks.search_step(setup.header_at(temp, vdd), setup.netlist, code, vdd, record)
    log = run(deck, setup.folder / "search", f"code{code:02d}")
    states = read_events(log, nodes)
    if any(state not in "01" for state in states):
        raise SimulationError(f"counter output unknown at code {code}: {' '.join(states)}")
    if states[0] != "1":
        raise SimulationError(f"the count never arrived at code {code}")
    value = int("".join(states[1:]), 2)
    if value == 0:
        raise SimulationError(f"the ring never started at code {code} (count 0)")
    return value


def search_on_prediction(predict, tables=None):
    """The five-step search on a predicted f_c in Hz, given per code.

    It runs on the prediction where f_c rises with the code, and on the
    predicted lobe period 1 / f_c where f_c falls, so that its measure always
    rises with the code. Returns the pick and every value taken.
    """
    rises = fc_rises(tables)
    target = TARGET_GHZ * 1e9
    if rises:
        return successive_approximation(predict, target)
    return successive_approximation(lambda code: 1 / predict(code), 1 / target)


def search(setup, tables=None, temp=25, vdd=1.8):
    """The production search at 25 C and 1.8 V; returns the code and the counts."""
    counts = {}

    def predict(code):
        counts[code] = count(setup, code, temp, vdd)
        return predicted_frequency(counts[code], code, tables)

    code, _ = search_on_prediction(predict, tables)
    return code, counts
