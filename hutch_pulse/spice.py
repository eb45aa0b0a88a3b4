"""Running ngspice on the project's decks, under signoff or on its own."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["dl_core", "delay_cell", "clk_buf", "demux", "pgu_sink", "pgu_source",
          "pg_cascode", "band_filter", "balun"]
KIT_CELLS = ["sky130_fd_sc_hd__dfxbp_1"]
COUNTER_LIBRARY = ROOT / "build" / "counter" / "hp_counter_cosim.so"


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed something unreadable."""


# CORNERS
# Process, supply, temperature and passives of the corners that make targets
# accept. The first three are the specification's.
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="nom", cap="nom"),
    "ss": dict(process="ss", vdd=1.62, temp=-40, res="high", cap="high"),
    "ff": dict(process="ff", vdd=1.98, temp=85, res="low", cap="low"),
    "sf": dict(process="sf", vdd=1.8, temp=27, res="nom", cap="nom"),
    "fs": dict(process="fs", vdd=1.8, temp=27, res="nom", cap="nom"),
}
RESCAP = {"nom": "typical", "high": "high", "low": "low"}


def corner(name):
    if name not in CORNERS:
        raise SimulationError(f"unknown corner '{name}': choose one of {', '.join(CORNERS)}")
    return dict(CORNERS[name])


# HEADERS

def retarget(header, temp=None, vdd=None):
    """A model header with its temperature and supply replaced."""
    lines = header.splitlines()
    found = {"temp": False, "vdd": False}
    for index, line in enumerate(lines):
        if re.match(r"\s*\.temp\s", line, re.I):
            found["temp"] = True
            if temp is not None:
                lines[index] = f".temp {temp:g}"
        elif re.match(r"\s*\.param\s+vdd\s*=", line, re.I):
            found["vdd"] = True
            if vdd is not None:
                lines[index] = f".param vdd={vdd:g}"
    missing = [key for key, seen in found.items() if not seen]
    if missing:
        raise SimulationError(f"model header has no {' or '.join(missing)} line")
    return "\n".join(lines) + "\n"


def kit_header(process, res, cap, temp, vdd, seed=1):
    """A model header read from the kit's own library section, for runs outside signoff."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise SimulationError(f"no model library at {library}: set PDK_ROOT")
    text = library.read_text()
    match = re.search(rf"^\.lib {process}\n(.*?)^\.endl {process}", text, re.M | re.S)
    if not match:
        raise SimulationError(f"the kit's library has no section '{process}'")
    body = match.group(1)
    body = body.replace("parameters_res_nom", f"parameters_res_{res}")
    body = body.replace("parameters_cap_nom", f"parameters_cap_{cap}")
    body = body.replace("res_typical__cap_typical", f"res_{RESCAP[res]}__cap_{RESCAP[cap]}")
    body = re.sub(r"^\.include (\S+)", lambda m: f".include {library.parent / m.group(1)}", body, flags=re.M)
    return f"* {process}, res {res}, cap {cap}\n{body}.option seed={seed}\n.temp {temp:g}\n.param vdd={vdd:g}\n"


def kit_cells():
    """The kit's standard cells that the decks use, cut from its SPICE library."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = library.read_text()
    blocks = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise SimulationError(f"{library} has no cell {cell}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"


def project_cells(core=None):
    """The project's leaf cells, for runs outside signoff.

    core is an extracted netlist of dl_core, which then stands in for the
    schematics of dl_core and delay_cell.
    """
    parts = []
    leaves = LEAVES if core is None else [leaf for leaf in LEAVES if leaf not in ("dl_core", "delay_cell")]
    if core is not None:
        core = Path(core)
        if not core.is_file():
            raise SimulationError(f"no extracted core at {core}: run make core-signoff")
        parts.append(core.read_text())
    for leaf in leaves:
        path = ROOT / "cells" / f"{leaf}.spice"
        if not path.is_file():
            raise SimulationError(f"missing cell file {path}")
        parts.append(path.read_text())
    return "\n".join(parts) + kit_cells()


class Setup:
    """Models and cells for one corner and sample, from signoff or made here."""

    def __init__(self, header, netlist, folder, process, seed):
        self.header = header
        self.netlist = netlist
        self.folder = Path(folder)
        self.process = process
        self.seed = seed

    @classmethod
    def from_signoff(cls):
        try:
            header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
            folder = os.environ["SIGNOFF_DIR"]
        except KeyError as missing:
            raise SimulationError(f"signoff variable {missing} is not set") from None
        if "sky130_fd_sc_hd__dfxbp_1" not in netlist:
            netlist += kit_cells()
        return cls(header, netlist, folder, os.environ.get("SIGNOFF_PROCESS", "?"),
                   os.environ.get("SIGNOFF_SEED") or "nominal")

    @classmethod
    def standalone(cls, name, temp, vdd, folder, core=None):
        settings = corner(name)
        header = kit_header(settings["process"], settings["res"], settings["cap"], temp, vdd)
        return cls(header, project_cells(core), folder, settings["process"], "nominal")

    def header_at(self, temp, vdd):
        return retarget(self.header, temp, vdd)


# RUNS

FAILURES = re.compile(r"(^Error|error:|simulation\(s\) aborted|Timestep too small|"
                      r"singular matrix|could not find|unknown subckt|no such vector)", re.I | re.M)


def run(deck, folder, name):
    """Runs one deck in batch mode and returns its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {path}; see {folder / (name + '.log')}")
    bad = FAILURES.search(log)
    if bad:
        raise SimulationError(f"ngspice reported '{bad.group(0)}' on {path}; see {folder / (name + '.log')}")
    return log


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"simulation wrote no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path} has an unreadable line: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"{path} has ragged columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_events(log, nodes):
    """Last values of digital nodes from an eprint table in the log."""
    header = re.search(r"^Time or Step\s*\n((?:\S+\s*\n){%d})" % len(nodes), log, re.M)
    if not header or header.group(1).split() != list(nodes):
        raise SimulationError("the log has no eprint table of " + " ".join(nodes))
    rows = re.findall(r"^\s*([0-9.eE+-]+)((?:\s+[01UXZ][srzu])+)\s*$", log[header.end():], re.M)
    if not rows:
        raise SimulationError("the eprint table has no rows")
    return [state[0] for state in rows[-1][1].split()]
