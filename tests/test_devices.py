import numpy as np
import pytest

from conftest import CASES
from peakrange import devices, rf, stress


def load():
    return devices.parse([(CASES / "two_devices.spice").read_text()])


def test_walker_flattens_nodes():
    found = devices.flatten(load(), "top", "xdut", ["a", "b", "0"])
    names = {device["name"]: device for device in found}
    assert set(names) == {"xdut.x1.xm1", "xdut.x1.xm2", "xdut.x2.xm1", "xdut.x2.xm2"}
    first = names["xdut.x1.xm1"]
    assert (first["d"], first["g"], first["s"], first["b"]) == ("a", "b", "0", "0")
    second = names["xdut.x1.xm2"]
    assert second["class"] == "hv"
    assert second["d"] == "xdut.inner"


def test_walker_refuses_garbled():
    with pytest.raises(devices.NetlistError):
        devices.parse([".subckt a x\nXM1 x x 0 0 sg13_lv_nmos\n"])
    with pytest.raises(devices.NetlistError):
        devices.flatten(load(), "top", "xdut", ["a", "b"])
    with pytest.raises(devices.NetlistError):
        devices.flatten(load(), "absent", "xdut", ["a"])


def vectors_for(first_peak, second_peak):
    time = np.linspace(0, 1e-9, 401)
    wave = np.sin(2 * np.pi * 2e9 * time)
    return {"time": time, "v(a)": first_peak * wave, "v(b)": 0 * wave, "v(c)": second_peak * wave}


def rated():
    return [
        {"name": "m1", "class": "lv", "d": "a", "g": "b", "s": "0", "b": "0"},
        {"name": "m2", "class": "lv", "d": "c", "g": "b", "s": "0", "b": "0"},
    ]


def test_peak_picks_worst_device_in_both_orders():
    for first, second, worst in ((1.1, 0.7, "m1"), (0.7, 1.1, "m2")):
        result = stress.peaks(rated(), vectors_for(first, second), 0, 1e-9)
        assert result["lv"][0] == pytest.approx(1.1, rel=1e-3)
        assert result["lv"][1].startswith(worst)
        reversed_result = stress.peaks(rated()[::-1], vectors_for(first, second), 0, 1e-9)
        assert reversed_result["lv"] == result["lv"]


def test_peak_needs_every_node():
    vectors = vectors_for(1.0, 1.0)
    del vectors["v(c)"]
    with pytest.raises(rf.MeasurementError):
        stress.peaks(rated(), vectors, 0, 1e-9)


def test_peak_needs_whole_window():
    with pytest.raises(rf.TruncatedRecord):
        stress.peaks(rated(), vectors_for(1.0, 1.0), 0, 2e-9)


def test_gnd_is_ground_at_every_level():
    found = devices.flatten(load(), "top", "xdut", ["a", "b", "board_gnd"])
    assert {device["s"] for device in found if device["name"].endswith("xm1")} == {"0"}
    assert all(device["b"] == "0" for device in found)


# peaks at P1dB between two levels

LEVEL_SECONDS = 10e-9


def stepped(amplitudes, stop=None):
    """m1's drain stepping through one sine amplitude a level; its rated pairs peak at each amplitude."""
    time = np.linspace(0, len(amplitudes) * LEVEL_SECONDS, 4000 * len(amplitudes) + 1)
    level = np.minimum((time / LEVEL_SECONDS).astype(int), len(amplitudes) - 1)
    drain = np.asarray(amplitudes)[level] * np.sin(2 * np.pi * 2.4e9 * time)
    if stop is not None:
        keep = time <= stop
        time, drain = time[keep], drain[keep]
    return {"time": time, "v(a)": drain, "v(b)": 0 * drain, "v(c)": 0.1 * drain}


def windows(count):
    return [((index + 0.5) * LEVEL_SECONDS, (index + 1) * LEVEL_SECONDS - 0.1e-9) for index in range(count)]


def test_peak_at_p1db_follows_the_curve_in_both_orders():
    rising = [0.2, 0.5, 0.9, 1.2, 1.3]
    result = stress.at_bracket(rated(), stepped(rising), windows(5), 3, 0.25)
    assert result["lv"][0] == pytest.approx(0.9 + 0.25 * 0.3, rel=2e-3)
    assert "level 3" in result["lv"][1] and "level 4" in result["lv"][1]

    falling = rising[::-1]
    result = stress.at_bracket(rated(), stepped(falling), windows(5), 2, 0.4)
    assert result["lv"][0] == pytest.approx(1.2 - 0.4 * 0.3, rel=2e-3)

    # the bracket's ends alone
    assert stress.at_bracket(rated(), stepped(rising), windows(5), 1, 0.0)["lv"][0] == pytest.approx(0.2, rel=2e-3)
    assert stress.at_bracket(rated(), stepped(rising), windows(5), 1, 1.0)["lv"][0] == pytest.approx(0.5, rel=2e-3)


def test_peak_at_p1db_needs_both_levels():
    rising = [0.2, 0.5, 0.9, 1.2, 1.3]

    # the level past P1dB is not among the windows
    with pytest.raises(rf.MeasurementError):
        stress.at_bracket(rated(), stepped(rising), windows(3), 3, 0.5)
    with pytest.raises(rf.MeasurementError):
        stress.at_bracket(rated(), stepped(rising), windows(5), 0, 0.5)

    # the record stops inside the upper level
    with pytest.raises(rf.TruncatedRecord):
        stress.at_bracket(rated(), stepped(rising, stop=3.7 * LEVEL_SECONDS), windows(5), 3, 0.5)
