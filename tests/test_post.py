import re

import numpy as np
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
    # the common-mode two-port against gnd_pa, 0.2 x 0.3 - 0.001 x 1, over 0.2 x 0.3 - 0.001 x 2 against the board
    assert values["delta_max"] == pytest.approx(0.059, rel=1e-4)
    assert values["s11_max_db"] == pytest.approx(-20.0, abs=1e-3)
    # S11 S22 - S12 S21 = 0.05 - 0.5 with the tie to gnd_pa
    assert values["k_min_tie"] == pytest.approx((1 - 0.01 - 0.25 + 0.45 ** 2) / (2 * 0.5), rel=1e-4)
    assert values["delta_max_tie"] == pytest.approx(0.45, rel=1e-4)
    assert values["s11_max_db_tie"] == pytest.approx(-20.0, abs=1e-3)
    # S11 S22 - S12 S21 = 0.05 - 0.2 with the 100 ohm tie on gnd_tx
    assert values["k_min_tie_tx"] == pytest.approx((1 - 0.01 - 0.25 + 0.15 ** 2) / (2 * 0.2), rel=1e-4)
    assert values["delta_max_tie_tx"] == pytest.approx(0.15, rel=1e-4)


def test_missing_tie_run_gives_no_tie_figure(tmp_path, capsys):
    generate.stability_raws(tmp_path)
    (tmp_path / "stability_tie_vss_cm.raw").unlink()
    assert post.main(["stability", str(tmp_path)]) == 1
    values = figures(capsys.readouterr().out)
    assert "k_min" in values
    assert "k_min_tie" not in values


def test_missing_gnd_tx_tie_run_fails(tmp_path, capsys):
    generate.stability_raws(tmp_path)
    (tmp_path / "stability_tie_tx_r_band.raw").unlink()
    assert post.main(["stability", str(tmp_path)]) == 1
    values = figures(capsys.readouterr().out)
    assert "k_min_tie" in values
    assert "k_min_tie_tx" not in values


# common-mode kick

def test_ring_time_follows_the_decay(tmp_path, capsys):
    generate.kick_raws(tmp_path)
    assert post.cmkick(tmp_path, ring=30e-9) == 0
    values = figures(capsys.readouterr().out)
    # under 10 % of the first crest after about ln(10) time constants
    assert 0.9 < values["cm_ring_ns"] < 1.3
    assert values["cm_late_pct"] < 0.01
    # the first crest, a quarter of a 3 GHz cycle after the kick
    assert values["cm_kick_mv"] == pytest.approx(70 * np.exp(-83.3e-12 / 0.5e-9), rel=0.05)


@pytest.mark.parametrize("decays", [(3e-9, 0.5e-9, 0.5e-9), (0.5e-9, 0.5e-9, 3e-9)])
def test_the_slowest_kick_sets_the_figures(tmp_path, capsys, decays):
    generate.kick_raws(tmp_path, decays_s=decays)
    assert post.cmkick(tmp_path, ring=30e-9) == 0
    values = figures(capsys.readouterr().out)
    assert 6.0 < values["cm_ring_ns"] < 7.5
    # exp(-10 / 3) of the crest is left after 10 ns
    assert 2.0 < values["cm_late_pct"] < 4.0


def test_a_growing_mode_fails_though_the_kick_decays(tmp_path, capsys):
    generate.kick_raws(tmp_path, growth_s=25e-9)
    assert post.cmkick(tmp_path, ring=30e-9) == 0
    values = figures(capsys.readouterr().out)
    assert values["cm_late_pct"] > 2


def test_missing_kick_gives_no_figure(tmp_path, capsys):
    generate.kick_raws(tmp_path, kicks=(10e-9, 40e-9))
    assert post.main(["cmkick", str(tmp_path)]) == 1
    assert "cm_ring_ns" not in figures(capsys.readouterr().out)


# AM-PM from the small-signal level

def test_ampm_reads_from_the_second_level(tmp_path, capsys):
    generate.ampm_raws(tmp_path)
    assert post.ampm(tmp_path) == 0
    values = figures(capsys.readouterr().out)
    # Rapp curve: P1dB falls between -6 and -3 dBm, where the phase runs 1 to 0 degrees,
    # so the excursion from the -40 dBm level is the 6 degrees at -15 dBm
    assert values["ampm_deg"] == pytest.approx(6.0, abs=0.05)
    assert values["ampm_ref_deg"] == pytest.approx(12.0, abs=0.1)
    assert values["ampm_ratio"] == pytest.approx(0.5, abs=0.01)
    assert values["tank_linearizer_ghz"] == pytest.approx(2.45, abs=0.01)
    assert values["tank_reference_ghz"] == pytest.approx(2.60, abs=0.01)


def test_ampm_refuses_a_first_level_that_is_not_small_signal(tmp_path, capsys):
    generate.ampm_raws(tmp_path, reference_scale=8.0)
    assert post.main(["ampm", str(tmp_path)]) == 1
    assert "not small signal" in capsys.readouterr().out


@pytest.mark.parametrize("level", [2, 5])
def test_ampm_refuses_a_level_that_has_not_settled(tmp_path, capsys, level):
    generate.ampm_raws(tmp_path, drift_level=level)
    assert post.main(["ampm", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "moved" in out and "ampm_deg" not in figures(out)


def test_ampm_refuses_a_short_level(tmp_path, capsys):
    generate.ampm_raws(tmp_path, hold=45e-9)
    assert post.main(["ampm", str(tmp_path)]) == 1
    assert "too short" in capsys.readouterr().out
