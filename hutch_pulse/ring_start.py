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


def crossings(time, value, level):
    """Times at which value crosses level, either way, linearly interpolated."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def start_time(time, test, div_out, vdd, prescale=4):
    """Start time in seconds, and the ring frequency that the following edges show.

    The first div_out edge after test rises counts only if at least FOLLOWING
    more edges come after it at a steady half period, within the ring range.
    A single edge from a loop that is open or stalls after one pass would
    otherwise pass.
    """
    time = np.asarray(time, dtype=float)
    test_edges = crossings(time, np.asarray(test, dtype=float), vdd / 2)
    if test_edges.size == 0:
        raise MeasurementError("test never rises in the record")
    asserted = test_edges[0]
    edges = crossings(time, np.asarray(div_out, dtype=float), vdd / 2)
    edges = edges[edges > asserted]
    if edges.size == 0:
        raise MeasurementError("div_out never moves after test rises")
    if edges.size < FOLLOWING + 1:
        raise MeasurementError(
            f"only {edges.size - 1} div_out edges follow the first, {FOLLOWING} needed")
    halves = np.diff(edges[:FOLLOWING + 1])
    median = np.median(halves)
    worst = np.max(np.abs(halves / median - 1))
    if worst > STEADY:
        raise MeasurementError(
            f"div_out half periods after the first edge vary by {worst:.0%}, so the ring is not steady")
    ring = prescale / (2 * median)
    if not RING_RANGE[0] <= ring <= RING_RANGE[1]:
        raise MeasurementError(
            f"ring runs at {ring / 1e6:.0f} MHz, outside {RING_RANGE[0] / 1e6:.0f} to {RING_RANGE[1] / 1e6:.0f} MHz")
    return edges[0] - asserted, ring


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
            start, ring = start_time(time, test, div_out, vdd)
            print(f"ring_mhz_code{code:02d} = {ring / 1e6:.1f}")
            print(f"start_ns = {start * 1e9:.3f}")
    except (SimulationError, MeasurementError) as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
