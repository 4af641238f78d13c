import pytest

from peakrange import range_rows

LIMITS = """
[[spec]]
name = "p1db_hi"
figure = "sweep.p1db_dbm"
min = 10
at = {range_hi = 1}

[[spec]]
name = "p1db_lo"
figure = "sweep.p1db_dbm"
min = 4
at = {range_hi = 0}

[[spec]]
name = "peak_lv_lo"
figure = "sweep.peak_lv_v"
max = 1.32
at = {range_hi = 0}

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 5
at = {range_hi = [0, 1]}
"""


def run(tmp_path, values, range_hi=0, corner="tt", extra=()):
    (tmp_path / "limits.toml").write_text(LIMITS)
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n" + "".join(
        f"{name},{corner} range_hi={range_hi}.0,{value},x,configured\n" for name, value in values))
    return range_rows.main([str(config), str(table), "--range-hi", str(range_hi), "--bench", "sweep", *extra])


def test_rows_of_the_other_range_are_not_judged(tmp_path, capsys):
    assert run(tmp_path, [("p1db_hi", 7.4), ("p1db_lo", 7.4), ("peak_lv_lo", 1.2)]) == 0
    out = capsys.readouterr().out
    assert "p1db_hi" not in out and "startup" not in out
    assert "p1db_lo, met" in out


@pytest.mark.parametrize("values", [[("p1db_lo", 3.9), ("peak_lv_lo", 1.2)],
                                    [("p1db_lo", 4.1), ("peak_lv_lo", 1.33)]])
def test_a_miss_either_side_fails(tmp_path, values):
    assert run(tmp_path, values) == 1


def test_a_row_without_figure_fails(tmp_path, capsys):
    assert run(tmp_path, [("p1db_lo", 7.4)]) == 1
    assert "peak_lv_lo, no figure" in capsys.readouterr().out


def test_missing_values_fail(tmp_path):
    (tmp_path / "config.toml").write_text("")
    assert range_rows.main([str(tmp_path / "config.toml"), str(tmp_path / "absent.csv"),
                            "--range-hi", "1", "--bench", "sweep"]) == 1


def test_each_corner_asked_for_is_judged(tmp_path, capsys):
    values = [("p1db_lo", 7.4), ("peak_lv_lo", 1.2)]
    assert run(tmp_path, values, corner="slow", extra=("--corner", "slow")) == 0
    assert "slow range_hi=0 p1db_lo, met" in capsys.readouterr().out

    # a corner that the run did not reach gives no figure
    assert run(tmp_path, values, corner="slow", extra=("--corner", "slow", "--corner", "fast")) == 1
    assert "fast range_hi=0 p1db_lo, no figure" in capsys.readouterr().out


def test_a_row_with_both_bounds_fails_on_either(tmp_path):
    limits = '[[spec]]\nname = "error"\nfigure = "sweep.error_db"\nmin = -0.5\nmax = 0.5\n'
    (tmp_path / "config.toml").write_text(limits)
    for low, high, expected in ((-0.6, 0.1, 1), (-0.1, 0.6, 1), (-0.4, 0.4, 0)):
        table = tmp_path / "values.csv"
        table.write_text("row,where,value,unit,netlist\n"
                         f"error,tt range_hi=0.0,{low},dB,configured\nerror,tt range_hi=0.0,{high},dB,configured\n")
        assert range_rows.main([str(tmp_path / "config.toml"), str(table), "--range-hi", "0", "--bench", "sweep"]) == expected
