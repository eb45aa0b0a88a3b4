"""The production trim: a five-step search on the test-mode ring count."""

from . import decks
from .spice import SimulationError, run, read_events

BITS = 5
PRESCALE = 4                 # ring_out to div_out
TARGET_GHZ = 4.0

# K = f_c / f_ring at the typical corner, measured on the search deck and the
# whole macro at the same codes: make calibrate (schematic, tt, 25 C, 1.8 V,
# codes 11, 15 and 19) gave 8.574, 7.878 and 7.451, mean 7.9675. The spread
# of 14 % is the window-tracking fault of doc/notes/dl_core-window-tracking.md.
K = 7.9675


def target_count(k=None, target_ghz=TARGET_GHZ):
    """Both-edge div_out count over the window at which f_c meets the target."""
    k = K if k is None else k
    if not k or k <= 0:
        raise SimulationError("K is not set: run make calibrate")
    ring = target_ghz * 1e9 / k
    return 2 * ring / PRESCALE * decks.WINDOW_CYCLES * decks.CLOCK_PERIOD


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


def search(setup, k=None, temp=25, vdd=1.8):
    """The production search at 25 C and 1.8 V; returns the code and the counts."""
    target = target_count(k)
    return successive_approximation(lambda code: count(setup, code, temp, vdd), target)
