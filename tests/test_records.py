import pytest

from hutch_pulse import records
from hutch_pulse.spice import SimulationError


def sweep_log(codes, d_ps=100.0):
    lines = []
    for code in codes:
        values = {"code": code, "d_ps": d_ps + code, "window1_ps": 2 * code, "window2_ps": 3 * code,
                  "departure_pct": 0.5, "ring_mhz": 400 + code}
        lines += [f"sweep_{name} = {values[name]}" for name in records.SWEEP_FIGURES]
    return "\n".join(lines) + "\n"


def test_sweep_rows_follow_the_codes():
    rows = records.read_sweep(sweep_log([0, 15, 31]), [0, 15, 31])
    assert [row["code"] for row in rows] == [0, 15, 31]
    assert rows[1]["d_ps"] == pytest.approx(115.0)
    assert rows[2]["window1_ps"] == pytest.approx(62.0)
    assert rows[2]["ring_mhz"] == pytest.approx(431.0)


def test_missing_code_fails():
    with pytest.raises(SimulationError, match="2 of 3"):
        records.read_sweep(sweep_log([0, 15]), [0, 15, 31])


def test_codes_out_of_order_fail():
    with pytest.raises(SimulationError, match="order"):
        records.read_sweep(sweep_log([15, 0]), [0, 15])


def test_garbled_value_fails():
    with pytest.raises(SimulationError, match="unreadable d_ps"):
        records.read_sweep(sweep_log([0]).replace("sweep_d_ps = 100.0", "sweep_d_ps = 1o0"), [0])


def test_sweep_deck_runs_the_extracted_core(tmp_path):
    core = tmp_path / "dl_core.spice"
    core.write_text(".subckt dl_core ck_line vdd vss\n* extracted by Magic\n.ends dl_core\n")
    deck = records.sweep_deck("* header", [3, 4], core)
    assert "* extracted by Magic" in deck
    assert ".subckt delay_cell" not in deck
    assert "foreach value 3 4\n" in deck


def test_schematic_sweep_deck_keeps_the_cells():
    deck = records.sweep_deck("* header", [0])
    assert ".subckt delay_cell" in deck
    assert "extracted by Magic" not in deck


def test_missing_core_fails(tmp_path):
    with pytest.raises(SimulationError, match="no extracted core"):
        records.sweep_deck("* header", [0], tmp_path / "dl_core.spice")
