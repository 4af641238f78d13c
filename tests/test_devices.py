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
