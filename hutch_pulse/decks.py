"""ngspice decks of the trim search and of the whole transmitter."""

from .spice import COUNTER_LIBRARY, ROOT, SimulationError

CLOCK_PERIOD = 10e-9        # 100 MHz PRF
WINDOW_CYCLES = 24          # counter gate, clk cycles (as in rtl/hp_counter.sv)
COUNTER_START = 1           # clk cycles from reset release to the gate
COUNTER_DRAIN = 4           # clk cycles from the gate closing to the read
RESET_RELEASE = 2e-9        # the gate opens 3 clk cycles later, long after the ring starts
TEST_RISE = 1e-9            # test raised after the operating point, in normal mode
EDGE = 50e-12               # clock and data edges
SOURCE_OHMS = 50
PAD_FARADS = 300e-15        # pad and ESD capacitance at txp and txn
LOAD_OHMS = 50
MAX_STEP = 5e-12            # whole macro
# 20 ps costs 0.78 of the CPU time of 10 ps; the search deck's tolerances and
# their error against 2 ps are given beside its options.
SEARCH_STEP = 20e-12


def _bits(code):
    if not 0 <= code <= 31:
        raise SimulationError(f"code {code} lies outside 0 to 31")
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def _static(name, node, level, vdd):
    return f"v{name} {node}_src 0 {level * vdd:g}\nr{name} {node}_src {node} 1k\n"


def _codes(code, vdd):
    return "".join(_static(f"code{4 - i}", f"code{4 - i}", bit, vdd) for i, bit in enumerate(_bits(code)))


def count_time():
    """Transient length of one search step."""
    # two clk edges of reset synchronizer, then one edge per tick up to the read
    cycles = 3 + COUNTER_START + WINDOW_CYCLES + COUNTER_DRAIN
    return RESET_RELEASE + cycles * CLOCK_PERIOD


def search_step(header, netlist, code, vdd, record=None):
    """One step of the trim search: dl_core, the prescaler and the counter in test mode."""
    if not COUNTER_LIBRARY.is_file():
        raise SimulationError(f"the counter model {COUNTER_LIBRARY} is not built (make counter)")
    stop = count_time()
    bit = " ".join(f"c{n}" for n in range(8, -1, -1))
    return f"""* hutch_pulse trim search step at code {code}
{header}
{netlist}
.include {ROOT / 'cells' / 'prescaler.spice'}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd:g}
iref vdd iref 20u

* CONTROLS
{_codes(code, vdd)}vtest test_src 0 pwl(0 0 {TEST_RISE:g} 0 {TEST_RISE + 100e-12:g} {vdd:g})
rtest test_src test 1k

* CLOCK
vclk clk 0 pulse(0 {vdd:g} {CLOCK_PERIOD / 2:g} {EDGE:g} {EDGE:g} {CLOCK_PERIOD / 2 - EDGE:g} {CLOCK_PERIOD:g})
rck clk ck_line {SOURCE_OHMS}

* DUT
xcore ck_line test code4 code3 code2 code1 code0 iref b0 b1 b2 b3 b4 b5 b6 b7 b8 ring_out nref vdd 0 dl_core
xdiv ring_out div_out vdd 0 prescaler

* COUNTER
vrst rst 0 pwl(0 {vdd:g} {RESET_RELEASE:g} {vdd:g} {RESET_RELEASE + 100e-12:g} 0)
abridge [rst clk div_out] [drst dclk ddiv] bridge
.model bridge adc_bridge in_low={0.4 * vdd:g} in_high={0.6 * vdd:g} rise_delay=1p fall_delay=1p
acount [drst dclk ddiv] [done {bit}] null counter
.model counter d_cosim simulation="{COUNTER_LIBRARY}"

* ngspice tightens trtol to xtrtol (1) whenever an XSPICE element is present,
* which triples the time points of the ring. The bridges and the counter hold
* no integration state, so the normal trtol of 7 is restored.
.option xtrtol=7
* Looser absolute tolerances cut the Newton iterations and the time points.
* Against 2 ps steps the ring reads 1.97 % slow at tt, 1.75 % at ss and 2.61 %
* at ff (code 15, 25 C, 1.8 V); K is taken on this deck at tt.
.option vntol=1e-3 abstol=1e-9 chgtol=4e-14

.save v(div_out)
.tran 10p {stop:g} 0 {SEARCH_STEP:g}
.control
run
eprint done {bit}
{f"set wr_singlescale{chr(10)}set wr_vecnames{chr(10)}wrdata {record} v(div_out)" if record else ""}
.endc
.end
"""


def transmit(header, netlist, code, vdd, monocycles, data, output, warmup=1):
    """The whole macro sending data, one symbol per clock cycle after warm-up cycles."""
    if not 1 <= monocycles <= 8:
        raise SimulationError(f"N = {monocycles} lies outside 1 to 8")
    bits = [data[0]] * warmup + list(data)
    stop = (len(bits) + 0.5) * CLOCK_PERIOD
    first = CLOCK_PERIOD / 2

    # data changes in the middle of each clock-low half
    points = [f"0 {bits[0] * vdd:g}"]
    for index in range(1, len(bits)):
        change = first + (index - 0.25) * CLOCK_PERIOD
        points.append(f"{change:g} {bits[index - 1] * vdd:g}")
        points.append(f"{change + EDGE:g} {bits[index] * vdd:g}")
    data_source = " ".join(points)

    enables = "".join(_static(f"en{k}", f"en{k}", int(k <= monocycles), vdd) for k in range(1, 9))
    return f"""* hutch_pulse transmitting, code {code}, N = {monocycles}
{header}
{netlist}
.include {ROOT / 'cells' / 'prescaler.spice'}
.include {ROOT / 'cells' / 'hutch_pulse.spice'}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd:g}
iref vdd iref 20u

* CONTROLS
{_codes(code, vdd)}{enables}vtest test 0 0

* CLOCK AND DATA
vclk clk_src 0 pulse(0 {vdd:g} {first:g} {EDGE:g} {EDGE:g} {CLOCK_PERIOD / 2 - EDGE:g} {CLOCK_PERIOD:g})
rclk clk_src clk {SOURCE_OHMS}
vdata data_src 0 pwl({data_source})
rdata data_src data {SOURCE_OHMS}

* DUT
xtx clk data en8 en7 en6 en5 en4 en3 en2 en1 code4 code3 code2 code1 code0 test iref div_out txp txn vdd 0 hutch_pulse

* LOADS
cpadp txp 0 {PAD_FARADS:g}
rloadp txp 0 {LOAD_OHMS}
cpadn txn 0 {PAD_FARADS:g}
rloadn txn 0 {LOAD_OHMS}

* f_c moves by 0.04 % and the amplitudes by 0.01 mV against the default tolerances (tt)
.option vntol=1e-4 abstol=1e-10

.save v(txp) v(txn) i(vdd)
.tran 1p {stop:g} 0 {MAX_STEP:g}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {output} v(txp) v(txn) i(vdd)
.endc
.end
"""


def symbol_starts(count, warmup=1):
    """Rising clock edges of the measured symbols."""
    return [CLOCK_PERIOD / 2 + (warmup + k) * CLOCK_PERIOD for k in range(count)]
