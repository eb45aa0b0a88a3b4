"""Recorded runs outside CI: code sweeps, f_c over N, passive corners and the amplitude chain."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import decks, measure, search, trim, tx
from .ring_start import crossings
from .spice import CORNERS, ROOT, Setup, SimulationError, kit_header, read_table, run


# CODE SWEEP

def taps_deck(header, netlist, code, vdd, output):
    """dl_core in normal mode, clocked through 50 ohm, for the cell delay from its buffered taps."""
    taps = " ".join(f"v(b{k})" for k in range(9))
    return f"""* hutch_pulse tap timing at code {code}
{header}
{netlist}
vdd vdd 0 {vdd:g}
iref vdd iref 20u
{decks._codes(code, vdd)}vtest test 0 0
vclk clk 0 pulse(0 {vdd:g} 2n {decks.EDGE:g} {decks.EDGE:g} {4.95e-9:g} 10e-9)
rck clk ck_line {decks.SOURCE_OHMS}
xcore ck_line test code4 code3 code2 code1 code0 iref b0 b1 b2 b3 b4 b5 b6 b7 b8 ring_out nref vdd 0 dl_core
.save {taps}
.tran 1p 10n 0 {decks.MAX_STEP:g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {output} {taps}
.endc
.end
"""


def cell_delays(setup, code, vdd=1.8, temp=25):
    """Mean cell delay after the rising and after the falling clock edge, s."""
    name = f"taps{code:02d}"
    run(taps_deck(setup.header_at(temp, vdd), setup.netlist, code, vdd, f"{name}.txt"),
        setup.folder / "taps", name)
    table = read_table(setup.folder / "taps" / f"{name}.txt")
    delays = []
    for edge in (2e-9, 7e-9):
        times = []
        for k in range(9):
            found = crossings(table["time"], table[f"v(b{k})"], vdd / 2)
            found = found[found > edge]
            if found.size == 0:
                raise SimulationError(f"tap b{k} never switches after {edge * 1e9:g} ns at code {code}")
            times.append(found[0])
        delays.append((times[8] - times[0]) / 8)
    return delays


def sweep_codes(setup, codes):
    print("code  D_rise_clk_ps  D_fall_clk_ps  count  f_ring_mhz  ring_step_pct")
    previous = None
    for code in codes:
        rising, falling = cell_delays(setup, code)
        count = search.count(setup, code)
        ring = search.ring_frequency(count)
        step = "" if previous is None or code != previous_code + 1 else f"{(ring / previous - 1) * 100:6.2f}"
        previous, previous_code = ring, code
        print(f"{code:4d} {rising * 1e12:14.1f} {falling * 1e12:14.1f} {count:6d} {ring / 1e6:11.1f} {step}")


# F_C OVER N

def over_n(setup):
    code, _ = search.search(setup)
    print(f"picked code {code}")
    print("N  fc_ghz  bw_ghz  amp_high_mv")
    for monocycles in range(1, 9):
        time, output, supply = tx.transmit(setup, code, trim.TEMP, trim.VDD, monocycles, [1, 1],
                                           name=f"n{monocycles}")
        energy = 0
        for start in decks.symbol_starts(2):
            frequency, burst = measure.spectrum(time, output, start, start + decks.CLOCK_PERIOD / 2)
            energy = energy + burst
        amplitude = min(measure.peak_to_peak(time, output, s, s + decks.CLOCK_PERIOD / 2)
                        for s in decks.symbol_starts(2))
        print(f"{monocycles}  {measure.peak_frequency(frequency, energy) / 1e9:.4f}  "
              f"{measure.bandwidth(frequency, energy) / 1e9:.3f}  {amplitude * 1e3:.1f}")


# PASSIVE CORNERS

def passives(setup, folder):
    code, _ = search.search(setup)
    print(f"picked code {code} (tt, nominal passives)")
    print("res   cap   fc_ghz")
    for res, cap in (("nom", "nom"), ("high", "high"), ("low", "low")):
        header = kit_header("tt", res, cap, trim.TEMP, trim.VDD)
        corner = Setup(header, setup.netlist, folder / f"res_{res}", "tt", "nominal")
        print(f"{res:5s} {cap:5s} {trim.centre_frequency(corner, code):.4f}")


# AMPLITUDE CHAIN

def stages(setup):
    code, _ = search.search(setup)
    probes = ["v(xtx.pg)", "v(xtx.bin)", "v(xtx.vr)", "v(txp)", "v(txn)"]
    deck = decks.transmit(setup.header_at(trim.TEMP, trim.VDD), setup.netlist, code, trim.VDD, 1, [1, 0],
                          "stages.txt")
    deck = deck.replace(".save v(txp) v(txn) i(vdd)", ".save " + " ".join(probes))
    deck = deck.replace("wrdata stages.txt v(txp) v(txn) i(vdd)", "wrdata stages.txt " + " ".join(probes))
    run(deck, setup.folder / "stages", "stages")
    table = read_table(setup.folder / "stages" / "stages.txt")
    time = table["time"]
    print(f"code {code}, N = 1")
    print("symbol  pg_mv  bin_mv  loads_diff_mv")
    for bit, start in zip([1, 0], decks.symbol_starts(2)):
        stop = start + decks.CLOCK_PERIOD / 2
        pg = measure.peak_to_peak(time, table["v(xtx.pg)"], start, stop)
        spike = measure.peak_to_peak(time, table["v(xtx.bin)"] - table["v(xtx.vr)"], start, stop)
        loads = measure.peak_to_peak(time, table["v(txp)"] - table["v(txn)"], start, stop)
        print(f"{'high' if bit else 'low':6s} {pg * 1e3:6.1f} {spike * 1e3:7.1f} {loads * 1e3:9.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=["codes", "over-n", "passives", "stages"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "records"))
    parser.add_argument("--codes", type=int, nargs="+", default=list(range(32)),
                        help="codes for the code sweep (default all 32)")
    args = parser.parse_args(argv)
    folder = Path(args.folder) / f"{args.record}_{args.corner}"
    if args.record == "codes" and args.codes != list(range(32)):
        folder = folder / f"from{args.codes[0]:02d}"
    try:
        setup = Setup.standalone(args.corner, trim.TEMP, trim.VDD, folder)
        print(f"{args.record}: corner {args.corner} at {trim.TEMP} C and {trim.VDD} V, schematic")
        if args.record == "codes":
            if any(code < 0 or code > 31 for code in args.codes):
                raise SimulationError("codes run from 0 to 31")
            sweep_codes(setup, args.codes)
        elif args.record == "over-n":
            over_n(setup)
        elif args.record == "passives":
            passives(setup, folder)
        else:
            stages(setup)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
