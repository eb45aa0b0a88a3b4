"""Transmitter bench: the trim search at 25 C and 1.8 V, then bursts at the corner with the code held."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import decks, measure, search
from .spice import ROOT, Setup, SimulationError, read_table, run

DATA = [1, 0, 1, 0]
FLOOR = 0.010        # differential pp below which a burst counts as missing, V
POLARITY = -1        # sign of the first excursion of txp - txn


# RECORDS

def transmit(setup, code, temp, vdd, monocycles, data=DATA, name=None):
    """Runs the whole macro and returns its time, differential output and supply current."""
    name = name or f"code{code:02d}_n{monocycles}"
    deck = decks.transmit(setup.header_at(temp, vdd), setup.netlist, code, vdd,
                          monocycles, data, f"{name}.txt")
    folder = setup.folder / "transmit"
    run(deck, folder, name)
    table = read_table(folder / f"{name}.txt")
    try:
        return table["time"], table["v(txp)"] - table["v(txn)"], table["i(vdd)"]
    except KeyError as missing:
        raise SimulationError(f"{folder / name}.txt lacks the column {missing}") from None


def analyse(time, output, supply, data, vdd):
    """Figures of one record: symbols, amplitudes, spectrum and power."""
    half = decks.CLOCK_PERIOD / 2
    starts = decks.symbol_starts(len(data))
    rising = [measure.peak_to_peak(time, output, s, s + half) for s in starts]
    falling = [measure.peak_to_peak(time, output, s + half, s + 2 * half) for s in starts]
    polarities = [measure.polarity(time, output, s, s + half) if a >= FLOOR else 0
                  for s, a in zip(starts, rising)]
    errors = measure.symbol_errors(data, rising, falling, FLOOR, polarities, POLARITY)

    high = [a for a, bit in zip(rising, data) if bit]
    low = [a for a, bit in zip(rising, data) if not bit]
    if not high or not low:
        raise measure.MeasurementError("the record needs both data levels")

    energy = None
    for s, bit in zip(starts, data):
        if bit:
            frequency, burst = measure.spectrum(time, output, s, s + half)
            energy = burst if energy is None else energy + burst
    energy = energy / sum(data)

    # supply power over whole symbols
    t, i = measure.window(time, supply, starts[0], starts[-1] + decks.CLOCK_PERIOD)
    power = -np.trapezoid(i, t) / (t[-1] - t[0]) * vdd

    return {
        "symbol_errors": errors,
        "amp_high_mv": 1e3 * min(high),
        "amp_low_mv": 1e3 * max(low),
        "amp_ratio": float(np.mean(high) / np.mean(low)),
        "fc_ghz": measure.peak_frequency(frequency, energy) / 1e9,
        "bw_ghz": measure.bandwidth(frequency, energy) / 1e9,
        "power_mw": 1e3 * power,
        "spectrum": (frequency, energy),
    }


def print_spectrum(frequency, energy, step=0.25e9, top=10e9):
    peak = energy.max()
    print("psd (dB below peak, high bursts)")
    for f in np.arange(step, top + step / 2, step):
        level = 10 * np.log10(np.interp(f, frequency, energy) / peak)
        print(f"  {f / 1e9:6.2f} GHz {level:7.1f} dB")


# BENCH

def bench(setup, temp, vdd, cases, show_spectrum=False):
    code, counts = search.search(setup)
    print(f"code = {code}")
    print("search counts: " + ", ".join(f"{c}:{n}" for c, n in sorted(counts.items())))

    results = {}
    for monocycles in cases:
        time, output, supply = transmit(setup, code, temp, vdd, monocycles)
        results[monocycles] = analyse(time, output, supply, DATA, vdd)

    for monocycles, figures in results.items():
        print(f"* N = {monocycles}")
        print(f"symbol_errors = {figures['symbol_errors']}")
        print(f"{'fc_ghz' if monocycles == 1 else f'fc_n{monocycles}_ghz'} = {figures['fc_ghz']:.4f}")
        print(f"amp_high_mv = {figures['amp_high_mv']:.2f}")
        print(f"amp_low_mv_n{monocycles} = {figures['amp_low_mv']:.2f}")
        print(f"amp_ratio = {figures['amp_ratio']:.3f}")
        print(f"bw_ghz_n{monocycles} = {figures['bw_ghz']:.3f}")
        if show_spectrum:
            print_spectrum(*figures["spectrum"])
    if 1 in results and 8 in results:
        print(f"* centres: N = 1 {results[1]['fc_ghz']:.3f} GHz, N = 8 {results[8]['fc_ghz']:.3f} GHz")
        print(f"fc_n8_shift_pct = {(results[8]['fc_ghz'] / results[1]['fc_ghz'] - 1) * 100:.2f}")
        print(f"bw_ratio = {results[8]['bw_ghz'] / results[1]['bw_ghz']:.3f}")
        print(f"power_mw = {results[8]['power_mw']:.3f}")
    else:
        for monocycles, figures in results.items():
            print(f"power_mw_n{monocycles} = {figures['power_mw']:.3f}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="tt, ss, ff, sf or fs (outside signoff)")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--n", type=int, help="monocycles, 1 to 8")
    parser.add_argument("--folder", default=str(ROOT / "build" / "tx"))
    parser.add_argument("--core", help="extracted dl_core netlist in place of the schematic")
    args = parser.parse_args(argv)
    try:
        if "SIGNOFF_HEADER" in os.environ:
            setup = Setup.from_signoff()
            bench(setup, float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]), (1, 8))
        else:
            if args.corner is None:
                raise SimulationError("give --corner outside signoff")
            if args.n is None or not 1 <= args.n <= 8:
                raise SimulationError(f"N must lie in 1 to 8, not {args.n}")
            from .spice import corner
            settings = corner(args.corner)
            temp = settings["temp"] if args.temp is None else args.temp
            vdd = settings["vdd"] if args.vdd is None else args.vdd
            folder = Path(args.folder) / f"{args.corner}_{temp:g}C_{vdd:g}V_n{args.n}"
            setup = Setup.standalone(args.corner, temp, vdd, folder, args.core)
            view = "dl_core extracted" if args.core else "schematic"
            print(f"corner {args.corner}, {temp:g} C, {vdd:g} V, N = {args.n}, {view}")
            bench(setup, temp, vdd, (args.n,), show_spectrum=True)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"tx: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
