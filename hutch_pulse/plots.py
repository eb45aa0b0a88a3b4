"""Datasheet plots: output pulses and their spectra at the trimmed code, tt, 27 C and 1.8 V."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import decks, measure, search, tx  # noqa: E402
from .spice import ROOT, Setup, SimulationError  # noqa: E402


def pulses(setup, output):
    code, _ = search.search(setup)
    figure, (wave, psd) = plt.subplots(1, 2, figsize=(9, 3.4))
    for monocycles, colour in ((1, "tab:blue"), (8, "tab:red")):
        time, out, _ = tx.transmit(setup, code, 27, 1.8, monocycles, [1, 0], name=f"plot_n{monocycles}")
        for start, bit in zip(decks.symbol_starts(2), (1, 0)):
            inside = (time >= start) & (time <= start + 2e-9)
            wave.plot((time[inside] - start) * 1e9, out[inside] * 1e3, color=colour,
                      linestyle="-" if bit else ":", label=f"N = {monocycles}, {'high' if bit else 'low'}")
        start = decks.symbol_starts(2)[0]
        frequency, energy = measure.spectrum(time, out, start, start + decks.CLOCK_PERIOD / 2)
        psd.plot(frequency / 1e9, 10 * np.log10(energy / energy.max()), color=colour, label=f"N = {monocycles}")
    wave.set_xlabel("time after the clock edge (ns)")
    wave.set_ylabel("txp - txn (mV)")
    wave.legend(fontsize=7)
    psd.set_xlim(0, 10)
    psd.set_ylim(-30, 2)
    psd.set_xlabel("frequency (GHz)")
    psd.set_ylabel("energy spectrum, high (dB)")
    psd.legend(fontsize=7)
    figure.suptitle(f"schematic, tt, 27 C, 1.8 V, code {code}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output} (code {code})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", default=str(ROOT / "doc" / "pulses.png"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "plots"))
    args = parser.parse_args(argv)
    try:
        setup = Setup.standalone("tt", 27, 1.8, Path(args.folder))
        pulses(setup, args.output)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
