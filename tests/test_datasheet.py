import dataclasses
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


# STRETCH ROW AND THE LOWEST AMPLITUDE

AMPLITUDE_LINE = ("amplitude_high", "amplitude_high_stretch", "amplitude_high_ss_hot")


def hot_amplitude(value):
    return datasheet.Value("amplitude_high_ss_hot", datasheet.HOT, "ss", (("temp", "85"), ("vdd", "1.62")), None,
                           value, "mV", "schematic")


def stretch_values():
    """The case values with the stretch row beside amplitude_high, as signoff writes it."""
    values = datasheet.read_values(VALUES)
    return values + [dataclasses.replace(value, row="amplitude_high_stretch") for value in values
                     if value.row == "amplitude_high"]


def stretch_entry():
    return next(entry for entry in datasheet.read_table(TABLE) if "(stretch)" in entry.status)


def test_stretch_status_names_where_it_is_judged_and_missed():
    values = stretch_values() + [hot_amplitude(105.2), hot_amplitude(160.8)]
    text = datasheet.stretch_status("amplitude_high_stretch", stretch_entry(), line_of(AMPLITUDE_LINE), values)
    assert text.startswith("met at tt, missed at 85 C and 1.62 V: 105.2 mV at ss, 82.7 mV at ff (")
    assert text.endswith(", at tt not run there on the present design")
    assert "(stretch)" not in text


def test_stretch_status_keeps_a_hot_figure_that_reaches_it_apart():
    values = stretch_values() + [hot_amplitude(130.0)]
    text = datasheet.stretch_status("amplitude_high_stretch", stretch_entry(), line_of(AMPLITUDE_LINE), values)
    assert "reached at 85 C and 1.62 V: 130.0 mV at ss, missed at 85 C and 1.62 V: 82.7 mV at ff" in text


def test_stretch_row_without_values_stops():
    values = datasheet.read_values(VALUES)
    with pytest.raises(DatasheetError, match="no value of stretch row"):
        datasheet.stretch_status("amplitude_high_stretch", stretch_entry(), line_of(AMPLITUDE_LINE), values)


def test_stretch_row_without_a_lower_limit_stops():
    entry = dataclasses.replace(stretch_entry(), limit="at most 120")
    with pytest.raises(DatasheetError, match="no lower limit"):
        datasheet.stretch_status("amplitude_high_stretch", entry, line_of(AMPLITUDE_LINE), stretch_values())


def test_corners_text_gives_the_lowest_amplitude_against_the_limit(tmp_path):
    rows = datasheet.read_rows(datasheet.CONFIG)
    path = tmp_path / "table.md"
    lines = [f"| {rows[name][1]} | at least 80 | {worst} | mV | ss | {worst} | 238 | met on the schematic |"
             for name, worst in (("amplitude_high", "123.2"), ("amplitude_high_ss_hot", "105.2"))]
    path.write_text(TABLE.read_text() + "\n".join(lines) + "\n")
    text = datasheet.corners_text(datasheet.read_table(path), rows)
    assert "at ss at 85 C and 1.62 V, the weakest bias of the balun" in text
    assert "ff, 85 C and 1.62 V (82.7 mV, " in text and "3 % over the specification's 80 mV" in text
    with pytest.raises(DatasheetError, match="table.md has no line for row amplitude_high"):
        datasheet.corners_text(datasheet.read_table(TABLE), rows)


def test_run_below_the_typed_in_lowest_amplitude_stops(tmp_path):
    rows = datasheet.read_rows(datasheet.CONFIG)
    lines = [f"| {rows[name][1]} | at least 80 | {worst} | mV | ss | {worst} | 238 | met on the schematic |"
             for name, worst in (("amplitude_high", "123.2"), ("amplitude_high_ss_hot", "81.0"))]
    path = tmp_path / "table.md"
    path.write_text(TABLE.read_text() + "\n".join(lines) + "\n")
    with pytest.raises(DatasheetError, match="amplitude_high_ss_hot gives 81.0"):
        datasheet.corners_text(datasheet.read_table(path), rows)
