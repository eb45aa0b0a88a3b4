"""Trim bench: the five-step search, then the pulse at the picked code and its two neighbours."""

import argparse
import os
import sys
from pathlib import Path

from . import measure, search, tx
from .spice import ROOT, Setup, SimulationError, corner

TEMP = 25
VDD = 1.8
PULSE_DATA = [1]             # one high one-monocycle burst after the warm-up burst


def centre_frequency(setup, code, temp=TEMP, vdd=VDD):
    """f_c of the one-monocycle high pulse at a code, GHz."""
    time, output, supply = tx.transmit(setup, code, temp, vdd, 1, PULSE_DATA, name=f"pulse_code{code:02d}")
    frequency = None
    energy = 0
    for start in tx.decks.symbol_starts(len(PULSE_DATA)):
        frequency, burst = measure.spectrum(time, output, start, start + tx.decks.CLOCK_PERIOD / 2)
        energy = energy + burst
    return measure.peak_frequency(frequency, energy) / 1e9


def bench(setup, neighbours=True):
    """The search, then f_c at the picked code and, unless told not to, at its neighbours."""
    code, counts = search.search(setup, temp=TEMP, vdd=VDD)
    print(f"code = {code}")
    print("search counts: " + ", ".join(f"{c}:{n}" for c, n in sorted(counts.items())))
    print("predicted f_c, GHz: " + ", ".join(f"{c}:{search.predicted_frequency(n, c) / 1e9:.3f}"
                                           for c, n in sorted(counts.items())))

    codes = [c for c in (code - 1, code, code + 1) if 0 <= c < 2 ** search.BITS] if neighbours else [code]
    frequencies = {c: centre_frequency(setup, c) for c in codes}
    centre = frequencies[code]

    for c in codes:
        print(f"fc_code{c:02d}_ghz = {frequencies[c]:.4f}")
    print(f"fc_trimmed_ghz = {centre:.4f}")
    if neighbours:
        steps = [abs(frequencies[c] - centre) / centre * 100 for c in codes if c != code]
        print(f"step_pct = {max(steps):.3f}")
    else:
        print("step: not taken in a mismatch sample, which judges fc_trimmed_ghz alone")
    return code, frequencies


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, ss, ff, sf or fs (outside signoff)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "trim"))
    parser.add_argument("--core", help="extracted dl_core netlist in place of the schematic")
    args = parser.parse_args(argv)
    try:
        if "SIGNOFF_HEADER" in os.environ:
            # a mismatch sample carries a seed, the nominal run an empty one
            bench(Setup.from_signoff(), neighbours=not os.environ.get("SIGNOFF_SEED"))
        else:
            if args.corner is None:
                raise SimulationError("give --corner outside signoff")
            corner(args.corner)
            setup = Setup.standalone(args.corner, TEMP, VDD, Path(args.folder) / args.corner, args.core)
            view = "dl_core extracted" if args.core else "schematic"
            print(f"corner {args.corner}, {TEMP} C, {VDD} V, {view}")
            bench(setup)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
