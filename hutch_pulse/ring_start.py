"""Ring start: time from test asserted to the first div_out edge of a ring that keeps running."""

import os
import sys
from pathlib import Path

import numpy as np

from .measure import MeasurementError
from .spice import SimulationError, read_table

CODES = (0, 31)
FOLLOWING = 8                 # div_out edges that must follow the first one
RING_RANGE = (240e6, 1000e6)  # the counter drains 3 div_out periods from 240 MHz; the prescaler toggles to 1 GHz
STEADY = 0.15                 # largest departure of a half period from their median


class NoRing(MeasurementError):
    """The record is whole, but no steady ring that the counter can read follows test.

    bound is the latest start, in seconds after test, that the record could have shown.
    """

    def __init__(self, message, bound):
        super().__init__(message)
        self.bound = bound


def crossings(time, value, level):
    """Times at which value crosses level, either way, linearly interpolated."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _first_window(edges, prescale):
    """Why the run of FOLLOWING + 1 edges from edges[0] is not a ring, or None and its frequency."""
    halves = np.diff(edges[:FOLLOWING + 1])
    median = np.median(halves)
    worst = np.max(np.abs(halves / median - 1))
    if worst > STEADY:
        return f"div_out half periods after the edge vary by {worst:.0%}, so the ring is not steady", None
    ring = prescale / (2 * median)
    if not RING_RANGE[0] <= ring <= RING_RANGE[1]:
        return (f"ring runs at {ring / 1e6:.0f} MHz, outside "
                f"{RING_RANGE[0] / 1e6:.0f} to {RING_RANGE[1] / 1e6:.0f} MHz"), None
    return None, ring


def start_time(time, test, div_out, vdd, prescale=4):
    """Start time in seconds, and the ring frequency that the following edges show.

    The start is the first div_out edge after test rises that at least
    FOLLOWING more edges follow at a steady half period, within the ring
    range. A single edge from a loop that is open or stalls after one pass
    is not a start. Raises NoRing when the record is whole but holds no such
    edge; its bound is then the latest start that the record could have
    shown, so the true start, if any, lies later. Raises MeasurementError
    when the record itself is unusable.
    """
    time = np.asarray(time, dtype=float)
    test_edges = crossings(time, np.asarray(test, dtype=float), vdd / 2)
    if test_edges.size == 0:
        raise MeasurementError("test never rises in the record")
    asserted = test_edges[0]
    # the slowest ring accepted, at the largest departure, needs this long for its edges
    slowest_half = prescale / (2 * RING_RANGE[0]) * (1 + STEADY)
    bound = time[-1] - asserted - FOLLOWING * slowest_half
    edges = crossings(time, np.asarray(div_out, dtype=float), vdd / 2)
    edges = edges[edges > asserted]
    if edges.size == 0:
        raise NoRing("div_out never moves after test rises", bound)
    if edges.size < FOLLOWING + 1:
        raise NoRing(f"only {edges.size - 1} div_out edges follow the first, {FOLLOWING} needed", bound)
    first_reason = None
    for index in range(edges.size - FOLLOWING):
        reason, ring = _first_window(edges[index:], prescale)
        if reason is None:
            return edges[index] - asserted, ring
        first_reason = first_reason or reason
    raise NoRing(f"from the first edge on, {first_reason}; no later edge starts a steady ring either", bound)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"ring: signoff variable {missing} is not set", file=sys.stderr)
        return 1
    try:
        for code in CODES:
            table = read_table(folder / f"ring_code{code:02d}.txt")
            try:
                time, test, div_out = table["time"], table["v(test)"], table["v(div_out)"]
            except KeyError as missing:
                raise SimulationError(f"ring_code{code:02d}.txt lacks the column {missing}") from None
            try:
                start, ring = start_time(time, test, div_out, vdd)
            except NoRing as error:
                # No start within the record: the start, if any, comes after the
                # bound, so the bound is printed and the row judges it.
                print(f"ring: code {code}: {error}; no start up to {error.bound * 1e9:.1f} ns after test, "
                      f"start_ns printed as that lower bound", file=sys.stderr)
                print(f"start_ns = {error.bound * 1e9:.3f}")
                continue
            print(f"ring_mhz_code{code:02d} = {ring / 1e6:.1f}")
            print(f"start_ns = {start * 1e9:.3f}")
    except (SimulationError, MeasurementError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
