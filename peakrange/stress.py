"""Peak terminal-pair voltages of rated devices over a time window."""

import numpy as np

from .devices import JUNCTIONS, PAIRS
from .rf import MeasurementError, TruncatedRecord, at_bracket as between


def node_voltage(vectors, node):
    if node == "0":
        return 0.0
    for key in (f"v({node})", node):
        if key in vectors:
            return vectors[key]
    raise MeasurementError(f"node {node} was not saved")


def peaks(devices, vectors, start, stop):
    """Largest |V| of the rated pairs for each class, the junction peak, and where each occurs."""
    time = vectors.get("time")
    if time is None:
        raise MeasurementError("no time vector")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise TruncatedRecord("the record does not cover the window")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 8:
        raise MeasurementError("too few points in the window")
    result = {}
    for device in devices:
        for pairs, key in ((PAIRS, device["class"]), (JUNCTIONS, "junction")):
            for first, second in pairs:
                difference = node_voltage(vectors, device[first]) - node_voltage(vectors, device[second])
                difference = np.broadcast_to(difference, time.shape)[inside]
                value = float(np.max(np.abs(difference)))
                if key not in result or value > result[key][0]:
                    result[key] = (value, f"{device['name']} v{first}{second}")
    return result


def at_bracket(devices, vectors, windows, index, fraction):
    """Each class's peak at P1dB, taken between the peaks of the two levels that bracket it.

    windows holds each level's settled window, index is the first level past P1dB and
    fraction its place between the two, as peakrange.rf.p1db gives them.
    """
    if not 1 <= index < len(windows) or not 0 <= fraction <= 1:
        raise MeasurementError(f"no bracket at level {index + 1} of {len(windows)}")
    below = peaks(devices, vectors, *windows[index - 1])
    above = peaks(devices, vectors, *windows[index])
    if set(below) != set(above):
        raise MeasurementError("the two levels do not rate the same classes")
    return {key: (between([below[key][0], above[key][0]], 1, fraction),
                  f"{below[key][1]} at level {index}, {above[key][1]} at level {index + 1}")
            for key in below}
