import numpy as np
import pytest

import generate
from conftest import CASES
from peakrange import raw, rf


def load_curve():
    data = np.loadtxt(CASES / "compressive_curve.csv", delimiter=",", skiprows=2)
    return data[:, 0], data[:, 1]


# P1dB of a known curve

def test_p1db_of_rapp_curve():
    pin, pout = load_curve()
    value, index, fraction = rf.p1db(pin, pout)
    exact = 14.0 + 20 * np.log10((10 ** 0.2 - 1) ** 0.25) - 1.0
    assert value == pytest.approx(exact, abs=0.03)
    assert pin[index - 1] < pin[index]
    assert 0 <= fraction <= 1


def test_p1db_moves_with_saturation():
    pin = np.array([-30.0, -12, -10, -8, -6, -4])
    low = rf.p1db(pin, generate.rapp_output_dbm(pin, saturation_dbm=11.0))[0]
    high = rf.p1db(pin, generate.rapp_output_dbm(pin, saturation_dbm=14.0))[0]
    assert high - low == pytest.approx(3.0, abs=0.1)


def test_p1db_needs_bracket():
    pin, pout = load_curve()
    with pytest.raises(rf.NotBracketed):
        rf.p1db(pin[:3], pout[:3])


def test_p1db_refuses_unsorted_and_garbled():
    pin, pout = load_curve()
    with pytest.raises(rf.MeasurementError):
        rf.p1db(pin[::-1], pout[::-1])
    broken = pout.copy()
    broken[2] = np.nan
    with pytest.raises(rf.MeasurementError):
        rf.p1db(pin, broken)
    with pytest.raises(rf.MeasurementError):
        rf.p1db(pin, pout[:-1])


# PAE

def test_pae_known_and_swapped():
    assert rf.pae(10e-3, 1e-3, [30e-3, 10e-3]) == pytest.approx(22.5)
    assert rf.pae(1e-3, 10e-3, [30e-3, 10e-3]) == pytest.approx(-22.5)


def test_pae_counts_both_supplies():
    assert rf.pae(10e-3, 1e-3, [40e-3]) == pytest.approx(rf.pae(10e-3, 1e-3, [20e-3, 20e-3]))
    assert rf.pae(10e-3, 1e-3, [20e-3, 20e-3]) < rf.pae(10e-3, 1e-3, [20e-3])


def test_pae_refuses_bad_supply():
    with pytest.raises(rf.MeasurementError):
        rf.pae(10e-3, 1e-3, [0.0])


# Rollett K

def test_rollett_textbook_transistor():
    # GaAs FET at 4 GHz, Pozar, Microwave Engineering, stability example: K 0.607, |delta| 0.696
    polar = lambda magnitude, degrees: magnitude * np.exp(1j * np.radians(degrees))
    s = np.array([[polar(0.894, -60.6), polar(0.020, 62.4)],
                  [polar(3.122, 123.6), polar(0.781, -27.6)]])
    k, delta = rf.rollett(s)
    assert k[0] == pytest.approx(0.607, abs=0.005)
    assert delta[0] == pytest.approx(0.696, abs=0.005)


def test_rollett_matched_attenuator():
    s = np.array([[0, 0.5], [0.5, 0]])
    k, delta = rf.rollett(s)
    assert k[0] == pytest.approx(2.125)
    assert delta[0] == pytest.approx(0.25)


def test_rollett_refuses_garbled():
    with pytest.raises(rf.MeasurementError):
        rf.rollett(np.array([[0, 0], [0.5, 0]]))
    with pytest.raises(rf.MeasurementError):
        rf.rollett(np.zeros((3, 3)))
    with pytest.raises(rf.MeasurementError):
        rf.rollett(np.array([[np.nan, 0.5], [0.5, 0]]))


def test_worst_in_band_both_orders():
    frequency = np.array([2.40e9, 2.44e9, 2.4835e9])
    values = np.array([-12.0, -9.0, -15.0])
    assert rf.worst_in_band(frequency, values, 2.4e9, 2.4835e9, max) == -9.0
    assert rf.worst_in_band(frequency[::-1], values[::-1], 2.4e9, 2.4835e9, max) == -9.0
    assert rf.worst_in_band(frequency, values, 2.4e9, 2.4835e9, min) == -15.0
    assert rf.worst_in_band(frequency[::-1], values[::-1], 2.4e9, 2.4835e9, min) == -15.0


def test_worst_in_band_needs_both_edges():
    with pytest.raises(rf.TruncatedRecord):
        rf.worst_in_band(np.array([2.40e9, 2.44e9]), np.array([1.0, 2.0]), 2.4e9, 2.4835e9, max)


# waveforms

def test_harmonics_of_known_carrier(tmp_path):
    generate.carrier_waveforms(tmp_path)
    vectors = raw.read(tmp_path / "carrier.raw")["Transient Analysis"]
    first = rf.harmonic(vectors["time"], vectors["v(out)"], 2.4e9, 20e-9, 48)
    second = rf.harmonic(vectors["time"], vectors["v(out)"], 2.4e9, 20e-9, 48, order=2)
    assert abs(first) == pytest.approx(0.5, rel=1e-3)
    assert np.angle(first) == pytest.approx(0.3, abs=1e-3)
    assert rf.dbc(second, first) == pytest.approx(-20.0, abs=0.02)


def test_settled_carrier(tmp_path):
    generate.carrier_waveforms(tmp_path)
    vectors = raw.read(tmp_path / "carrier.raw")["Transient Analysis"]
    value = rf.settled_harmonic(vectors["time"], vectors["v(out)"], 2.4e9, 50e-9, 48)
    assert abs(value) == pytest.approx(0.5, rel=1e-3)


def test_growing_carrier_is_not_settled():
    time = np.linspace(0, 50e-9, 12001)
    signal = (1 + time / 50e-9) * np.cos(2 * np.pi * 2.4e9 * time)
    with pytest.raises(rf.NotSettled):
        rf.settled_harmonic(time, signal, 2.4e9, 50e-9, 48)


def test_truncated_waveform_fails(tmp_path):
    generate.carrier_waveforms(tmp_path)
    with pytest.raises(raw.RawError):
        raw.read(tmp_path / "carrier_truncated.raw")
    short = raw.read(tmp_path / "carrier_short.raw")["Transient Analysis"]
    with pytest.raises(rf.TruncatedRecord):
        rf.harmonic(short["time"], short["v(out)"], 2.4e9, 20e-9, 48)


def test_garbled_raw_fails():
    with pytest.raises(raw.RawError):
        raw.read(CASES / "garbled_raw.txt")


def test_missing_raw_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        raw.read(tmp_path / "absent.raw")


# AM-PM as an excursion

def test_ampm_phase_that_bows_and_returns():
    phase = [0.0, 5.0, 11.0, 8.0, 3.0]
    assert rf.ampm(phase, 4, 1.0) == pytest.approx(11.0)


def test_ampm_interpolates_at_p1db():
    phase = [0.0, -2.0, -4.0, -10.0]
    assert rf.ampm(phase, 3, 0.5) == pytest.approx(7.0)
    assert rf.ampm([-p for p in phase], 3, 0.5) == pytest.approx(7.0)


def bowed_phase(level_dbm):
    """Phase that rises 8 degrees to a peak at -15.5 dBm, near the PA's own, falls back, then drops past compression."""
    level_dbm = np.asarray(level_dbm, dtype=float)
    return 8.0 * np.exp(-((level_dbm + 15.5) / 2.5) ** 2) - 6.0 * np.clip(level_dbm + 10.0, 0, None)


def deck_levels(name):
    import re
    text = (CASES.parent.parent / "benches" / name).read_text()
    found = sorted({float(value) for value in re.findall(r"amplitude\((-?\d+(?:\.\d+)?)\)", text)})
    assert found, f"no levels in {name}"
    return np.array(found)


def test_ampm_trace_catches_bow_between_coarse_levels():
    coarse = np.array([-25.0, -11, -9, -7, -5, -3])
    fine = deck_levels("ampm.sp")
    assert np.all(np.diff(fine[fine >= -18]) <= 1.0 + 1e-9)
    assert fine[1] <= -40 and fine[-1] >= -5
    p1db_input = -8.0
    true_excursion = 8.0 + 12.0
    for levels in (coarse, fine):
        index = int(np.searchsorted(levels, p1db_input))
        fraction = (p1db_input - levels[index - 1]) / (levels[index] - levels[index - 1])
        value = rf.ampm(bowed_phase(levels), index, fraction)
        if levels is coarse:
            assert value < true_excursion - 6.0
        else:
            assert value == pytest.approx(true_excursion, abs=0.5)


# settling and small signal of a stepped drive

def phasor_record(gain_db, phase_deg, frequency=2.4e9, stop=60e-9):
    time = np.arange(0, stop, 1 / (frequency * 64))
    source = np.cos(2 * np.pi * frequency * time)
    gain = 10 ** (np.interp(time, [0, stop], gain_db) / 20)
    phase = np.radians(np.interp(time, [0, stop], phase_deg))
    return time, gain * np.cos(2 * np.pi * frequency * time + phase), source


def test_drift_of_a_ramping_output():
    time, output, source = phasor_record([0.0, 0.6], [10.0, 13.0])
    decibels, degrees = rf.drift(time, output, source, 2.4e9, 59e-9, 24, 40e-9)
    assert decibels == pytest.approx(0.4, abs=0.02)
    assert degrees == pytest.approx(2.0, abs=0.1)
    time, output, source = phasor_record([0.6, 0.0], [13.0, 10.0])
    decibels, degrees = rf.drift(time, output, source, 2.4e9, 59e-9, 24, 40e-9)
    assert decibels == pytest.approx(-0.4, abs=0.02)
    assert degrees == pytest.approx(-2.0, abs=0.1)


def test_drift_of_a_steady_output_and_a_short_record():
    time, output, source = phasor_record([3.0, 3.0], [-40.0, -40.0])
    decibels, degrees = rf.drift(time, output, source, 2.4e9, 59e-9, 24, 40e-9)
    assert abs(decibels) < 1e-6 and abs(degrees) < 1e-4
    with pytest.raises(rf.TruncatedRecord):
        rf.drift(time, output, source, 2.4e9, 59e-9, 24, 55e-9)
    with pytest.raises(rf.MeasurementError):
        rf.drift(time, output, np.zeros_like(source), 2.4e9, 59e-9, 24, 40e-9)


def test_small_signal_level():
    assert rf.small_signal([20.25, 20.26, 20.5], [-68.5, -68.2, -65.0]) == pytest.approx((0.01, 0.3))
    assert rf.small_signal([20.0, 20.0], [179.8, -179.9]) == pytest.approx((0.0, 0.3))


@pytest.mark.parametrize("gain, phase", [([20.2, 20.3], [0.0, 0.1]), ([20.3, 20.2], [0.1, 0.0]),
                                         ([20.0, 20.0], [0.0, 0.8]), ([20.0, 20.0], [0.8, 0.0])])
def test_expanded_second_level_is_not_small_signal(gain, phase):
    with pytest.raises(rf.MeasurementError):
        rf.small_signal(gain, phase)


def test_small_signal_needs_two_finite_levels():
    with pytest.raises(rf.MeasurementError):
        rf.small_signal([20.0], [0.0])
    with pytest.raises(rf.MeasurementError):
        rf.small_signal([20.0, np.nan], [0.0, 0.0])


def test_two_port_refuses_mismatched_sweep():
    s = np.array([[[0.1, 0.5], [0.5, 0.1]]] * 3)
    with pytest.raises(rf.MeasurementError):
        rf.two_port([1e9, 2e9], s)
    network = rf.two_port([1e9, 2e9, 3e9], s * 0.5)
    assert network.s_db[0, 1, 0] == pytest.approx(20 * np.log10(0.25))
