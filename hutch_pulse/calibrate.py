"""Measures K = f_c / f_ring over the code on one process corner at 25 C and 1.8 V."""

import argparse
import sys
from pathlib import Path

from . import decks, measure, search, trim
from .ring_start import crossings
from .spice import ROOT, Setup, SimulationError, read_table


def ring_frequency(setup, code):
    """Ring frequency from the div_out edges inside the counter window, and the count."""
    count = search.count(setup, code, record="div_out.txt")
    table = read_table(setup.folder / "search" / "div_out.txt")
    edges = crossings(table["time"], table["v(div_out)"], trim.VDD / 2)
    opens = decks.RESET_RELEASE + (decks.COUNTER_START + 2) * decks.CLOCK_PERIOD
    edges = edges[(edges > opens) & (edges < opens + decks.WINDOW_CYCLES * decks.CLOCK_PERIOD)]
    if edges.size < 20:
        raise SimulationError(f"only {edges.size} div_out edges in the window at code {code}")
    rising = edges[::2]
    period = (rising[-1] - rising[0]) / (rising.size - 1)
    return search.PRESCALE / period, count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, nargs="+", default=[0, 4, 8, 12, 16, 20, 24, 28, 31])
    parser.add_argument("--corner", default="tt", choices=["ss", "tt", "ff"])
    parser.add_argument("--folder", default=str(ROOT / "build" / "calibrate"))
    parser.add_argument("--core", help="extracted dl_core netlist in place of the schematic")
    args = parser.parse_args(argv)
    try:
        setup = Setup.standalone(args.corner, trim.TEMP, trim.VDD, Path(args.folder) / args.corner, args.core)
        print(f"dl_core: {args.core or 'schematic'}")
        table = []
        print("code  count  f_ring_mhz  fc_ghz  K")
        for code in args.codes:
            ring, count = ring_frequency(setup, code)
            fc = trim.centre_frequency(setup, code)
            table.append((code, round(float(fc * 1e9 / ring), 3), round(float(ring / 1e6), 2)))
            print(f"{code:4d} {count:6d} {ring / 1e6:11.2f} {fc:7.4f} {table[-1][1]:.3f}", flush=True)
        print(f'"{args.corner}": {tuple(table)},  # {"extracted" if args.core else "schematic"}, 25 C, 1.8 V')
    except (SimulationError, measure.MeasurementError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
