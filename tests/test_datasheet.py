import pytest

from conftest import CASES
from peakrange import datasheet
from peakrange.datasheet import DatasheetError, Row

CORNERS = ["tt", "slow", "slow_cold", "fast", "fast_hot"]
ROWS = [
    Row("p1db_hi", "Output P1dB, high range", "sweep.p1db_dbm", "dBm", minimum=10),
    Row("gain_mc", "Gain under mismatch", "hd2.gain_db", "dB", minimum=14, corners=("tt",)),
    Row("hd2_hi", "HD2 at P1dB", "hd2.hd2_dbc", "dBc", maximum=-30, corners=("tt",), stretch=True),
    Row("ampm_hi", "AM-PM", "ampm.ampm_deg", "deg", maximum=8, corners=("tt",)),
    Row("startup", "Settling", "startup.settle_us", "us", maximum=5, ranges=(0, 1)),
    Row("model_p1db", "Model P1dB error", "model.p1db_error_db", "dB", minimum=-0.5, maximum=0.5),
]


def reversed_copy(source, folder):
    lines = source.read_text().splitlines()
    target = folder / "values.csv"
    target.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    return target


def cells(path, range_hi):
    table = datasheet.build_table(ROWS, datasheet.read_values(path), CORNERS, range_hi)
    return {line[0].split("``")[1]: dict(zip(table[0][2:], line[2:])) for line in table[1:]}


# table builder

def test_table_picks_worst_in_either_order(tmp_path):
    path = CASES / "values_small.csv"
    forward = cells(path, 1)
    assert forward == cells(reversed_copy(path, tmp_path), 1)
    assert forward["hd2_hi"]["tt"] == "-29.50 missed (worst of 2)"
    assert forward["gain_mc"]["tt"] == "19.00 (worst of 2)"


def test_table_marks_missed_missing_and_unspecified():
    high = cells(CASES / "values_small.csv", 1)
    assert high["p1db_hi"]["slow"] == "8.92 missed"
    assert high["p1db_hi"]["fast"] == "15.67"
    assert high["p1db_hi"]["slow_cold"] == "not run"
    assert high["ampm_hi"]["slow"] == "n/a"
    assert high["model_p1db"]["slow"] == "-0.70 missed"
    assert high["model_p1db"]["fast"] == "not run"
    assert high["startup"]["tt"] == "0.383"
    low = cells(CASES / "values_small.csv", 0)
    assert list(low) == ["startup"]
    assert low["startup"]["tt"] == "0.418"
    assert low["startup"]["slow"] == "not run"


def test_two_sided_worst_in_either_order():
    row = ROWS[-1]
    assert row.worst([0.2, -0.4]) == row.worst([-0.4, 0.2]) == -0.4
    assert row.worst([0.45, -0.1]) == row.worst([-0.1, 0.45]) == 0.45


def test_unknown_row_is_refused(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\np1db_typical,tt range_hi=1,13.1,dBm,configured\n")
    with pytest.raises(DatasheetError):
        datasheet.build_table(ROWS, datasheet.read_values(path), CORNERS, 1)


# garbled values.csv

GOOD_LINE = "p1db_hi,tt range_hi=1,13.0904,dBm,configured"


@pytest.mark.parametrize("text", [
    "row,where,value,unit\n" + GOOD_LINE,
    "row,where,value,unit,netlist\np1db_hi,tt range_hi=1,13.0904,dBm\n",
    "row,where,value,unit,netlist\np1db_hi,tt range_hi=1,,dBm,configured\n",
    "row,where,value,unit,netlist\np1db_hi,tt range_hi=2,13.0904,dBm,configured\n",
    "row,where,value,unit,netlist\np1db_hi,tt range_hi=1 sample,13.0904,dBm,configured\n",
    f"row,where,value,unit,netlist\n{GOOD_LINE}\n{GOOD_LINE}\n",
])
def test_garbled_values_raise(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_garbled_case_file_raises():
    with pytest.raises(DatasheetError):
        datasheet.read_values(CASES / "values_garbled.csv")


# model curve

def test_model_curve_reads_both_views():
    curves = datasheet.read_model_curve(CASES / "model_curve.csv")
    assert set(curves) == {"model", "extracted"}
    assert list(curves["model"]["pavail_dbm"]) == [-25.0, -13.0, -11.0, -9.0, -7.0, -5.0]


@pytest.mark.parametrize("column", datasheet.MODEL_COLUMNS)
def test_model_curve_missing_column_raises(tmp_path, column):
    lines = (CASES / "model_curve.csv").read_text().splitlines()
    position = lines[1].split(",").index(column)
    cut = [",".join(part for index, part in enumerate(line.split(",")) if index != position) for line in lines[1:]]
    path = tmp_path / "model_curve.csv"
    path.write_text("\n".join(cut) + "\n")
    with pytest.raises(DatasheetError):
        datasheet.read_model_curve(path)
