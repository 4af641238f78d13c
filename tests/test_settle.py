import numpy as np
import pytest

from peakrange import rf, settle

TARGET = 3.27e-3


def record(start_delay=0.0, tau=150e-9, step_at=6.1e-6, charge=5e-3):
    """Supply ramps over 100 ns, the current rises with tau after start_delay, then a 50 mV step."""
    time = np.arange(0, 12e-6, 2e-9)
    supply = np.where(time < 100e-9, 1.8 * time / 100e-9, 1.8)
    supply = np.where((time > step_at) & (time < step_at + 0.5e-6), 1.85, supply)
    begin = 100e-9 + start_delay
    current = np.where(time < begin, 0.0, TARGET * (1 - np.exp(-(time - begin) / tau)))
    # the step's decap charging current shows from its first sample on
    current = np.where((time > step_at) & (time < step_at + 20e-9), current + charge, current)
    after = step_at + 0.5e-6
    current = np.where(time > after, current + charge * np.exp(-(time - after) / 100e-9), current)
    return time, supply, current


def windows_of(time, supply):
    return settle.quiet_windows(time, {"vdd": supply}, {"vdd": 1.8})


def test_window_ends_on_last_quiet_sample():
    time, supply, current = record()
    windows = windows_of(time, supply)
    assert len(windows) == 2
    first, last = windows[0]
    assert time[first] == pytest.approx(100e-9)
    assert time[last] <= 6.1e-6 and time[last + 1] > 6.1e-6
    value, name, start = settle.worst_settling(time, windows, {"vpa": (current, TARGET)})
    assert value == pytest.approx(150e-9 * np.log(50), rel=0.03)
    assert name == "vpa" and start == pytest.approx(100e-9)


def test_late_start_reads_late():
    time, supply, current = record(start_delay=4.0e-6)
    value, _, _ = settle.worst_settling(time, windows_of(time, supply), {"vpa": (current, TARGET)})
    assert value == pytest.approx(4.0e-6 + 150e-9 * np.log(50), rel=0.02)


def test_no_start_is_unsettled():
    time, supply, _ = record()
    with pytest.raises(rf.NotSettled):
        settle.worst_settling(time, windows_of(time, supply), {"vdrv": (np.zeros_like(time), TARGET)})


def test_worst_of_two_currents_in_both_orders():
    time, supply, fast = record(tau=50e-9)
    _, _, slow = record(tau=300e-9)
    windows = windows_of(time, supply)
    for currents in ({"a": (fast, TARGET), "b": (slow, TARGET)}, {"b": (slow, TARGET), "a": (fast, TARGET)}):
        value, name, _ = settle.worst_settling(time, windows, currents)
        assert name == "b"
        assert value == pytest.approx(300e-9 * np.log(50), rel=0.03)


def test_recovery_after_step_counts():
    time, supply, current = record(tau=20e-9)
    value, _, start = settle.worst_settling(time, windows_of(time, supply), {"vpa": (current, TARGET)})
    assert start > 6e-6
    assert value == pytest.approx(100e-9 * np.log(5e-3 / (0.02 * TARGET)), rel=0.05)


def test_no_ramp_or_garbled_fails():
    time, supply, current = record()
    with pytest.raises(rf.MeasurementError):
        settle.quiet_windows(time, {"vdd": np.full_like(time, 1.8)}, {"vdd": 1.8})
    with pytest.raises(rf.MeasurementError):
        settle.quiet_windows(time, {"vdd": supply[:-5]}, {"vdd": 1.8})
    with pytest.raises(rf.MeasurementError):
        settle.settling_time(time, current, 0.0, 10, 100)


def test_sample_early_in_the_next_ramp_is_left_out():
    time, supply, current = record()
    # a sample 5 ps into a 1 ns ramp: the supply is still within tolerance, the charging current is not
    early = 6.1e-6 + 5e-12
    index = np.searchsorted(time, early)
    time = np.insert(time, index, early)
    supply = np.insert(supply, index, 1.8 + 0.05 * 5e-12 / 1e-9)
    current = np.insert(current, index, TARGET + 5e-3)
    windows = windows_of(time, supply)
    assert time[windows[0][1]] < early - 1e-9
    value, _, _ = settle.worst_settling(time, windows, {"vpa": (current, TARGET)})
    assert value == pytest.approx(150e-9 * np.log(50), rel=0.03)
