import json
from pathlib import Path

import pytest

from hutch_pulse import datasheet
from hutch_pulse.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"
VALUES = CASES / "datasheet_values.csv"
TABLE = CASES / "datasheet_table.md"


def line_of(rows):
    return next(line for line in datasheet.LINES if line.rows == rows)


# VALUES

def test_values_read_with_their_points():
    values = datasheet.read_values(VALUES)
    assert len(values) == 19
    hot = next(value for value in values if value.row == "centre_frequency_ss_hot")
    assert (hot.corner, hot.conditions, hot.sample) == ("ss", (("temp", "85"), ("vdd", "1.62")), None)
    assert hot.value == 3.5 and hot.unit == "GHz" and hot.netlist == "schematic"
    samples = [value.sample for value in values if value.row == "trim_accuracy_mismatch"]
    assert samples == [1, 2, 3]
    assert values[-1].row == "counter_bench" and values[-1].unit == ""


def test_cells_follow_the_columns():
    values = datasheet.read_values(VALUES)
    line = line_of(("centre_frequency", "centre_frequency_ss_hot"))
    assert datasheet.cells_of(line, values) == ["4.000 GHz", "3.700 GHz", "4.100 GHz", "3.500 GHz"]
    line = line_of(("amplitude_high", "amplitude_high_stretch", "amplitude_high_ss_hot"))
    assert datasheet.cells_of(line, values)[0] == "150.0 / 250.0 mV"
    line = line_of(("trim_accuracy",))
    assert datasheet.cells_of(line, values) == ["4.020 GHz", "4.010 GHz", "", ""]
    line = line_of(("trim_accuracy_mismatch",))
    assert datasheet.cells_of(line, values)[0] == "3.900 to 4.100 GHz (3 samples)"
    line = line_of(("function_typical", "function", "function_ss_hot"))
    assert datasheet.cells_of(line, values) == ["0", "0", "1", "0"]


def test_value_at_an_unknown_point_stops():
    values = datasheet.read_values(VALUES)
    line = datasheet.Line("trim at the corner's own conditions", ("trim_accuracy",), "{:.3f}")
    with pytest.raises(DatasheetError, match="no column"):
        datasheet.cells_of(line, values)


@pytest.mark.parametrize("text", ["", "tt temp 25", "tt sample", "tt,ss"])
def test_garbled_point_stops(text):
    with pytest.raises(DatasheetError):
        datasheet.parse_where(text)


def test_missing_values_file_stops(tmp_path):
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.read_values(tmp_path / "values.csv")


def test_missing_column_stops(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit\nring_start,tt,4.0,ns\n")
    with pytest.raises(DatasheetError, match="lacks the column netlist"):
        datasheet.read_values(path)


@pytest.mark.parametrize("line", ["ring_start,tt,fast,ns,schematic", "ring_start,tt,4.0,ns",
                                  "ring_start,tt,nan,ns,schematic", ",tt,4.0,ns,schematic",
                                  "ring_start,tt temp,4.0,ns,schematic"])
def test_garbled_value_line_stops(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text() + line + "\n")
    with pytest.raises(DatasheetError, match="line 21"):
        datasheet.read_values(path)


def test_empty_values_file_stops(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="holds no values"):
        datasheet.read_values(path)


# TABLE

def test_table_read():
    rows = datasheet.read_table(TABLE)
    assert len(rows) == 6
    assert rows[2].limit == "at least 3.4, at most 4.6" and rows[2].worst == "3.7" and rows[2].unit == "GHz"
    assert rows[3].about == "Ring start | codes 0 and 31"
    assert rows[4].status == "not measured" and rows[4].worst == ""
    assert datasheet.limit_text(rows[2].limit, rows[2].unit) == "3.4 to 4.6 GHz"


def test_missing_table_stops(tmp_path):
    with pytest.raises(DatasheetError, match="table.md"):
        datasheet.read_table(tmp_path / "table.md")


@pytest.mark.parametrize("line", ["| Ring start | at most 100 | 4 | ns | tt | 2 | 4 |",
                                  "| Ring start | at most 100 | 4 | ns | tt | 2 | 4 | met",
                                  "| Ring start | at most 100 | four | ns | tt | 2 | 4 | met |",
                                  "Ring start at most 100"])
def test_garbled_table_line_stops(tmp_path, line):
    path = tmp_path / "table.md"
    path.write_text(TABLE.read_text() + line + "\n")
    with pytest.raises(DatasheetError, match="line 9"):
        datasheet.read_table(path)


def test_table_without_its_columns_stops(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(TABLE.read_text().replace("| Status |", "| State |", 1))
    with pytest.raises(DatasheetError, match="lacks the column Status"):
        datasheet.read_table(path)


# HELD CODE

def test_code_from_a_row_of_values():
    values = datasheet.read_values(VALUES)
    rows = {"ring_start": ("ring.start_ns", "Ring start")}
    values.append(datasheet.Value("trim_code", "tt", "tt", (), None, 14.0, "", "schematic"))
    rows["trim_code"] = ("tx.code", "Code held")
    assert datasheet.held_codes(values, rows, CASES) == ({"tt": 14}, "values.csv")


def test_code_from_the_tx_logs(tmp_path):
    for folder, point, code in (("tt", "tt", 14), ("ss_temp_85_vdd_1.62", "ss temp=85 vdd=1.62", 24)):
        run = tmp_path / "spec" / "tx" / folder
        run.mkdir(parents=True)
        (run / "header.spice").write_text(f"* {point}\n.lib tt\n")
        (run / "command.log").write_text(f"code = {code}\nsearch counts: 15:100\nfc_ghz = 4.0\n")
    codes, source = datasheet.held_codes(datasheet.read_values(VALUES), {}, tmp_path)
    assert codes == {"tt": 14, "ss temp=85 vdd=1.62": 24}
    assert "command.log" in source


def test_no_code_stops(tmp_path):
    with pytest.raises(DatasheetError, match="no held code"):
        datasheet.held_codes(datasheet.read_values(VALUES), {}, tmp_path)


def test_log_without_one_code_stops(tmp_path):
    run = tmp_path / "spec" / "tx" / "tt"
    run.mkdir(parents=True)
    (run / "header.spice").write_text("* tt\n")
    (run / "command.log").write_text("tx: the ring never started at code 16 (count 0)\n")
    with pytest.raises(DatasheetError, match="code = N"):
        datasheet.held_codes([], {}, tmp_path)


# MODEL

def test_model_without_its_keys_stops(tmp_path):
    (tmp_path / "model.json").write_text('{"corner": "tt", "code": 14}\n')
    with pytest.raises(DatasheetError, match="lacks"):
        datasheet.read_model(tmp_path)


def test_missing_model_stops(tmp_path):
    with pytest.raises(DatasheetError, match="make model"):
        datasheet.read_model(tmp_path / "ss_-40C_1.62V")


def test_model_read(tmp_path):
    summary = {key: 0 for key in datasheet.MODEL_KEYS}
    summary.update(d_ps=[100.0] * 32, fc_n1_ghz=[4.0] * 32, fc_n8_ghz=[4.5] * 32, d_measured_ps={"0": 120.0},
                   records={n: {"fc_ghz": 4.0, "bw_ghz": 7.0, "line_db": 20.0, "ones": 5} for n in ("1", "8")})
    (tmp_path / "model.json").write_text(json.dumps(summary))
    assert datasheet.read_model(tmp_path)["fc_n8_ghz"][31] == 4.5
    summary["fc_n1_ghz"] = [4.0] * 31
    (tmp_path / "model.json").write_text(json.dumps(summary))
    with pytest.raises(DatasheetError, match="fc_n1_ghz"):
        datasheet.read_model(tmp_path)


# RESULTS TABLE

def test_run_without_a_row_of_the_configuration_stops():
    rows = datasheet.read_rows(datasheet.CONFIG)
    with pytest.raises(DatasheetError, match="table.md has no line for row"):
        datasheet.results_table(datasheet.read_values(VALUES), datasheet.read_table(TABLE), rows, {"tt": 14})
