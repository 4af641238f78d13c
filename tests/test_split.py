import json
import re

import numpy as np
import pytest

import generate
from peakrange import post, rf

CHAIN = list(post.STAGES)
SOURCE_DBM = np.array([-25.0, -11, -9, -7, -5, -3, -1])
SMALL_SIGNAL = np.array([0.8, 3.0, 1.5, 4.0, 0.6])
SHAPE = np.array([0.0, 0.0, 0.1, 0.3, 0.6, 1.0, 1.5])
INDEX, FRACTION = 4, 0.25


def figures(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def chain(weights):
    """Per-level amplitudes along the chain, stage k changing by weights[k] x SHAPE dB, and the PA's gain."""
    source = np.sqrt(8 * 50 * 1e-3 * 10 ** (SOURCE_DBM / 10)) * np.exp(0.4j)
    amplitudes = {"source": source}
    node = source
    for name, small, weight, turn in zip(CHAIN[1:], SMALL_SIGNAL, weights, (0.3, -1.1, 2.0, 0.7, -0.2)):
        node = node * small * 10 ** (weight * SHAPE / 20) * np.exp(1j * turn * (1 + SHAPE))
        amplitudes[name] = node
    output_w = np.abs(node) ** 2 / (2 * 50)
    available_w = np.abs(source) ** 2 / (8 * 50)
    return amplitudes, rf.dbm(output_w) - rf.dbm(available_w)


# terms of a known chain

def test_split_of_a_known_chain():
    weights = [-0.1, -0.5, 0.3, -0.9, -0.2]
    amplitudes, gain = chain(weights)
    terms, total, change = rf.gain_split(amplitudes, CHAIN, gain, INDEX, FRACTION)
    # SHAPE is 0.3 at level 4 and 0.6 at level 5, so 0.375 a quarter of the way up
    assert terms == pytest.approx([0.375 * weight for weight in weights], abs=1e-9)
    assert total == pytest.approx(0.375 * sum(weights), abs=1e-9)
    assert change == pytest.approx(total, abs=1e-9)


def test_exchanged_compressions_give_exchanged_terms():
    amplitudes, gain = chain([-0.1, -0.5, 0.3, -0.9, -0.2])
    first = rf.gain_split(amplitudes, CHAIN, gain, INDEX, FRACTION)[0]
    amplitudes, gain = chain([-0.1, -0.9, 0.3, -0.5, -0.2])
    second = rf.gain_split(amplitudes, CHAIN, gain, INDEX, FRACTION)[0]
    assert first[1] == pytest.approx(-0.1875, abs=1e-9)
    assert first[3] == pytest.approx(-0.3375, abs=1e-9)
    assert second[1] == pytest.approx(first[3], abs=1e-9)
    assert second[3] == pytest.approx(first[1], abs=1e-9)
    assert second[0::2] == pytest.approx(first[0::2], abs=1e-9)


# the sum against the PA's own gain

@pytest.mark.parametrize("offset_db, holds", [(0.04, True), (-0.04, True), (0.06, False), (-0.06, False)])
def test_split_must_add_up_to_the_gain_change(offset_db, holds):
    amplitudes, gain = chain([-0.1, -0.5, 0.3, -0.9, -0.2])
    gain = gain + np.where(np.arange(gain.size) > 0, offset_db, 0.0)
    if holds:
        rf.gain_split(amplitudes, CHAIN, gain, INDEX, FRACTION)
    else:
        with pytest.raises(rf.MeasurementError, match="adds up"):
            rf.gain_split(amplitudes, CHAIN, gain, INDEX, FRACTION)


# missing and empty nodes

def test_missing_or_dead_node_fails():
    amplitudes, gain = chain([-0.1, -0.5, 0.3, -0.9, -0.2])
    without = {name: value for name, value in amplitudes.items() if name != "gates"}
    with pytest.raises(rf.MeasurementError, match="gates"):
        rf.gain_split(without, CHAIN, gain, INDEX, FRACTION)
    amplitudes["drains"] = amplitudes["drains"] * 0
    with pytest.raises(rf.MeasurementError, match="drains"):
        rf.gain_split(amplitudes, CHAIN, gain, INDEX, FRACTION)


# from waveforms

def waveforms(levels=(1.0, 2.0, 3.0), cycles=60, points=64):
    """Carrier levels of `cycles` each, every chain node at a known amplitude, as a raw file would hold them."""
    time = np.arange(len(levels) * cycles * points + 1) / (points * post.CARRIER)
    level = np.array(levels)[np.minimum(time * post.CARRIER // cycles, len(levels) - 1).astype(int)]
    carrier = np.cos(2 * np.pi * post.CARRIER * time)
    spans = [(index * cycles / post.CARRIER, (index + 1) * cycles / post.CARRIER, value)
             for index, value in enumerate(levels)]
    vectors = {"time": time, "v(source)": level * carrier, "v(tx)": 0.5 * level * carrier,
               "v(ant_board)": 4 * level * carrier}
    for name, scale in (("driver", 1.0), ("gates", 2.0), ("drains", 3.0)):
        first, second = post.STAGES[name]
        vectors[f"v({first})"] = 0.6 + 0.5 * scale * level * carrier
        vectors[f"v({second})"] = 0.6 - 0.5 * scale * level * carrier
    first, second = post.DRIVER_DRAINS
    vectors[f"v({first})"] = 0.5 - 0.10 * level * carrier
    vectors[f"v({second})"] = 0.5 + 0.12 * level * carrier
    vectors[f"v({post.DRIVER_GROUND})"] = np.full_like(carrier, 0.02)
    return vectors, spans


def test_amplitudes_and_drains_from_waveforms():
    vectors, spans = waveforms()
    windows = post.measuring_windows(spans, cycles=24)
    amplitudes = post.stage_amplitudes(vectors, windows, cycles=24)
    expected = {"source": 1, "tx": 0.5, "driver": 1, "gates": 2, "drains": 3, "ant": 4}
    for name, scale in expected.items():
        assert np.abs(amplitudes[name]) == pytest.approx(scale * np.array([1.0, 2.0, 3.0]), rel=3e-3)
    least = post.driver_drain_least(vectors, windows)
    assert [value for value, _ in least] == pytest.approx([0.36, 0.24, 0.12], abs=1e-3)
    assert {node for _, node in least} == {post.DRIVER_DRAINS[1]}


def test_unsaved_node_fails_with_its_name():
    vectors, spans = waveforms()
    windows = post.measuring_windows(spans, cycles=24)
    del vectors["v(xpa.drain_n)"]
    with pytest.raises(rf.MeasurementError, match="xpa.drain_n"):
        post.stage_amplitudes(vectors, windows, cycles=24)
    del vectors[f"v({post.DRIVER_DRAINS[0]})"]
    with pytest.raises(rf.MeasurementError, match="s_p"):
        post.driver_drain_least(vectors, windows)


# the sweep bench's post script

DEVICES = [
    {"name": "xpa.m_lv", "class": "lv", "d": "xpa.xcore.xamp.xdriver.s_p", "g": "xpa.xcore.gate_p", "s": "0", "b": "0"},
    {"name": "xpa.m_hv", "class": "hv", "d": "xpa.drain_p", "g": "xpa.xcore.gate_p", "s": "0", "b": "0"},
]


def run_sweep(folder, monkeypatch, capsys, weights, drop=()):
    amplitude = generate.sweep_raw(folder, weights, drop)
    devices = folder / "rated.json"
    devices.write_text(json.dumps(DEVICES))
    monkeypatch.setattr(post, "DEVICES", devices)
    status = post.main(["sweep", str(folder)])
    text = capsys.readouterr().out
    return status, text, amplitude


@pytest.mark.parametrize("weights", [(-0.1, -0.5, 0.3, -0.9, -0.3), (-0.1, -0.9, 0.3, -0.5, -0.3)])
def test_sweep_prints_the_split_at_p1db(tmp_path, monkeypatch, capsys, weights):
    status, text, amplitude = run_sweep(tmp_path, monkeypatch, capsys, weights)
    assert status == 0, text
    values = figures(text)

    # compression is 1.5 x SWEEP_SHAPE dB, so 0.9 dB at level 3 and 1.8 dB at level 4
    shape = np.array(generate.SWEEP_SHAPE)
    input_dbm = np.array(generate.SWEEP_DBM)
    gain_db = 20 * np.log10(np.prod(generate.STAGE_GAINS) * 2) + sum(weights) * shape
    _, index, fraction = rf.p1db(input_dbm, input_dbm + gain_db)
    assert index == 3
    reached = rf.at_bracket(shape, index, fraction)
    for (first, second), weight in zip(zip(CHAIN, CHAIN[1:]), weights):
        assert values[f"split_{first}_{second}_db"] == pytest.approx(weight * reached, abs=2e-3)
    assert values["split_total_db"] == pytest.approx(sum(weights) * reached, abs=2e-3)
    assert -1.1 < values["split_total_db"] < -0.9

    # s_p swings lower, 0.2 x the level's share of the top amplitude, over vss at 0.03 V
    least = 0.42 - 0.2 * amplitude / amplitude[-1]
    assert values["driver_cs_drain_min_v"] == pytest.approx(rf.at_bracket(least, index, fraction), abs=2e-3)
    assert re.search(r"^note: driver CS drain least at the top level \(4\): 0\.220\d V on \S+s_p$", text, re.M)


def test_sweep_without_the_tx_pin_gives_no_split(tmp_path, monkeypatch, capsys):
    status, text, _ = run_sweep(tmp_path, monkeypatch, capsys, (-0.1, -0.5, 0.3, -0.9, -0.3), drop=("v(tx)",))
    assert status == 1
    values = figures(text)
    assert "p1db_dbm" in values and "peak_lv_v" in values
    assert not any(name.startswith("split_") for name in values)
    assert "note: sweep gave no figure: vector tx was not saved" in text
