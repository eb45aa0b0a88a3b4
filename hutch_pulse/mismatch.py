"""f_c of the one-monocycle pulse with mismatch drawn in one block at a time, outside CI."""

import argparse
import re
import sys
from pathlib import Path

from . import measure, trim
from .spice import LEAVES, ROOT, Setup, SimulationError, kit_header, project_cells

# BLOCKS
# Leaves that draw mismatch together; every other leaf is held at its nominal
# devices. Each device still makes its draw, so a drawn device keeps the value
# that it has when every block draws.
GROUPS = {
    "core": ["dl_core", "delay_cell"],
    "units": ["pgu_sink", "pgu_source"],
    "clock": ["clk_buf", "demux"],
    "output": [leaf for leaf in LEAVES if leaf not in
               ("dl_core", "delay_cell", "pgu_sink", "pgu_source", "clk_buf", "demux")],
}


def quieted(netlist, leaves):
    """The netlist with mismatch_factor set to 0 inside the given subcircuits."""
    for leaf in leaves:
        netlist, found = re.subn(rf"^(\.subckt {leaf} .*(?:\n\+.*)*)$", r"\1\n.param mismatch_factor=0",
                                 netlist, count=1, flags=re.M)
        if not found:
            raise SimulationError(f"the netlist has no subcircuit {leaf}")
    return netlist


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=5, help="sample seed, as signoff numbers them (1 to 8)")
    parser.add_argument("--code", type=int, required=True)
    parser.add_argument("--folder", default=str(ROOT / "build" / "records" / "mismatch"))
    parser.add_argument("--core", help="extracted dl_core netlist in place of the schematic")
    args = parser.parse_args(argv)
    cells = project_cells(args.core)
    leaves = LEAVES if args.core is None else [leaf for leaf in LEAVES if leaf != "delay_cell"]
    groups = {name: [leaf for leaf in group if leaf in leaves] for name, group in GROUPS.items()}
    header = kit_header("tt_mm", "nom", "nom", trim.TEMP, trim.VDD, seed=args.seed)
    cases = {"none": leaves, "all": [], **{name: [leaf for leaf in leaves if leaf not in group]
                                          for name, group in groups.items()}}
    view = "extracted core" if args.core else "schematic"
    print(f"tt, {trim.TEMP} C, {trim.VDD} V, code {args.code}, seed {args.seed}, {view}")
    print("drawn in  fc_ghz")
    try:
        for name, quiet in cases.items():
            setup = Setup(header, quieted(cells, quiet), Path(args.folder) / f"seed{args.seed}_{name}",
                          "tt", str(args.seed))
            print(f"{name:9s} {trim.centre_frequency(setup, args.code):.4f}", flush=True)
    except (SimulationError, measure.MeasurementError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
