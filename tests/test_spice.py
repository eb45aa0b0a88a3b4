import pytest

from hutch_pulse import spice

HEADER = """* tt
.include /models/a.spice
.option seed=1
.temp 27
.param vdd=1.8
"""

EPRINT = """No. of Data Rows : 15905
**** Results Data ****
Time or Step
done
c1
c0
0.000000000e+00    0s    0s    0s
6.410360000e-07    1s    1s    0s
**** Messages ****
"""


def test_retarget_replaces_temperature_and_supply():
    text = spice.retarget(HEADER, 25, 1.62)
    assert ".temp 25\n" in text and ".param vdd=1.62\n" in text
    assert ".temp 27" not in text and "vdd=1.8" not in text


def test_retarget_without_temperature_fails():
    with pytest.raises(spice.SimulationError, match="temp"):
        spice.retarget(HEADER.replace(".temp 27\n", ""), 25, 1.8)


def test_unknown_corner_fails():
    with pytest.raises(spice.SimulationError, match="nokit"):
        spice.corner("nokit")


def test_events_give_the_last_row():
    assert spice.read_events(EPRINT, ["done", "c1", "c0"]) == ["1", "1", "0"]


def test_events_missing_fail():
    with pytest.raises(spice.SimulationError, match="eprint"):
        spice.read_events("no table here", ["done"])
    with pytest.raises(spice.SimulationError, match="eprint"):
        spice.read_events(EPRINT, ["done", "c2", "c0"])


def test_table_reads_and_garbled_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-12 2\n 2e-12 3\n")
    table = spice.read_table(good)
    assert list(table["v(a)"]) == [1, 2, 3]

    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 1\n 1e-12 x\n 2e-12 3\n")
    with pytest.raises(spice.SimulationError, match="unreadable"):
        spice.read_table(bad)
    with pytest.raises(spice.SimulationError, match="no"):
        spice.read_table(tmp_path / "absent.txt")


def test_kit_header_uses_the_passive_corner():
    text = spice.kit_header("ss", "high", "high", -40, 1.62)
    assert "parameters_res_high" in text and "res_high__cap_high" in text
    assert ".temp -40" in text
