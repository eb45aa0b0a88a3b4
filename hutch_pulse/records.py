"""Recorded runs outside CI: code sweeps, tap windows, f_c over N, passive corners and the amplitude chain."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import decks, measure, search, trim, tx
from .ring_start import crossings
from .spice import CORNERS, ROOT, Setup, SimulationError, kit_header, project_cells, read_table, run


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


# TAP WINDOWS
# The block bench dl_core_sweep gives the mean cell delay D, the windows and the
# ring frequency per code; window 1 (b0 rising to b1 falling) is the N = 1 lobe.

SWEEP_BENCH = ROOT / "benches" / "blocks" / "dl_core_sweep.sp"
SWEEP_FIGURES = ["code", "d_ps", "window1_ps", "window2_ps", "departure_pct", "ring_mhz"]

# Supply and temperature points held at the code found at 25 C and 1.8 V, with
# the passives of each crossing of the specification and the project's hot slow row.
DRIFT_POINTS = {
    "tt": [(27, 1.8, "nom", "nom")],
    "ss": [(-40, 1.62, "high", "high"), (-40, 1.98, "high", "high"), (85, 1.62, "high", "high"),
           (25, 1.8, "low", "low")],
    "ff": [(85, 1.98, "low", "low"), (85, 1.62, "low", "low"), (25, 1.8, "high", "high")],
    "sf": [], "fs": [],
}


def sweep_deck(header, codes, core=None):
    """dl_core_sweep with the model header in front and the codes in its loop.

    core is an extracted netlist of dl_core, run in place of the schematic.
    """
    text = SWEEP_BENCH.read_text()
    loop = re.search(r"^foreach value [0-9 ]+$", text, re.M)
    if not loop:
        raise SimulationError(f"{SWEEP_BENCH} has no code loop")
    title, body = text.split("\n", 1)
    body = body.replace(loop.group(0), "foreach value " + " ".join(str(code) for code in codes))
    return f"{title}\n{header}\n{project_cells(core)}\n{body}"


def read_sweep(log, codes):
    """Rows of the sweep figures that the bench echoes, one per code."""
    columns = {}
    for name in SWEEP_FIGURES:
        try:
            columns[name] = [float(value) for value in re.findall(rf"^sweep_{name} = (\S+)$", log, re.M)]
        except ValueError as error:
            raise SimulationError(f"the sweep printed an unreadable {name}: {error}") from None
    if any(len(values) != len(codes) for values in columns.values()):
        raise SimulationError(f"the sweep printed {len(columns['code'])} of {len(codes)} codes")
    rows = [dict(zip(SWEEP_FIGURES, values)) for values in zip(*columns.values())]
    if [int(row["code"]) for row in rows] != list(codes):
        raise SimulationError("the sweep printed its codes out of order")
    return rows


def sweep_at(folder, process, temp, vdd, res, cap, codes, name, core=None):
    log = run(sweep_deck(kit_header(process, res, cap, temp, vdd), codes, core), folder, name)
    return read_sweep(log, codes)


def windows(name, folder, codes, core=None):
    settings = CORNERS[name]
    rows = sweep_at(folder, settings["process"], trim.TEMP, trim.VDD, settings["res"], settings["cap"],
                    codes, "windows", core)
    print("code  D_ps  window1_ps  window2_ps  window1/D  departure_pct  f_ring_mhz")
    for row in rows:
        print(f"{int(row['code']):4d} {row['d_ps']:6.1f} {row['window1_ps']:10.1f} {row['window2_ps']:10.1f} "
              f"{row['window1_ps'] / row['d_ps']:9.3f} {row['departure_pct']:13.1f} {row['ring_mhz']:11.1f}")


def drift(name, folder, codes, core=None):
    settings = CORNERS[name]
    reference = sweep_at(folder, settings["process"], trim.TEMP, trim.VDD, settings["res"], settings["cap"],
                         codes, "drift_reference", core)
    print(f"held codes {' '.join(str(code) for code in codes)}, reference {trim.TEMP} C and {trim.VDD} V")
    print("temp  vdd   res   cap   code  D_ps  D_drift_pct  window1_ps  window1_drift_pct  window1/D")
    for temp, vdd, res, cap in DRIFT_POINTS[settings["process"]]:
        rows = sweep_at(folder, settings["process"], temp, vdd, res, cap, codes, f"drift_{temp}_{vdd:g}_{res}", core)
        for base, row in zip(reference, rows):
            print(f"{temp:4d} {vdd:4.2f} {res:5s} {cap:5s} {int(row['code']):4d} {row['d_ps']:6.1f} "
                  f"{(row['d_ps'] / base['d_ps'] - 1) * 100:11.1f} {row['window1_ps']:10.1f} "
                  f"{(row['window1_ps'] / base['window1_ps'] - 1) * 100:17.1f} "
                  f"{row['window1_ps'] / row['d_ps']:9.3f}")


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
    parser.add_argument("record", choices=["codes", "windows", "drift", "over-n", "passives", "stages"])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--folder", default=str(ROOT / "build" / "records"))
    parser.add_argument("--codes", type=int, nargs="+", default=list(range(32)),
                        help="codes for the code and window sweeps (default all 32), or the held codes of drift (default 15)")
    parser.add_argument("--core", help="extracted dl_core netlist for windows and drift (default the schematic)")
    args = parser.parse_args(argv)
    folder = Path(args.folder) / f"{args.record}_{args.corner}"
    if args.record in ("codes", "windows") and args.codes != list(range(32)):
        folder = folder / f"from{args.codes[0]:02d}"
    if args.record == "drift" and args.codes == list(range(32)):
        args.codes = [15]
    if args.core and args.record not in ("windows", "drift"):
        parser.error("--core applies to windows and drift only")
    view = "extracted " + args.core if args.core else "schematic"
    if args.core:
        folder = folder / "extracted"
    try:
        if any(code < 0 or code > 31 for code in args.codes):
            raise SimulationError("codes run from 0 to 31")
        if args.record == "windows":
            print(f"windows: corner {args.corner} at {trim.TEMP} C and {trim.VDD} V, dl_core_sweep, {view}")
            windows(args.corner, folder, args.codes, args.core)
            return 0
        if args.record == "drift":
            print(f"drift: corner {args.corner}, dl_core_sweep, {view}")
            drift(args.corner, folder, args.codes, args.core)
            return 0
        setup = Setup.standalone(args.corner, trim.TEMP, trim.VDD, folder)
        print(f"{args.record}: corner {args.corner} at {trim.TEMP} C and {trim.VDD} V, schematic")
        if args.record == "codes":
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
