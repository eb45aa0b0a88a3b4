import pytest

from hutch_pulse import power
from hutch_pulse.spice import SimulationError

TOP = """.subckt hutch_pulse clk vdd vss
xcore a b
+ vdd vss dl_core
xdiv ring div vdd vss prescaler
xclk clk ck cd vdd vss clk_buf
xdemux cd d sh sl vdd vss demux
xu1 b0 b1 e sh sl pgn pgp vdd vss pgu_sink
xu2 b1 b2 e sh sl pgn pgp vdd vss pgu_source
xu3 b2 b3 e sh sl pgn pgp vdd vss pgu_sink
xu4 b3 b4 e sh sl pgn pgp vdd vss pgu_source
xu5 b4 b5 e sh sl pgn pgp vdd vss pgu_sink
xu6 b5 b6 e sh sl pgn pgp vdd vss pgu_source
xu7 b6 b7 e sh sl pgn pgp vdd vss pgu_sink
xu8 b7 b8 e sh sl pgn pgp vdd vss pgu_source
xcas pgn pgp pg nref vdd vss pg_cascode
xfilter pg bin vr vdd vss band_filter
xbalun bin vr nref txp txn gn gn gp gp vdd vss balun
cw_pg pg vss 5f
.ends hutch_pulse
"""


def test_each_instance_gets_its_own_supply_port():
    text, instances = power.split_top(TOP)
    assert instances[0] == "xcore" and instances[-1] == "xbalun" and len(instances) == 15
    assert ".subckt hutch_pulse_split clk vdd vss vdd_xcore vdd_xdiv" in text
    assert "xcore a b vdd_xcore vss dl_core" in text
    assert "xbalun bin vr nref txp txn gn gn gp gp vdd_xbalun vss balun" in text
    assert "cw_pg pg vss 5f" in text
    assert text.rstrip().endswith(".ends hutch_pulse_split")


def test_the_real_top_level_splits():
    text, instances = power.split_top(power.TOP.read_text())
    assert len(instances) == 15
    assert " vdd " not in " ".join(line for line in text.splitlines() if line.lower().startswith("x"))


def test_an_instance_missing_from_the_groups_fails():
    with pytest.raises(SimulationError):
        power.split_top(TOP.replace("xbalun", "xbalun2"))
    with pytest.raises(SimulationError):
        power.split_top(TOP.replace("xdiv ring div vdd vss prescaler", "xdiv ring div vss prescaler"))
    with pytest.raises(SimulationError):
        power.split_top("* nothing here\n")
