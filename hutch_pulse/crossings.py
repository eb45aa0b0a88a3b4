"""Each block's shortest bench at the crossings of the specification's ranges, outside CI."""

import argparse
import re
import sys
from pathlib import Path

from .spice import ROOT, SimulationError, kit_header, project_cells, run

# CROSSINGS
# Slow and cold at high supply, fast and hot at low supply, and the passives
# against the transistors.
CROSSINGS = {
    "ss_cold_1v98": dict(process="ss", temp=-40, vdd=1.98, res="high", cap="high"),
    "ff_hot_1v62": dict(process="ff", temp=85, vdd=1.62, res="low", cap="low"),
    "ss_rc_low": dict(process="ss", temp=-40, vdd=1.62, res="low", cap="low"),
    "ff_rc_high": dict(process="ff", temp=85, vdd=1.98, res="high", cap="high"),
}

# BENCHES
# The shortest bench of each block, and the blocks it holds.
BENCHES = {
    "delay_cell_delay": "delay_cell",
    "dl_core_ring": "dl_core",
    "pulse_burst": "clk_buf, demux, pgu_sink, pgu_source, pg_cascode",
    "pulse_cascode": "pg_cascode",
    "output_chain": "band_filter, balun",
}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(-?[0-9.]+(?:[eE][+-]?[0-9]+)?|nan|inf)\s*$", re.M)


def deck(bench, header, cells):
    """A block bench with the crossing's models and the project's cells put in after its title."""
    path = ROOT / "benches" / "blocks" / f"{bench}.sp"
    if not path.is_file():
        raise SimulationError(f"no block bench {path}")
    title, body = path.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n{header}\n{cells}\n{body}"


def figures(log):
    found = FIGURE.findall(log)
    if not found:
        raise SimulationError("the bench printed no figure")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--crossing", nargs="+", default=list(CROSSINGS), choices=sorted(CROSSINGS))
    parser.add_argument("--bench", nargs="+", default=list(BENCHES), choices=sorted(BENCHES))
    parser.add_argument("--folder", default=str(ROOT / "build" / "records" / "crossings"))
    args = parser.parse_args(argv)
    failed = 0
    cells = project_cells()
    for name in args.crossing:
        point = CROSSINGS[name]
        header = kit_header(point["process"], point["res"], point["cap"], point["temp"], point["vdd"])
        print(f"== {name}: {point['process']}, {point['temp']} C, {point['vdd']} V, "
              f"res {point['res']}, cap {point['cap']}, schematic")
        for bench in args.bench:
            try:
                log = run(deck(bench, header, cells), Path(args.folder) / name, bench)
                print(f"-- {bench} ({BENCHES[bench]})")
                for figure, value in figures(log):
                    print(f"   {figure} = {value}")
            except SimulationError as error:
                failed += 1
                print(f"-- {bench} ({BENCHES[bench]}) FAILED: {error}")
    if failed:
        print(f"crossings: {failed} bench runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
