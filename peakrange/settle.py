"""Settling of supply currents after start-up and after each disturbance."""

import numpy as np

from .rf import MeasurementError, NotSettled


def quiet_windows(time, controls, nominal, tolerance=1e-3, guard=2e-9):
    """Index spans (first, last) over which every control sits at its nominal value.

    A span starts on the first quiet sample after a disturbance and ends guard before the
    first sample that is not, so that the next step's charging current, which already
    shows on a sample early in its ramp while the control is still within tolerance, is
    never read as part of the span before it.
    """
    time = np.asarray(time, dtype=float)
    quiet = np.ones(time.shape, dtype=bool)
    for name, wave in controls.items():
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise MeasurementError(f"control {name} and time differ in length")
        quiet &= np.abs(wave - nominal[name]) <= 1e-4 + tolerance * abs(nominal[name])
    if quiet[0]:
        raise MeasurementError("the supplies never ramp from zero, so start-up is not shown")
    windows = []
    for index in range(1, len(time)):
        if quiet[index] and not quiet[index - 1]:
            last = index
            while last + 1 < len(time) and quiet[last + 1]:
                last += 1
            if last + 1 < len(time):
                while last > index and time[last] > time[last + 1] - guard:
                    last -= 1
            windows.append((index, last))
    if not windows:
        raise MeasurementError("the supplies never reach their nominal values")
    return windows


def settling_time(time, current, target, first, last, band=0.02):
    """Time from sample first until current stays within band of target, up to sample last."""
    if target <= 0:
        raise MeasurementError("the target current must be positive")
    if last <= first:
        raise MeasurementError("the window holds a single sample")
    outside = np.abs(np.asarray(current[first:last + 1], dtype=float) - target) > band * target
    if outside[-1]:
        raise NotSettled(f"not within {100 * band:.0f}% of {target * 1e3:.4g} mA by {time[last] * 1e6:.3f} us")
    late = np.nonzero(outside)[0]
    return float(time[first + late[-1] + 1] - time[first]) if late.size else 0.0


def worst_settling(time, windows, currents, band=0.02):
    """Largest settling time over every window and current, with its current's name and window start.

    currents maps a name to (waveform, target), the target being the solved operating point.
    """
    worst = None
    for name, (current, target) in currents.items():
        for first, last in windows:
            try:
                value = settling_time(time, current, target, first, last, band)
            except NotSettled as error:
                raise NotSettled(f"{name} after the event at {time[first] * 1e6:.2f} us: {error}") from error
            if worst is None or value > worst[0]:
                worst = (value, name, float(time[first]))
    if worst is None:
        raise MeasurementError("no current to judge")
    return worst
