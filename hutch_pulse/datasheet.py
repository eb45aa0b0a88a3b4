"""Datasheet: doc/datasheet.md and its plots from the last signoff run, the model runs and two transmissions."""

import argparse
import csv
import dataclasses
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import decks, measure, power, tx  # noqa: E402
from .spice import CORNERS, ROOT, Setup, SimulationError  # noqa: E402

CONFIG = ROOT / "signoff" / "hutch_pulse.toml"
TOP = ROOT / "cells" / "hutch_pulse.spice"
PENDING = ROOT / "signoff" / "pending"
LAYOUT_PICTURE = ROOT / "doc" / "dl_core_layout.png"
PROCESSES = ("tt", "ss", "ff")
HOT = "ss temp=85 vdd=1.62"
TRIM_POINT = "temp=25 vdd=1.8"
WAVE_SPAN = 2e-9             # shown after each clock edge
SMOOTHING = 50e6             # running median of the PSD plot, as in the model's record figures
DPI = 80
SIZE = (6, 3.4)
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}

# what each bench simulates, for the results table
EXTRACTED_CORE = "extracted core, other blocks schematic"
VIEWS = {
    "tx": EXTRACTED_CORE,
    "trim": EXTRACTED_CORE,
    "ring": EXTRACTED_CORE,
    "loop": "schematic (balun)",
    "startup": "schematic (pg_cascode)",
    "model": "model, against the extracted core",
    "counter": "RTL in Icarus",
    "flow": "routed counter, OpenROAD",
    "core": "extracted",
}

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
MODEL_KEYS = ("corner", "temp", "vdd", "view", "code", "code_nearest_4ghz", "fit_codes", "d_ps",
              "d_measured_ps", "fc_n1_ghz", "fc_n8_ghz", "jitter_fs", "symbols", "seed", "records")
MODEL_ARRAYS = ("frequency", "psd_n1", "psd_n8")

PINS = (
    ("clk", "input", "100 MHz clock. Every rising edge launches one burst."),
    ("data", "input", "Amplitude of the next burst, high when asserted. It may change only while clk is low."),
    ("en8 .. en1", "input", "Monocycles per burst as a thermometer code, en1 first: N monocycles with en1 to enN "
                            "asserted. All must be low in test mode."),
    ("code4 .. code0", "input", "Trim code of the delay line, code4 the MSB. Static."),
    ("test", "input", "Test mode. Closes the delay line into a ring, whose frequency goes to div_out."),
    ("iref", "input", "Reference current, 20 uA into the pin."),
    ("div_out", "output", "Ring frequency divided by 4, to the counter off the macro."),
    ("txp, txn", "output", "Differential output, each side through 100 ohm and 5 pF on the macro, into 50 ohm."),
    ("vdd, vss", "supply", "Supply and ground."),
)
PORTS = ("clk data en8 en7 en6 en5 en4 en3 en2 en1 code4 code3 code2 code1 code0 "
         "test iref div_out txp txn vdd vss").split()


class DatasheetError(RuntimeError):
    """An input of the datasheet that is missing or garbled."""


# SIGNOFF RESULTS

@dataclasses.dataclass
class Value:
    row: str
    where: str
    corner: str
    conditions: tuple
    sample: int
    value: float
    unit: str
    netlist: str


@dataclasses.dataclass
class TableRow:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


def parse_where(text):
    """Corner, conditions and sample of a point as signoff names it (tt, ss temp=85 vdd=1.62, tt sample 3)."""
    match = re.fullmatch(r"(\w[\w+-]*)((?: \w+=[^\s=]+)*)(?: sample (\d+))?", text)
    if not match:
        raise DatasheetError(f"'{text}' is not a signoff point")
    conditions = tuple(tuple(pair.split("=", 1)) for pair in match.group(2).split())
    return match.group(1), conditions, int(match.group(3)) if match.group(3) else None


def read_values(path):
    """values.csv of a signoff run: one line per value of every measured row."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}: run signoff run signoff/hutch_pulse.toml first")
    values = []
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if not header:
            raise DatasheetError(f"{path} is empty")
        missing = [name for name in VALUE_COLUMNS if name not in header]
        if missing:
            raise DatasheetError(f"{path} lacks the column {', '.join(missing)}")
        index = {name: header.index(name) for name in VALUE_COLUMNS}
        for fields in reader:
            line = reader.line_num
            if len(fields) != len(header):
                raise DatasheetError(f"{path}, line {line}: {len(fields)} fields where the header has {len(header)}")
            entry = {name: fields[index[name]].strip() for name in VALUE_COLUMNS}
            try:
                number = float(entry["value"])
            except ValueError:
                raise DatasheetError(f"{path}, line {line}: the value '{entry['value']}' is not a number") from None
            if not math.isfinite(number) or not entry["row"]:
                raise DatasheetError(f"{path}, line {line}: no row name or no finite value")
            try:
                corner, conditions, sample = parse_where(entry["where"])
            except DatasheetError as error:
                raise DatasheetError(f"{path}, line {line}: {error}") from None
            values.append(Value(entry["row"], entry["where"], corner, conditions, sample, number,
                                entry["unit"], entry["netlist"]))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def split_cells(line):
    if not (line.startswith("|") and line.rstrip().endswith("|")):
        raise DatasheetError("not a table line")
    cells = re.split(r"(?<!\\)\|", line.strip()[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_table(path):
    """table.md of a signoff run, one entry per row of the specification."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}: run signoff run on its configuration first")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no rows")
    try:
        header = split_cells(lines[0])
    except DatasheetError:
        raise DatasheetError(f"{path}, line 1: no table header") from None
    missing = [name for name in TABLE_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path} lacks the column {', '.join(missing)}")
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{path}, line 2: no separator line under the header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        try:
            cells = split_cells(line)
        except DatasheetError:
            raise DatasheetError(f"{path}, line {number}: not a table line") from None
        if len(cells) != len(header):
            raise DatasheetError(f"{path}, line {number}: {len(cells)} cells where the header has {len(header)}")
        entry = dict(zip(header, cells))
        for name in ("Worst", "Least", "Greatest"):
            if entry[name]:
                try:
                    float(entry[name])
                except ValueError:
                    raise DatasheetError(f"{path}, line {number}: {name} '{entry[name]}' is not a number") from None
        if not entry["Row"] or not entry["Status"]:
            raise DatasheetError(f"{path}, line {number}: no row text or no status")
        rows.append(TableRow(*(entry[name] for name in TABLE_COLUMNS)))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no {path}: run signoff run signoff/hutch_pulse.toml first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if not isinstance(report, dict) or not isinstance(report.get("verdict"), str):
        raise DatasheetError(f"{path} holds no verdict")
    report["written"] = path.stat().st_mtime
    return report


def read_rows(config):
    """name -> (figure, about) of every [[spec]] row of a configuration and its included files."""
    config = Path(config)
    rows = {}
    for path in (config, *included(config)):
        if not path.is_file():
            raise DatasheetError(f"no configuration {path}")
        try:
            entries = tomllib.loads(path.read_text()).get("spec", [])
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None
        for entry in entries:
            rows[entry["name"]] = (entry.get("figure", ""), entry.get("about") or entry["name"])
    return rows


def included(config):
    try:
        names = tomllib.loads(Path(config).read_text()).get("include", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{config}: {error}") from None
    return [ROOT / name for name in ([names] if isinstance(names, str) else names)]


def held_codes(values, rows, folder):
    """The code that the tx bench held at each of its points, and where it was read.

    signoff writes only the specification's rows to values.csv, so the code is
    read there when a row takes tx.code, and otherwise from the tx bench's own
    log of the same run, whose first line names the point.
    """
    named = {name for name, (figure, _) in rows.items() if figure == "tx.code"}
    codes = {value.where: int(value.value) for value in values if value.row in named}
    if codes:
        return codes, "values.csv"
    for header in sorted((Path(folder) / "spec" / "tx").glob("*/header.spice")):
        log = header.parent / "command.log"
        point = header.read_text().splitlines()[0].lstrip("* ").strip() if header.stat().st_size else ""
        found = re.findall(r"^code = (\d+)\s*$", log.read_text(), re.M) if log.is_file() else []
        if not point or len(found) != 1:
            raise DatasheetError(f"{log} does not give one 'code = N' for its point")
        codes[point] = int(found[0])
    if not codes:
        raise DatasheetError(f"no held code: {Path(folder) / 'spec' / 'values.csv'} has no row of tx.code and "
                             f"{Path(folder) / 'spec' / 'tx'} holds no tx run")
    return codes, "the tx bench's logs (spec/tx/*/command.log)"


# RESULTS TABLE

@dataclasses.dataclass
class Line:
    label: str
    rows: tuple
    form: str
    at: str = ""                 # conditions of the row's points at each process corner


LINES = (
    Line("PAM symbols decoded wrong, N = 1 and N = 8", ("function_typical", "function", "function_ss_hot"), "{:.0f}"),
    Line("Centre frequency, N = 1 high", ("centre_frequency", "centre_frequency_ss_hot"), "{:.3f}"),
    Line("Amplitude, high, N = 1 / N = 8", ("amplitude_high", "amplitude_high_stretch", "amplitude_high_ss_hot"),
         "{:.1f}"),
    Line("Ratio of high to low, N = 1 / N = 8", ("amplitude_ratio", "amplitude_ratio_ss_hot"), "{:.2f}"),
    Line("-10 dB bandwidth ratio, N = 8 over N = 1", ("bandwidth_ratio", "bandwidth_ratio_ss_hot"), "{:.3f}"),
    Line("Supply power, N = 8, alternating data", ("supply_power",), "{:.2f}"),
    Line("f_c at the picked code, 25 C, 1.8 V", ("trim_accuracy",), "{:.3f}", TRIM_POINT),
    Line("f_c step to the neighbouring codes, 25 C, 1.8 V", ("trim_step",), "{:.2f}", TRIM_POINT),
    Line("f_c at the picked code, mismatch samples, 25 C, 1.8 V", ("trim_accuracy_mismatch",), "{:.3f}", TRIM_POINT),
    Line("Ring start, codes 0 / 31", ("ring_start",), "{:.2f}"),
    Line("Phase margin of the two follower loops", ("balun_stability",), "{:.1f}"),
    Line("Lobe reference start-up after the supply ramp", ("lobe_reference_settle",), "{:.0f}"),
    Line("Model against transistors, f_c of the N = 1 high pulse", ("model_agreement",), "{:.2f}"),
)
COLUMNS = (("tt", "tt"), ("ss", "ss"), ("ff", "ff"), (HOT, "ss, 85 C, 1.62 V"))

# A stretch row's figure at 85 C and 1.62 V that no row judges. The lowest amplitude found over the ranges is typed
# in from doc/notes/crossings.md ("On the drawn core", whole macro, ff code held, outside CI), because no run
# that this generator reads holds it.
HOT_POINT = "85 C and 1.62 V"
OUTSIDE = {"amplitude_high_stretch": ("ff", 82.7, "N = 1 high, code 7, drawn core, outside CI, "
                                                  "doc/notes/crossings.md")}
NOT_RUN_HOT = "tt"


def column_of(value, line):
    conditions = " ".join(f"{name}={text}" for name, text in value.conditions)
    if f"{value.corner} {conditions}".strip() == HOT and value.sample is None:
        return HOT
    if value.corner in PROCESSES and conditions == line.at:
        return value.corner
    raise DatasheetError(f"row {value.row} has a value at '{value.where}', for which the results table has no column")


def cells_of(line, values):
    """Text of each column of one line: the values in the run's order, or the range of the samples."""
    found = {}
    for name in line.rows:
        mine = {}
        for value in values:
            if value.row == name:
                mine.setdefault(column_of(value, line), []).append(value)
        for column, entries in mine.items():
            found.setdefault(column, entries)
    cells = []
    for column, _ in COLUMNS:
        entries = found.get(column, [])
        if not entries:
            cells.append("")
        elif any(entry.sample is not None for entry in entries):
            numbers = [entry.value for entry in entries]
            cells.append(f"{line.form.format(min(numbers))} to {line.form.format(max(numbers))} {entries[0].unit} "
                         f"({len(numbers)} samples)".replace("  ", " "))
        else:
            text = " / ".join(line.form.format(entry.value) for entry in entries)
            cells.append(f"{text} {entries[0].unit}".strip())
    return cells


def line_named(row):
    return next(line for line in LINES if line.rows[0] == row)


def limit_text(limit, unit):
    both = re.fullmatch(r"at least (\S+), at most (\S+)", limit)
    text = f"{both.group(1)} to {both.group(2)}" if both else limit
    return f"{text} {unit}".strip() if text != "no limit" else ""


def results_table(values, table, rows, codes):
    """Markdown lines of the transmitter's results, and the table rows that they leave out."""
    used = set()
    lines = ["| Figure | tt | ss | ff | ss, 85 C, 1.62 V | Limit | Status | View |", "|---" * 8 + "|"]
    held = [str(codes[column]) if column in codes else "" for column, _ in COLUMNS]
    lines.append(f"| Code held from the trim search at 25 C, 1.8 V | {' | '.join(held)} | | | {EXTRACTED_CORE} |")
    for line in LINES:
        limits, statuses, benches = [], {}, set()
        for name in line.rows:
            entry = table_entry(table, rows, name)
            figure = rows[name][0]
            used.add(entry.about)
            benches.add(figure.split(".")[0])
            text = limit_text(entry.limit, entry.unit)
            text = f"stretch {text}" if "(stretch)" in entry.status else text
            if text and text not in limits:
                limits.append(text)
            statuses[name] = (stretch_status(name, entry, line, values) if "(stretch)" in entry.status
                              else plain_status(entry.status))
        if len(set(statuses.values())) == 1:
            status = next(iter(statuses.values()))
        else:
            status = "; ".join(f"{name} {text}" for name, text in statuses.items())
        views = sorted({view_of(bench) for bench in benches})
        lines.append(f"| {line.label} | {' | '.join(cells_of(line, values))} | {'; '.join(limits)} | {status} "
                     f"| {'; '.join(views)} |")
    others = [entry for entry in table if entry.about not in used]
    return lines, others


def stretch_status(name, entry, line, values):
    """A stretch row's status: where signoff judges it, and how it fares at 85 C and 1.62 V, where it judges none."""
    minimum = lower_limit(name, entry)
    own = [value for value in values if value.row == name]
    judged = [label for column, label in COLUMNS if any(column_of(value, line) == column for value in own)]
    if not judged:
        raise DatasheetError(f"the run holds no value of stretch row {name}")
    status = plain_status(entry.status).replace(" (stretch)", "")
    text = f"{status} at {spoken(judged)}"
    hot = [value.value for value in values if value.row in line.rows and column_of(value, line) == HOT]
    missed, reached = [], []
    if hot:
        (missed if min(hot) < minimum else reached).append(f"{min(hot):.1f} {entry.unit} at {HOT.split()[0]}")
    if name in OUTSIDE:
        process, figure, source = OUTSIDE[name]
        (missed if figure < minimum else reached).append(f"{figure:.1f} {entry.unit} at {process} ({source})")
    if reached:
        text += f", reached at {HOT_POINT}: {', '.join(reached)}"
    if missed:
        text += f", missed at {HOT_POINT}: {', '.join(missed)}"
    if name in OUTSIDE:
        text += f", at {NOT_RUN_HOT} not run there on the present design"
    return text


def lower_limit(name, entry):
    found = re.fullmatch(r"at least (\S+)", entry.limit)
    if found is None:
        raise DatasheetError(f"row {name} has no lower limit alone ('{entry.limit}')")
    return float(found.group(1))


def table_entry(table, rows, name):
    if name not in rows:
        raise DatasheetError(f"the configuration has no row {name}")
    entry = next((entry for entry in table if entry.about == rows[name][1]), None)
    if entry is None:
        raise DatasheetError(f"table.md has no line for row {name} ('{rows[name][1]}')")
    return entry


def spoken(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def plain_status(status):
    """signoff's status without "on the schematic", which the view column says more exactly."""
    return status.replace(" on the schematic", "")


def view_of(bench):
    if bench not in VIEWS:
        raise DatasheetError(f"bench {bench} has no view in hutch_pulse/datasheet.py (VIEWS)")
    return VIEWS[bench]


def plain_table(entries, view):
    """Rows of a table.md as they stand, with their view."""
    lines = ["| Row | Limit | Worst | Where | Least to greatest | Status | View |", "|---" * 7 + "|"]
    for entry in entries:
        spread = f"{entry.least} to {entry.greatest}" if entry.least != entry.greatest else entry.least
        worst = f"{entry.worst} {entry.unit}".strip() if entry.worst else ""
        lines.append(f"| {entry.about} | {limit_text(entry.limit, entry.unit)} | {worst} | {entry.where} | "
                     f"{spread} | {plain_status(entry.status)} | {view(entry)} |")
    return lines


def transistor_centres(values, codes):
    """(code, f_c in GHz) of the tx bench at each process corner, from the centre_frequency row."""
    points = {}
    for value in values:
        if value.row == "centre_frequency" and value.where in PROCESSES:
            if value.where not in codes:
                raise DatasheetError(f"values.csv has f_c at {value.where} but the run gives no held code there")
            points[value.where] = (codes[value.where], value.value)
    return points


# MODEL

def model_folder(folder, corner):
    settings = CORNERS[corner]
    return Path(folder) / f"{corner}_{settings['temp']:g}C_{settings['vdd']:g}V"


def read_model(folder):
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise DatasheetError(f"no {path}: run make model CORNER={Path(folder).name.split('_')[0]}")
    try:
        summary = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    missing = [key for key in MODEL_KEYS if key not in summary]
    if missing:
        raise DatasheetError(f"{path} lacks {', '.join(missing)}")
    for key in ("d_ps", "fc_n1_ghz", "fc_n8_ghz"):
        if len(summary[key]) != 32 or not all(math.isfinite(x) for x in summary[key]):
            raise DatasheetError(f"{path}: {key} does not hold 32 finite values")
    for monocycles in ("1", "8"):
        record = summary["records"].get(monocycles)
        if not record or any(key not in record for key in ("fc_ghz", "bw_ghz", "line_db", "ones")):
            raise DatasheetError(f"{path}: the record of N = {monocycles} is missing or incomplete")
    summary["written"] = path.stat().st_mtime
    return summary


def read_spectra(folder):
    path = Path(folder) / "model.npz"
    if not path.is_file():
        raise DatasheetError(f"no {path}: run make model CORNER=tt")
    with np.load(path) as arrays:
        missing = [name for name in MODEL_ARRAYS if name not in arrays]
        if missing:
            raise DatasheetError(f"{path} lacks {', '.join(missing)}")
        spectra = {name: arrays[name] for name in MODEL_ARRAYS}
    if not spectra["frequency"].shape == spectra["psd_n1"].shape == spectra["psd_n8"].shape:
        raise DatasheetError(f"{path}: frequency and PSD arrays differ in length")
    return spectra


# TRANSMISSIONS

def transmissions(code, folder, core):
    """The whole macro at tt, 27 C, 1.8 V sending a high then a low burst, at N = 1 and N = 8."""
    setup = Setup.standalone("tt", 27, 1.8, folder, core)
    with ThreadPoolExecutor(2) as pool:
        runs = {n: pool.submit(tx.transmit, setup, code, 27, 1.8, n, [1, 0], name=f"datasheet_n{n}") for n in (1, 8)}
        return {n: run.result() for n, run in runs.items()}


def block_power(code, folder, core):
    """Supply power of each block at tt, 27 C, 1.8 V, N = 8, alternating data, mW."""
    setup = Setup.standalone("tt", 27, 1.8, folder, core)
    return power.block_power(setup, code, 27, 1.8)


# PLOTS

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_waveforms(records, title, path):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, monocycles in zip(axes, (1, 8)):
        time, output, _ = records[monocycles]
        for start, bit in zip(decks.symbol_starts(2), (1, 0)):
            inside = (time >= start) & (time <= start + WAVE_SPAN)
            axis.plot((time[inside] - start) * 1e9, output[inside] * 1e3, linewidth=0.8,
                      color="tab:blue" if bit else "tab:orange", label="high" if bit else "low")
        axis.set_title(f"N = {monocycles}", fontsize=7)
        axis.set_xlabel("time after the clock edge (ns)", fontsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("txp - txn (mV)", fontsize=8)
    axes[0].legend(fontsize=7)
    figure.suptitle(title, fontsize=7)
    save(figure, path)


def plot_spectra(records, title, path):
    figure, axis = plt.subplots(figsize=SIZE)
    start = decks.symbol_starts(2)[0]
    for monocycles, colour in ((1, "tab:blue"), (8, "tab:red")):
        time, output, _ = records[monocycles]
        frequency, energy = measure.spectrum(time, output, start, start + decks.CLOCK_PERIOD / 2)
        centre = measure.peak_frequency(frequency, energy) / 1e9
        axis.plot(frequency / 1e9, 10 * np.log10(energy / energy.max()), color=colour,
                  label=f"N = {monocycles}, peak {centre:.2f} GHz")
    axis.axhline(-10, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(0, 10)
    axis.set_ylim(-30, 2)
    axis.set_xlabel("frequency (GHz)", fontsize=8)
    axis.set_ylabel("energy spectrum, high burst (dB)", fontsize=8)
    axis.set_title(title, fontsize=7)
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, path)


def plot_centres(models, points, title, path):
    figure, axis = plt.subplots(figsize=SIZE)
    codes = np.arange(32)
    for corner, summary in models.items():
        colour = COLOURS[corner]
        axis.plot(codes, summary["fc_n1_ghz"], color=colour, label=corner)
        axis.plot(codes, summary["fc_n8_ghz"], color=colour, linestyle="--", linewidth=0.8)
        if corner in points:
            code, centre = points[corner]
            axis.plot([code], [centre], "o", color=colour, markeredgecolor="black")
    axis.plot([], [], color="grey", linestyle="--", linewidth=0.8, label="model, N = 8")
    axis.plot([], [], "o", color="white", markeredgecolor="black", label="transistors, N = 1")
    axis.axhline(4.0, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("code", fontsize=8)
    axis.set_ylabel("f_c, high pulse (GHz)", fontsize=8)
    axis.set_title(title, fontsize=7)
    axis.legend(fontsize=6, ncol=5, loc="upper center")
    axis.set_ylim(top=axis.get_ylim()[1] + 0.3)
    axis.grid(alpha=0.3)
    save(figure, path)


def plot_delays(models, title, path):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, summary in models.items():
        colour = COLOURS[corner]
        axis.plot(np.arange(32), summary["d_ps"], color=colour, label=f"{corner}, fit")
        measured = sorted((int(code), delay) for code, delay in summary["d_measured_ps"].items())
        axis.plot([code for code, _ in measured], [delay for _, delay in measured], "o", color=colour,
                  markerfacecolor="none", label=f"{corner}, tap bench")
    axis.set_xlabel("code", fontsize=8)
    axis.set_ylabel("mean cell delay D (ps)", fontsize=8)
    axis.set_title(title, fontsize=7)
    axis.legend(fontsize=6, ncol=3)
    axis.grid(alpha=0.3)
    save(figure, path)


def running_median(values, width):
    half = width // 2
    padded = np.pad(values, half, mode="edge")
    return np.median(np.lib.stride_tricks.sliding_window_view(padded, width), axis=1)[:values.size]


def plot_psd(spectra, summary, title, path):
    figure, axis = plt.subplots(figsize=SIZE)
    frequency = spectra["frequency"]
    keep = (frequency > 0) & (frequency <= 12e9)
    width = max(3, int(round(SMOOTHING / (frequency[1] - frequency[0]))) | 1)
    floor = []
    for monocycles, colour in ((1, "tab:blue"), (8, "tab:red")):
        density = np.maximum(spectra[f"psd_n{monocycles}"][keep], 1e-300)
        record = summary["records"][str(monocycles)]
        smooth = running_median(density, width)
        floor.append(10 * np.log10(smooth.max()))
        axis.plot(frequency[keep] / 1e9, 10 * np.log10(density), color=colour, linewidth=0.3, alpha=0.3)
        axis.plot(frequency[keep] / 1e9, 10 * np.log10(smooth), color=colour, linewidth=1.0,
                  label=f"N = {monocycles}, f_c {record['fc_ghz']:.2f} GHz, "
                        f"-10 dB {record['bw_ghz']:.2f} GHz")
    axis.set_ylim(min(floor) - 30, max(floor) + 30)
    axis.set_xlabel("frequency (GHz)", fontsize=8)
    axis.set_ylabel("PSD, txp - txn (dB V^2/Hz)", fontsize=8)
    axis.set_title(title, fontsize=7)
    axis.legend(fontsize=6, loc="upper right")
    axis.grid(alpha=0.3)
    save(figure, path)


# DOCUMENT

def commit():
    try:
        head = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=ROOT, capture_output=True, text=True, check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from None
    return head.stdout.strip() + (" with changes in the work tree" if changes.stdout.strip() else "")


def when(seconds):
    moment = time.localtime(seconds)
    return f"{moment.tm_mday} {time.strftime('%B %Y, %H:%M', moment)}"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def changed_inputs(report):
    changed = []
    for name, digest in report.get("inputs", {}).items():
        path = ROOT / name
        if not path.is_file():
            changed.append(name)
            continue
        if hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def block_diagram():
    text = (ROOT / "README.md").read_text()
    for block in re.findall(r"^```\n(.*?)^```", text, re.M | re.S):
        if "clk_buf" in block and "balun" in block:
            return block.rstrip("\n")
    raise DatasheetError("README.md holds no block diagram")


def check_ports():
    text = TOP.read_text()
    match = re.search(r"^\.subckt\s+hutch_pulse\s+(.*?)\n(?!\+)", text, re.M | re.S | re.I)
    if not match:
        raise DatasheetError(f"{TOP} has no subcircuit hutch_pulse")
    ports = match.group(1).replace("\n+", " ").split()
    if ports != PORTS:
        raise DatasheetError(f"the ports of {TOP} are not those of the pin table: {' '.join(ports)}")


def pending_rows():
    if not PENDING.is_file():
        raise DatasheetError(f"no {PENDING}")
    rows = []
    for line in PENDING.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            match = re.match(r"(\S+)\s+(.*\S)", line.strip())
            if not match:
                raise DatasheetError(f"{PENDING}: '{line}' has no reason")
            rows.append(match.groups())
    return rows


def cell(text):
    return str(text).replace("|", r"\|")


def corners_text(table, rows):
    """The sentence that introduces the table of corners, with the lowest amplitude found over the ranges."""
    process, lowest, source = OUTSIDE["amplitude_high_stretch"]
    floor = lower_limit("amplitude_high", table_entry(table, rows, "amplitude_high"))
    for name in ("amplitude_high", "amplitude_high_ss_hot"):
        worst = table_entry(table, rows, name).worst
        if not worst or float(worst) < lowest:
            raise DatasheetError(f"row {name} gives {worst or 'no figure'} against the lowest amplitude typed in "
                                 f"from doc/notes/crossings.md ({lowest} mV)")
    return ("The results are given at three process corners, each with its own supply and temperature, and at ss "
            f"at {HOT_POINT}, the weakest bias of the balun. The lowest amplitude found over the ranges is at "
            f"{process}, {HOT_POINT} ({lowest:.1f} mV, {source}), {100 * (lowest / floor - 1):.0f} % over the "
            f"specification's {floor:g} mV. Of the four crossings of doc/notes/crossings.md, the whole macro with "
            f"the drawn core has been run at that one and at ss, -40 C, 1.98 V with high res and cap, and "
            f"{NOT_RUN_HOT} at {HOT_POINT} has not been run on the present design.")


def document(inputs):
    """The markdown of the datasheet."""
    report, values, codes, models = inputs["report"], inputs["values"], inputs["codes"], inputs["models"]
    run = f"signoff run of {when(report['written'])}"
    output = inputs["output"]
    model_folders = ", ".join(shown(inputs["model_folders"][corner]) for corner in models)
    out = [
        "# hutch-pulse datasheet",
        "",
        f"Generated by hutch_pulse/datasheet.py (make datasheet) at commit {inputs['commit']} from the {run} in "
        f"{shown(inputs['run'])}, the model runs in {model_folders} and two transmissions at tt in "
        f"{shown(inputs['folder'])}.",
        "",
        "hutch-pulse is an impulse-radio UWB transmitter hard macro on SKY130. Every rising edge of a 100 MHz clock "
        "launches a burst of one to eight monocycles into a differential 50 ohm load, and the data bit picks a high "
        "or a low amplitude (two-level PAM). A current-starved delay line of eight cells times the monocycles, and a "
        "5-bit trim code, found by a search on the line's test-mode ring, sets the centre frequency of the "
        "one-monocycle high pulse to 4.0 GHz.",
        "",
        "```",
        inputs["diagram"],
        "```",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Description |",
        "|---|---|---|",
        *[f"| {name} | {direction} | {text} |" for name, direction, text in PINS],
        "",
        "## Operating conditions",
        "",
        "| Parameter | Min | Typ | Max | Unit |",
        "|---|---|---|---|---|",
        "| Supply, vdd | 1.62 | 1.8 | 1.98 | V |",
        "| Temperature | -40 | 27 | 85 | C |",
        "| Pulse repetition (clk) | | 100 | | MHz |",
        "| Reference current into iref | | 20 | | uA |",
        "| Load on each of txp and txn, to ground | | 50 ohm with 300 fF of pad | | |",
        "",
        corners_text(inputs["table"], inputs["rows"]),
        "",
        "| Corner | Transistors | Resistors and capacitors | Supply | Temperature |",
        "|---|---|---|---|---|",
        "| tt | typical | typical | 1.8 V | 27 C |",
        "| ss | slow | high | 1.62 V | -40 C |",
        "| ff | fast | low | 1.98 V | 85 C |",
        "| ss, 85 C, 1.62 V | slow | high | 1.62 V | 85 C |",
        "",
        "The trim search always runs at 25 C and 1.8 V on the process corner, and its code is then held.",
        "",
        "## Results",
        "",
        f"Figures from the {run} (the time of its report.json), which ended SIGNOFF {report['verdict']}. The tx, "
        f"trim and ring benches run with dl_core extracted from its layout (capacitance) and every other block "
        f"schematic. The held code was read from {inputs['code_source']}.",
        "",
    ]
    if not report.get("inputs"):
        out += ["report.json lists no input files, so the run cannot be matched to this checkout.", ""]
    elif inputs["changed"]:
        changed = inputs["changed"]
        out += [f"Of the input files that report.json lists, {len(changed)} differ from this checkout: "
                f"{', '.join(changed[:6])}{' and more' if len(changed) > 6 else ''}.", ""]
    else:
        out += ["Every input file that report.json lists is the same in this checkout.", ""]
    lines, others = results_table(values, inputs["table"], inputs["rows"], codes)
    out += lines + [""]
    if others:
        out += ["The other rows of the same run:", ""]
        out += plain_table(others, lambda entry: view_of(inputs["benches"][entry.about])) + [""]
    if inputs["core_table"] is not None:
        out += [f"The drawn core alone, from the core configuration's last run ({shown(inputs['core_folder'])}):", ""]
        out += plain_table(inputs["core_table"], lambda entry: VIEWS["core"]) + [""]
    else:
        out += [f"No results of the core configuration were found ({shown(inputs['core_folder'])}/spec/table.md), "
                f"so its rows are not given.", ""]

    # POWER
    power = [value for value in values if value.row == "supply_power"]
    blocks = inputs["blocks"]
    out += ["## Power", ""]
    if power:
        figures = ", ".join(f"{value.value:.2f} {value.unit} at {value.where}" for value in power)
        out += [f"The whole macro draws {figures} with N = 8 and alternating data (tx bench, {EXTRACTED_CORE}, "
                f"{run}).", ""]
    else:
        out += [f"The {run} holds no value of supply_power.", ""]
    total = sum(blocks.values())
    out += [f"By block, from one transmission of the same kind with a supply for each block of the top level "
            f"(hutch_pulse/power.py, tt, 27 C, 1.8 V, code {codes['tt']}, N = 8, data 1 0 1 0, {EXTRACTED_CORE}, "
            f"run by make datasheet):", "",
            "| Block | Power | Share |", "|---|---|---|"]
    out += [f"| {cell(block)} | {value:.3f} mW | {100 * value / total:.1f} % |" for block, value in blocks.items()]
    out += [f"| total | {total:.3f} mW | |", ""]

    # TRIM
    out += [
        "## Trim",
        "",
        "With test asserted and en1 to en8 low, the delay line runs as a ring, and the counter off the macro counts "
        "both edges of div_out over 24 clk cycles. Each count is turned into a ring frequency and multiplied by "
        "K = f_c / f_ring, which was calibrated over the code at 25 C and 1.8 V on each process corner and is read "
        "at the code and at the counted ring frequency. A five-step binary search, MSB first, keeps each bit while "
        "the predicted f_c stays at or below 4.0 GHz. The code found and the one above it are then compared, and "
        "the one nearer 4.0 GHz is picked. The code is held from then on.",
        "",
        "| Corner | Held code | f_c at the code, 25 C, 1.8 V | Step to the neighbours | "
        "Model's code nearest 4.0 GHz, at the corner's supply and temperature |",
        "|---|---|---|---|---|",
    ]
    accuracy, steps, spread = (dict(zip([column for column, _ in COLUMNS], cells_of(line_named(name), values)))
                               for name in ("trim_accuracy", "trim_step", "trim_accuracy_mismatch"))
    for corner in PROCESSES:
        out.append(f"| {corner} | {codes.get(corner, '')} | {accuracy[corner]} | {steps[corner]} | "
                   f"{models[corner]['code_nearest_4ghz']} |")
    out += ["", f"The held code, f_c and step are transistor figures ({EXTRACTED_CORE}, {run}). The model's code "
            f"is from the model runs below.", ""]
    if spread["tt"]:
        out += [f"With mismatch drawn in fixed-seed samples at tt, the picked code gives {spread['tt']} "
                f"({EXTRACTED_CORE}, {run}).", ""]

    # MODEL
    out += [
        "## Model",
        "",
        "The model (hutch_pulse/model.py) takes the eight windows of the delay line from tap benches at a few "
        "codes, fits each as W = a + b / (20 + code), and passes the lobe trains through the AC response of the "
        "output chain from pg. It gives f_c over the whole code range, long PAM records and their PSD, and an "
        "estimate of the edge jitter of one cell from .noise.",
        "",
        "| Figure | " + " | ".join(models) + " |",
        "|---" * (len(models) + 1) + "|",
    ]
    rows = [
        ("Run", lambda s: f"{s.get('generated_by', 'hutch_pulse.model')}, {when(s['written'])}"),
        ("View", lambda s: s["view"]),
        ("Supply, temperature", lambda s: f"{s['vdd']:g} V, {s['temp']:g} C"),
        ("Code nearest 4.0 GHz", lambda s: s["code_nearest_4ghz"]),
        ("f_c at that code, N = 1 / N = 8", lambda s: f"{s['fc_n1_ghz'][s['code_nearest_4ghz']]:.3f} / "
                                                      f"{s['fc_n8_ghz'][s['code_nearest_4ghz']]:.3f} GHz"),
        ("Mean cell delay D at that code", lambda s: f"{s['d_ps'][s['code_nearest_4ghz']]:.1f} ps"),
        ("Edge jitter of one cell, an estimate from .noise", lambda s: f"{s['jitter_fs']:.1f} fs rms"),
        ("Long records: code, symbols, seed", lambda s: f"{s['code']}, {s['symbols']}, {s['seed']}"),
    ]
    for monocycles in ("1", "8"):
        rows.append((f"Long record N = {monocycles}: f_c, -10 dB bandwidth, largest line over the mean PSD",
                     lambda s, n=monocycles: f"{s['records'][n]['fc_ghz']:.3f} GHz, {s['records'][n]['bw_ghz']:.2f} "
                                             f"GHz, {s['records'][n]['line_db']:.1f} dB"))
    for label, form in rows:
        out.append(f"| {label} | " + " | ".join(cell(form(summary)) for summary in models.values()) + " |")
    agreement = {value.where: value.value for value in values if value.row == "model_agreement"}
    out.append("")
    if agreement:
        text = ", ".join(f"{agreement[corner]:.2f} % at {corner}" for corner in PROCESSES if corner in agreement)
        out += [f"The model's f_c of the N = 1 high pulse differs from one transmission of the whole macro "
                f"({EXTRACTED_CORE}) by {text} (model bench, {run}).", ""]
    else:
        out += [f"The {run} holds no value of model_agreement, so the model has not been held to the transistors "
                f"there.", ""]

    # PLOTS
    out += ["## Plots", ""]
    for picture, _, caption in inputs["pictures"]:
        out += [f"![{caption.split(',')[0]}]({os.path.relpath(picture, output)})", "", caption + ".", ""]
    out += [f"![Layout of dl_core]({os.path.relpath(LAYOUT_PICTURE, output)})", "",
            "Layout of dl_core as drawn by make layout (doc/dl_core_layout.png, made by make layout-plot).", ""]

    # OPEN ITEMS
    out += ["## Open items", "", "The lines of signoff/pending at generation:", "", "| Key | State |", "|---|---|"]
    out += [f"| {cell(key)} | {cell(text)} |" for key, text in inputs["pending"]]
    return "\n".join(out) + "\n"


# MAIN

def gather(run, model_root, folder, core, output):
    """Reads every input, then runs the two transmissions and draws the plots; returns what document() needs."""
    run = Path(run)
    report = read_report(run / "report.json")
    table = read_table(run / "spec" / "table.md")
    values = read_values(run / "spec" / "values.csv")
    rows = read_rows(CONFIG)
    unknown = sorted({value.row for value in values} - set(rows))
    if unknown:
        raise DatasheetError(f"values.csv holds rows that {shown(CONFIG)} does not define: {', '.join(unknown)}")
    benches = {about: figure.split(".")[0] for figure, about in rows.values()}
    missing = [entry.about for entry in table if entry.about not in benches]
    if missing:
        raise DatasheetError(f"table.md holds rows that {shown(CONFIG)} does not define: {missing[0]}")
    codes, code_source = held_codes(values, rows, run)
    if "tt" not in codes:
        raise DatasheetError("the signoff run gives no held code at tt")
    centres = transistor_centres(values, codes)

    core_folder = run.parent / "hutch_pulse_core"
    core_path = core_folder / "spec" / "table.md"
    core_table = read_table(core_path) if core_path.is_file() else None

    folders = {corner: model_folder(model_root, corner) for corner in PROCESSES}
    models = {corner: read_model(folders[corner]) for corner in PROCESSES}
    spectra = read_spectra(folders["tt"])

    check_ports()
    inputs = dict(run=run, report=report, table=table, values=values, rows=rows, benches=benches, codes=codes,
                  code_source=code_source, core_table=core_table, core_folder=core_folder, models=models,
                  model_folders=folders, folder=Path(folder), output=Path(output), diagram=block_diagram(),
                  resolution=float(spectra["frequency"][1] - spectra["frequency"][0]),
                  changed=changed_inputs(report), pending=pending_rows(), commit=commit())

    # TRANSMISSIONS AND PLOTS
    records = transmissions(codes["tt"], Path(folder), core)
    inputs["blocks"] = block_power(codes["tt"], Path(folder), core)
    inputs["output"].mkdir(parents=True, exist_ok=True)
    inputs["pictures"] = pictures = captions(inputs)
    plot_waveforms(records, pictures[0][1], pictures[0][0])
    plot_spectra(records, pictures[1][1], pictures[1][0])
    plot_centres(models, centres, pictures[2][1], pictures[2][0])
    plot_delays(models, pictures[3][1], pictures[3][0])
    plot_psd(spectra, models["tt"], pictures[4][1], pictures[4][0])
    return inputs


def captions(inputs):
    """(file, title, caption) of each plot."""
    output, tt, code = inputs["output"], inputs["models"]["tt"], inputs["codes"]["tt"]
    view = "dl_core extracted, other blocks schematic"
    run_date = when(inputs["report"]["written"])
    held = f"code {code} held from the signoff run of {run_date}"
    model = f"Model (make model, {tt['view']})"
    return [
        (output / "datasheet_pulses.png",
         f"Transistors, {view}\ntt, 27 C, 1.8 V, {held}",
         f"Output bursts at N = 1 and N = 8, both data levels, transistors ({view}), tt, 27 C, 1.8 V, {held}, "
         f"run by make datasheet"),
        (output / "datasheet_spectra.png",
         f"Transistors, {view}\ntt, 27 C, 1.8 V, {held}",
         "Energy spectrum of the high bursts at N = 1 and N = 8, from the same two transmissions"),
        (output / "datasheet_fc_code.png",
         f"{model} at each corner's supply and temperature\n"
         f"points: transistors, extracted core, held code, signoff run of {run_date}",
         f"f_c of the high pulse against code, model at tt (27 C, 1.8 V), ss (-40 C, 1.62 V) and ff (85 C, 1.98 V), "
         f"N = 1 solid and N = 8 dashed, with the transistor f_c of the tx bench at the held code "
         f"({view}, signoff run of {run_date}) as points"),
        (output / "datasheet_delay_code.png",
         f"{model} at each corner's supply and temperature",
         "Mean cell delay D against code, the model's fit (lines) and the tap bench at the fit codes (markers), "
         "make model at each corner"),
        (output / "datasheet_psd.png",
         f"{model}, tt, 27 C, 1.8 V, code {tt['code']}, {tt['symbols']} symbols, seed {tt['seed']}",
         f"PSD of the model's long PAM records at tt, 27 C, 1.8 V, code {tt['code']}, {tt['symbols']} random "
         f"symbols (seed {tt['seed']}), N = 1 and N = 8. The faint traces are the {inputs['resolution'] / 1e6:g} "
         f"MHz bins with the spectral lines at the 100 MHz PRF, the solid ones their running median over "
         f"{SMOOTHING / 1e6:g} MHz"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"),
                        help="folder of the signoff runs, holding hutch_pulse/ (and hutch_pulse_core/)")
    parser.add_argument("--model", default=str(ROOT / "build" / "model"), help="folder of the make model runs")
    parser.add_argument("--core", default=str(ROOT / "build" / "extracted" / "dl_core.spice"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "datasheet"), help="folder of the transmissions")
    parser.add_argument("--output", default=str(ROOT / "doc"), help="folder of datasheet.md and its plots")
    args = parser.parse_args(argv)
    try:
        inputs = gather(Path(args.signoff) / "hutch_pulse", args.model, args.folder, args.core, args.output)
        path = Path(args.output) / "datasheet.md"
        path.write_text(document(inputs))
        print(f"wrote {path} and {len(inputs['pictures'])} plots (code {inputs['codes']['tt']} at tt)")
    except (DatasheetError, SimulationError, measure.MeasurementError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
