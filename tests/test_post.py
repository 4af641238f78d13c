import re

import pytest

import generate
from peakrange import post


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# stability and its tie cases

def test_tie_figures_follow_the_worst_tie(tmp_path, capsys):
    generate.stability_raws(tmp_path)
    assert post.stability(tmp_path) == 0
    values = figures(capsys.readouterr().out)
    assert values["k_min"] > 1
    # the common-mode two-port's, 0.2 x 0.3 - 0.001 x 2
    assert values["delta_max"] == pytest.approx(0.058, rel=1e-4)
    assert values["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)
    # S11 S22 - S12 S21 = 0.05 - 0.5 with the tie to gnd_pa
    assert values["k_min_tie"] == pytest.approx((1 - 0.01 - 0.25 + 0.45 ** 2) / (2 * 0.5), rel=1e-4)
    assert values["delta_max_tie"] == pytest.approx(0.45, rel=1e-4)
    assert values["s11_max_db_tie"] == pytest.approx(-20.0, abs=1e-3)


def test_missing_tie_run_gives_no_tie_figure(tmp_path, capsys):
    generate.stability_raws(tmp_path)
    (tmp_path / "stability_tie_vss_cm.raw").unlink()
    assert post.main(["stability", str(tmp_path)]) == 1
    values = figures(capsys.readouterr().out)
    assert "k_min" in values
    assert "k_min_tie" not in values
