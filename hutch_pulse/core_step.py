"""Test-mode ring frequency step of the drawn core around the trim target."""

import argparse
import os
import re
import sys
from pathlib import Path

from . import search
from .spice import ROOT, Setup, SimulationError, run

TEMP = 25
VDD = 1.8
TEST_AT = 1e-9
FIRST_RISE = 2               # ring_out edges after test, skipping the start-up
LAST_RISE = 6
TAP_LOAD = 25e-15            # unit tap gates and wire on each of b0..b8


def deck(header, netlist, code, vdd):
    bits = [(code >> bit) & 1 for bit in range(search.BITS)]
    codes = "\n".join(
        f"vcode{bit} code{bit}_src 0 {level * vdd:g}\nrcode{bit} code{bit}_src code{bit} 1k"
        for bit, level in enumerate(bits))
    loads = "\n".join(f"cb{tap} b{tap} 0 {TAP_LOAD:g}" for tap in range(9))
    stop = TEST_AT + 45e-9
    return f"""dl_core test-mode ring at code {code}
{header}
{netlist}
.include {ROOT}/cells/prescaler.spice

* DUT
xcore ck_line test code4 code3 code2 code1 code0 iref b0 b1 b2 b3 b4 b5 b6 b7 b8 ring_out nref vdd 0 dl_core

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd:g}
iref vdd iref 20u

* CONTROLS
* the clock input rests low, so the line holds one state until test rises
vck ck_src 0 0
rck ck_src ck_line 50
{codes}
vtest test_src 0 pwl(0 0 {TEST_AT:g} 0 {TEST_AT + 100e-12:g} {vdd:g})
rtest test_src test 1k

* LOADS
{loads}
xdiv ring_out div_out vdd 0 prescaler

.save v(ring_out)
.control
tran 5p {stop:g}
meas tran first when v(ring_out)={vdd / 2:g} rise={FIRST_RISE} td={TEST_AT:g}
meas tran last when v(ring_out)={vdd / 2:g} rise={LAST_RISE} td={TEST_AT:g}
let ring_mhz = {LAST_RISE - FIRST_RISE}/(last-first)*1e-6
echo "ring_mhz = $&ring_mhz"
.endc
.end
"""


def ring_mhz(setup, code, vdd):
    log = run(deck(setup.header, setup.netlist, code, vdd), setup.folder / "core_step", f"code{code:02d}")
    found = re.findall(r"^ring_mhz = ([0-9.eE+-]+)\s*$", log, re.M)
    if len(found) != 1:
        raise SimulationError(f"no ring frequency at code {code}: the ring did not run {LAST_RISE} periods")
    return float(found[0])


def step(setup, vdd):
    """Code nearest the target, the ring frequency at each code run, and the larger step.

    As in the trim search, f_c is predicted as K at the code and ring, times
    the ring.
    """
    frequencies = {}

    def predict(code):
        frequencies[code] = ring_mhz(setup, code, vdd)
        return search.k_at(code, frequencies[code] * 1e6) * frequencies[code] * 1e6

    pick, _ = search.search_on_prediction(predict)
    target = search.TARGET_GHZ * 1e3 / search.k_at(pick, frequencies[pick] * 1e6)
    for code in (pick - 1, pick + 1):
        if 0 <= code < 1 << search.BITS and code not in frequencies:
            frequencies[code] = ring_mhz(setup, code, vdd)
    steps = [abs(frequencies[code] / frequencies[pick] - 1) * 100
             for code in (pick - 1, pick + 1) if code in frequencies]
    return pick, target, frequencies, max(steps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run outside signoff on the schematic at this corner")
    parser.add_argument("--folder", default=str(ROOT / "build" / "core_step"))
    args = parser.parse_args(argv)
    try:
        if args.corner:
            setup = Setup.standalone(args.corner, TEMP, VDD, Path(args.folder))
            setup.header = setup.header_at(TEMP, VDD)
        else:
            setup = Setup.from_signoff()
        pick, target, frequencies, worst = step(setup, float(os.environ.get("SIGNOFF_VDD", VDD)))
    except SimulationError as error:
        print(f"core_step: {error}", file=sys.stderr)
        return 1
    for code in sorted(frequencies):
        print(f"code {code:2d}: ring {frequencies[code]:.2f} MHz")
    print(f"ring for 4.0 GHz at code {pick} = {target:.2f} MHz, nearest code = {pick}")
    print(f"code = {pick}")
    print(f"step_pct = {worst:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
