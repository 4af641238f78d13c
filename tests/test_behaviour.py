import re
import shutil

import numpy as np
import pytest

from conftest import CASES
from peakrange import behaviour, model_sweep, rf

ROOT = CASES.parent.parent
OSDI = ROOT / "build" / "model" / "peakrange_pa_model.osdi"
STAGE_A = {"g": 5.0, "e": 1.2, "knee": 0.3, "vsat": 3.0, "p": 2.0, "c1": 8.0, "c2": -3.0, "c3": 0.0, "xp": 0.8}
STAGE_B = {"g": 3.0, "e": 1.05, "knee": 0.05, "vsat": 1.2, "p": 3.5, "c1": -4.0, "c2": 6.0, "c3": 0.0, "xp": 0.2}
# a driver-like phase that rises, dips and rises again over the levels
STAGE_C = {"g": 11.0, "e": 1.1, "knee": 0.1, "vsat": 2.5, "p": 1.5, "c1": 40.0, "c2": -110.0, "c3": 80.0, "xp": 0.1}


def case():
    return model_sweep.load(CASES / "model_parameters.json")


def stage_levels(truth, count=10):
    """Input amplitudes from 20 dB below the stage's 1 dB compression to 5 dB past it."""
    gain = {key: truth[key] for key in ("g", "e", "knee", "vsat", "p")}
    probe = np.geomspace(1e-4, 100, 20000)
    gain_db = 20 * np.log10(behaviour.stage_gain(probe, **gain))
    compressed = probe[np.argmax(gain_db < gain_db[0] - 1)]
    x = compressed * 10 ** (np.linspace(-20, 5, count) / 20)
    return x, x * behaviour.stage_gain(x, **gain), behaviour.stage_phase(x, truth["c1"], truth["c2"], truth["c3"], truth["xp"])


# stage fit

@pytest.mark.parametrize("truth", [STAGE_A, STAGE_B, STAGE_C])
def test_fit_recovers_stage(truth):
    x, y, phase = stage_levels(truth)
    fit = behaviour.fit_stage(x, y, phase + 25.0)
    for key, value in truth.items():
        expected = pytest.approx(value, rel=0.01) if value else pytest.approx(0.0, abs=0.01)
        assert fit[key] == expected, key
    assert fit["gain_rms_db"] < 1e-3
    assert fit["phase_rms_deg"] < 1e-2


def test_fit_follows_doubled_output():
    x, y, phase = stage_levels(STAGE_A)
    once = behaviour.fit_stage(x, y, phase)
    twice = behaviour.fit_stage(x, 2 * y, phase)
    assert twice["g"] == pytest.approx(2 * once["g"], rel=0.01)
    assert twice["vsat"] == pytest.approx(2 * once["vsat"], rel=0.01)
    assert twice["e"] == pytest.approx(once["e"], rel=0.01)


def test_fit_refuses_garbled_and_short():
    x, y, phase = stage_levels(STAGE_A)
    broken = y.copy()
    broken[3] = np.nan
    for arguments in ((x, broken, phase), (x[::-1], y[::-1], phase[::-1]), (x, -y, phase),
                      (x, y[:-1], phase), (x, y, phase[:-2]), (x[:5], y[:5], phase[:5])):
        with pytest.raises(behaviour.FitError):
            behaviour.fit_stage(*arguments)


def test_fit_current():
    x = np.linspace(0, 1.2, 9)
    fit = behaviour.fit_current(x, 8e-3 + 2e-2 * x + 5e-3 * x * x)
    assert (fit["i0"], fit["i1"], fit["i2"]) == pytest.approx((8e-3, 2e-2, 5e-3), rel=1e-3)
    knee = behaviour.current(x, 6e-3, 3e-2, -2e-3, 0.25)
    fit = behaviour.fit_current(x, knee)
    assert behaviour.current(x, fit["i0"], fit["i1"], fit["i2"], fit["k"]) == pytest.approx(knee, abs=2e-5)
    assert fit["i0"] == pytest.approx(6e-3, abs=2e-4)
    assert behaviour.fit_current(x, 2 * knee)["i1"] == pytest.approx(2 * fit["i1"], rel=1e-6)
    with pytest.raises(behaviour.FitError):
        behaviour.fit_current(x[:3], x[:3])
    with pytest.raises(behaviour.FitError):
        behaviour.fit_current(x, np.where(x > 1, np.inf, x))


# equations

def test_p1db_of_one_rapp_stage():
    params = {"g1": 1.0, "e1": 1.0, "vsat1": 1e6, "g2": 10.0, "e2": 1.0, "vsat2": 3.0, "p2": 2.0}
    input_dbm, output_dbm = behaviour.p1db(params)
    emf = 3.0 * (10 ** 0.2 - 1) ** 0.25 * 10 ** (-1 / 20)
    assert output_dbm == pytest.approx(10 * np.log10((emf / 2) ** 2 / 100 * 1e3), abs=0.01)
    assert input_dbm == pytest.approx(output_dbm - 20 * np.log10(10 / 2) + 1, abs=0.01)


def test_parameters_match_verilog_a():
    source = (ROOT / "model" / "peakrange_pa_model.va").read_text()
    declared = {name: float(value) for name, value in
                re.findall(r"parameter real (\w+) = ([-+0-9.eE]+)", source)}
    assert declared == behaviour.DEFAULTS


def test_model_card():
    card = behaviour.model_card("pa_hi", {"g1": 6.5})
    assert card.startswith(".model pa_hi peakrange_pa_model")
    assert " g1=6.5 " in card and len(re.findall(r"\w+=", card)) == len(behaviour.PARAMETERS)
    with pytest.raises(KeyError):
        behaviour.model_card("pa_hi", {"gain": 1.0})


# sweep engine

@pytest.mark.parametrize("low, high", [(-30.0, -42.0), (-42.0, -30.0)])
def test_im3_takes_the_worse_side(low, high):
    # a dense uneven grid, so the spline reads the tones exactly
    time = np.linspace(0, 1.2e-6, 1200001)
    time[1:-1] += np.random.default_rng(3).uniform(-1e-13, 1e-13, time.size - 2)
    offsets = {-1.5: 10 ** (low / 20), -0.5: 1.0, 0.5: 1.0, 1.5: 10 ** (high / 20)}
    signal = sum(0.3 * size * np.cos(2 * np.pi * (2.4e9 + offset * 1e6) * time + offset)
                 for offset, size in offsets.items())
    amplitudes = model_sweep.tone_spectrum(time, signal, 2.4e9, 1.1e-6)
    assert amplitudes[1:3] == pytest.approx([0.3, 0.3], rel=1e-4)
    measured = model_sweep.im3(amplitudes)
    assert measured == pytest.approx((low, high, -30.0), abs=0.01)


def test_failed_levels_are_kept(tmp_path):
    setup = case()
    f0 = setup["parameters"]["f0"]
    levels = np.array([-30.0, -20.0, -10.0, -5.0])
    _, stops = model_sweep.tone_deck(setup, OSDI, levels)
    time = np.arange(0, stops[1] + 1e-9, 1 / (64 * f0))
    carrier = np.sin(2 * np.pi * f0 * time)
    vectors = {"time": time, "v(source)": 0.1 * carrier, "v(ant_board)": carrier,
               "i(vpa)": -0.01 + 0 * time, "i(vdrv)": -0.002 + 0 * time}
    rows = model_sweep.measure_tone(vectors, setup, stops)
    assert [row["tone_status"] == "ok" for row in rows] == [True, True, False, False]
    rows = model_sweep.measure_tone(None, setup, stops, "ngspice stopped")
    assert len(rows) == 4 and all(row["tone_status"] == "failed: ngspice stopped" for row in rows)
    table = [{"level": index + 1, "planned_dbm": level, **row, "two_tone_status": "failed: none"}
             for index, (level, row) in enumerate(zip(levels, rows))]
    model_sweep.write_csv(tmp_path / "levels.csv", table)
    assert (tmp_path / "levels.csv").read_text().count("failed: ngspice stopped") == 4


def test_ngspice_matches_equations(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert OSDI.is_file(), f"{OSDI} is missing (make model)"
    setup = case()
    params = setup["parameters"]
    levels = np.array([-25.0, behaviour.p1db(params, reference_dbm=-25.0)[0], -2.0])
    text, stops = model_sweep.tone_deck(setup, OSDI, levels)
    vectors, failure = model_sweep.simulate(tmp_path, "tone", text)
    assert vectors is not None, failure
    rows = model_sweep.measure_tone(vectors, setup, stops)
    for level, row in zip(levels, rows):
        assert row["tone_status"] == "ok"
        assert row["available_dbm"] == pytest.approx(level, abs=0.05)
        emf, phase, _, i_pa, i_driver = behaviour.cascade(behaviour.tx_amplitude(row["available_dbm"], params), params)
        expected_dbm = rf.dbm((emf / 2) ** 2 / (2 * 50.0))
        assert row["output_dbm"] == pytest.approx(expected_dbm, abs=0.05)
        assert row["phase_deg"] == pytest.approx(phase, abs=0.5)
        supply_mw = 1e3 * (setup["vdd"] * i_pa + setup["vdd_driver"] * i_driver)
        assert row["supply_mw"] == pytest.approx(supply_mw, rel=0.005)
    gains = [row["gain_db"] for row in rows]
    assert gains[0] - gains[1] == pytest.approx(1.0, abs=0.05)


def test_fit_stage_refuses_a_poor_fit():
    x = np.geomspace(0.02, 0.3, 8)
    y = x * behaviour.stage_gain(x, 20.0, 1.2, 0.05, 1.8, 1.7)
    phase = np.zeros_like(x)
    behaviour.fit_stage(x, y, phase)
    glitch = y.copy()
    glitch[4] *= 10 ** (2 / 20)
    with pytest.raises(behaviour.FitError):
        behaviour.fit_stage(x, glitch, phase)
    with pytest.raises(behaviour.FitError):
        behaviour.fit_stage(x, y, np.where(np.arange(len(x)) == 3, 5.0, 0.0))


def test_fit_stage_accepts_a_stage_that_does_not_compress():
    x = np.geomspace(0.02, 0.3, 8)
    y = x * behaviour.stage_gain(x, 3.0, 1.3, 0.1, 50.0, 2.0)
    fit = behaviour.fit_stage(x, y, np.zeros_like(x))
    assert behaviour.stage_gain(x, fit["g"], fit["e"], fit["knee"], fit["vsat"], fit["p"]) * x \
        == pytest.approx(y, rel=2e-3)
