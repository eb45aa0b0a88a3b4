"""Supply power of each block of the transmitter, from one transmission with a supply per block."""

import re

import numpy as np

from . import decks, tx
from .spice import ROOT, SimulationError, read_table, run

TOP = ROOT / "cells" / "hutch_pulse.spice"

# instance names of the top level, grouped as the datasheet reports them
GROUPS = {
    "dl_core": ("xcore",),
    "prescaler": ("xdiv",),
    "clk_buf": ("xclk",),
    "demux": ("xdemux",),
    "pgu_sink, pgu_source (8 units)": tuple(f"xu{k}" for k in range(1, 9)),
    "pg_cascode": ("xcas",),
    "band_filter": ("xfilter",),
    "balun": ("xbalun",),
}


def split_top(text):
    """The top subcircuit renamed hutch_pulse_split, each instance on a supply port of its own.

    The supply of instance X becomes the port vdd_X, added after the top
    level's own ports in the order of the instances.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    head = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+hutch_pulse\s", line, re.I)]
    if len(head) != 1 or not any(re.match(r"\.ends\s+hutch_pulse\b", line, re.I) for line in lines):
        raise SimulationError(f"{TOP} holds no single subcircuit hutch_pulse")
    instances = []
    for index, line in enumerate(lines):
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("x"):
            if "vdd" not in tokens[1:-1]:
                raise SimulationError(f"instance {tokens[0]} of the top level has no vdd")
            name = tokens[0].lower()
            instances.append(name)
            lines[index] = " ".join([tokens[0]] + [f"vdd_{name}" if t == "vdd" else t for t in tokens[1:-1]]
                                    + [tokens[-1]])
    if not instances:
        raise SimulationError(f"{TOP} has no instances")
    known = {name for members in GROUPS.values() for name in members}
    if set(instances) != known:
        raise SimulationError(f"the top level's instances ({', '.join(instances)}) differ from the power groups")
    first = head[0]
    lines[first] = re.sub(r"(\.subckt\s+)hutch_pulse\b", r"\1hutch_pulse_split", lines[first], flags=re.I)
    lines[first] += " " + " ".join(f"vdd_{name}" for name in instances)
    text = "\n".join(lines) + "\n"
    return re.sub(r"(\.ends\s+)hutch_pulse\b", r"\1hutch_pulse_split", text, flags=re.I), instances


def split_deck(deck, instances, vdd):
    """A transmit deck moved onto the split top level, with a source per instance."""
    include = f".include {TOP}"
    if include not in deck:
        raise SimulationError("the transmit deck does not include the top level")
    text, _ = split_top(TOP.read_text())
    deck = deck.replace(include, text)
    match = re.search(r"^(xtx .* vdd 0) hutch_pulse$", deck, re.M)
    if not match:
        raise SimulationError("the transmit deck has no instance of hutch_pulse")
    ports = " ".join(f"vdd_{name}" for name in instances)
    sources = "\n".join(f"vblock_{name} vdd_{name} 0 {vdd:g}" for name in instances)
    deck = deck.replace(match.group(0), f"{match.group(1)} {ports} hutch_pulse_split\n{sources}")
    currents = " ".join(f"i(vblock_{name})" for name in instances)
    deck = deck.replace(".save v(txp) v(txn) i(vdd)", f".save v(txp) v(txn) i(vdd) {currents}")
    return re.sub(r"^wrdata (\S+) v\(txp\) v\(txn\) i\(vdd\)$", rf"wrdata \1 v(txp) v(txn) i(vdd) {currents}",
                  deck, flags=re.M)


def block_power(setup, code, temp, vdd, monocycles=8, data=tx.DATA):
    """Mean supply power of each group over the measured symbols, mW, and their total."""
    _, instances = split_top(TOP.read_text())
    name = f"power_code{code:02d}_n{monocycles}"
    deck = decks.transmit(setup.header_at(temp, vdd), setup.netlist, code, vdd, monocycles, data, f"{name}.txt")
    folder = setup.folder / "power"
    run(split_deck(deck, instances, vdd), folder, name)
    table = read_table(folder / f"{name}.txt")
    starts = decks.symbol_starts(len(data))
    begin, end = starts[0], starts[-1] + decks.CLOCK_PERIOD
    time = table["time"]
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 16:
        raise SimulationError("the power record does not cover the measured symbols")
    powers = {}
    for group, members in GROUPS.items():
        total = 0.0
        for member in members:
            current = table.get(f"i(vblock_{member})")
            if current is None:
                raise SimulationError(f"the power record lacks the supply of {member}")
            total += -np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]) * vdd
        powers[group] = 1e3 * total

    # the bench's 20 uA into iref comes from the same supply, as in the tx bench's power
    reference = table.get("i(vdd)")
    if reference is None:
        raise SimulationError("the power record lacks the main supply")
    powers["iref, 20 uA from vdd"] = 1e3 * -np.trapezoid(reference[inside], time[inside]) / (
        time[inside][-1] - time[inside][0]) * vdd
    return powers
