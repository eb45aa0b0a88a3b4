"""The production trim: a five-step search on the test-mode ring count."""

import numpy as np

from . import decks
from .spice import SimulationError, run, read_events

BITS = 5
PRESCALE = 4                 # ring_out to div_out
TARGET_GHZ = 4.0

# K = f_c / f_ring over the code at the typical corner, with the ring frequency
# in MHz, measured on the search deck and the whole macro at the same codes by
# make calibrate (schematic first-cut core with the third output chain, tt,
# 25 C, 1.8 V). K is taken against the code, not the count, because at a given
# code it moves by a few percent between corners where at a given count it
# moves by a fifth (doc/notes/trim-k-over-code.md).
K_TABLE = ((0, 11.437, 378.46), (4, 10.152, 417.28), (8, 9.284, 448.21), (12, 8.348, 478.38),
           (16, 7.784, 501.92), (20, 7.368, 522.45), (24, 7.122, 533.46), (28, 6.835, 548.59),
           (31, 6.607, 561.65))


def k_at(code, table=None):
    """K at a code, linear between the calibrated codes and held beyond them."""
    table = K_TABLE if table is None else table
    if not table or any(row[1] <= 0 for row in table):
        raise SimulationError("K is not set: run make calibrate")
    rows = sorted(table)
    return float(np.interp(code, [row[0] for row in rows], [row[1] for row in rows]))


def fc_rises(table=None):
    """Whether the calibrated f_c (K times the ring) rises with the code."""
    table = K_TABLE if table is None else table
    rows = sorted(table)
    if len(rows) < 2 or any(len(row) != 3 or row[2] <= 0 for row in rows):
        raise SimulationError("the K table needs the ring frequency at two codes or more: run make calibrate")
    first, last = rows[0][1] * rows[0][2], rows[-1][1] * rows[-1][2]
    if first == last:
        raise SimulationError("the calibrated f_c does not move with the code")
    return last > first


def predicted_frequency(count, code, table=None):
    """f_c that a count at a code stands for, Hz."""
    return k_at(code, table) * ring_frequency(count)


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


def search(setup, table=None, temp=25, vdd=1.8):
    """The production search at 25 C and 1.8 V; returns the code and the counts.

    The search runs on the predicted f_c where it rises with the code, and on
    the predicted lobe period 1 / f_c where f_c falls, so that its measure
    always rises with the code.
    """
    counts = {}
    rises = fc_rises(table)

    def measure(code):
        counts[code] = count(setup, code, temp, vdd)
        frequency = predicted_frequency(counts[code], code, table)
        return frequency if rises else 1 / frequency

    target = TARGET_GHZ * 1e9
    code, _ = successive_approximation(measure, target if rises else 1 / target)
    return code, counts
