"""Peak terminal-pair voltages of rated devices over a time window."""

import numpy as np

from .devices import JUNCTIONS, PAIRS
from .rf import MeasurementError, TruncatedRecord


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
