"""RF figures from bench waveforms and S-parameters."""

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq
import skrf


class MeasurementError(ValueError):
    """A figure that can't be given from the data at hand."""


class TruncatedRecord(MeasurementError):
    pass


class NotSettled(MeasurementError):
    pass


class NotBracketed(MeasurementError):
    pass


def dbm(watts):
    watts = np.asarray(watts, dtype=float)
    if np.any(watts <= 0):
        raise MeasurementError("power must be positive to be given in dBm")
    return 10 * np.log10(watts * 1e3)


def harmonic(time, signal, frequency, start, cycles, order=1, points_per_cycle=64):
    """Complex peak amplitude of one harmonic over whole carrier cycles from start."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasurementError("time and signal must be vectors of one length")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time) >= 0):
        raise MeasurementError("signal has non-finite values or time runs backwards")
    if cycles < 1 or int(cycles) != cycles:
        raise MeasurementError("the window must hold a whole number of cycles")
    stop = start + cycles / frequency
    tolerance = 1e-3 / frequency
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise TruncatedRecord(
            f"record covers {time[0]:.4g} to {time[-1]:.4g} s, window is {start:.4g} to {stop:.4g} s")
    count = int(cycles * points_per_cycle)
    grid = start + np.arange(count) / (points_per_cycle * frequency)
    samples = np.interp(grid, time, signal)
    phase = np.exp(-2j * np.pi * order * np.arange(count) / points_per_cycle)
    return 2 * np.mean(samples * phase)


def mean_over(time, signal, start, stop):
    """Time average of a signal sampled on an uneven grid."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise TruncatedRecord(f"record covers {time[0]:.4g} to {time[-1]:.4g} s, window is {start:.4g} to {stop:.4g} s")
    grid = np.linspace(start, stop, 4001)
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def settled_harmonic(time, signal, frequency, stop, cycles, tolerance=0.005):
    """Fundamental over the last `cycles` before stop, checked against the window before it."""
    window = cycles / frequency
    last = harmonic(time, signal, frequency, stop - window, cycles)
    before = harmonic(time, signal, frequency, stop - 2 * window, cycles)
    if abs(last) == 0:
        raise NotSettled("no signal at the carrier")
    change = abs(abs(last) - abs(before)) / abs(last)
    if change > tolerance:
        raise NotSettled(f"amplitude moved {100 * change:.2f}% between the last two windows")
    return last


def drift(time, signal, reference, frequency, stop, cycles, span):
    """Change of a signal's fundamental against a reference's, in dB and degrees, between the
    window of `cycles` ending at stop and the one ending `span` seconds earlier."""
    changes = []
    for end in (stop - span, stop):
        start = end - cycles / frequency
        ratio = harmonic(time, signal, frequency, start, cycles) / harmonic(time, reference, frequency, start, cycles)
        if not np.isfinite(ratio) or ratio == 0:
            raise MeasurementError("no signal at the carrier")
        changes.append(ratio)
    change = changes[1] / changes[0]
    return float(20 * np.log10(abs(change))), float(np.degrees(np.angle(change)))


def small_signal(gain_db, phase_deg, gain_tolerance=0.05, phase_tolerance=0.5):
    """Check that the second level is small signal: its gain and phase match the first level's."""
    gain = np.asarray(gain_db, dtype=float)
    phase = np.asarray(phase_deg, dtype=float)
    if gain.size < 2 or phase.size != gain.size or not np.all(np.isfinite(gain[:2])) or not np.all(np.isfinite(phase[:2])):
        raise MeasurementError("two finite levels are needed to show small signal")
    gain_change = gain[1] - gain[0]
    phase_change = (phase[1] - phase[0] + 180.0) % 360.0 - 180.0
    if abs(gain_change) > gain_tolerance or abs(phase_change) > phase_tolerance:
        raise MeasurementError(f"the second level is not small signal: gain moved {gain_change:+.3f} dB "
                               f"and phase {phase_change:+.2f} deg from the first")
    return float(gain_change), float(phase_change)


def p1db(input_dbm, output_dbm):
    """Output P1dB, the index of the first level past it, and its place between the two.

    Compression is taken from the gain of the lowest level. The input level of 1 dB
    compression is found on a monotone cubic through the levels above the lowest, between
    the two levels that bracket 1 dB, and the output P1dB is that input plus the gain less 1 dB.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.shape != output_dbm.shape or input_dbm.ndim != 1 or input_dbm.size < 3:
        raise MeasurementError("need at least three levels, input and output alike")
    if not np.all(np.isfinite(input_dbm)) or not np.all(np.isfinite(output_dbm)):
        raise MeasurementError("levels must be finite")
    if not np.all(np.diff(input_dbm) > 0):
        raise MeasurementError("input levels must rise strictly")
    gain = output_dbm - input_dbm
    compression = gain[0] - gain
    for index in range(1, len(compression)):
        if compression[index - 1] < 1.0 <= compression[index]:
            break
    else:
        raise NotBracketed(
            f"compression runs {compression.min():.2f} to {compression.max():.2f} dB, never crossing 1 dB")
    low, high = input_dbm[index - 1], input_dbm[index]
    if index >= 2:
        curve = PchipInterpolator(input_dbm[1:], compression[1:])
        input_1db = brentq(lambda level: float(curve(level)) - 1.0, low, high)
    else:
        input_1db = low + (1.0 - compression[0]) / (compression[1] - compression[0]) * (high - low)
    fraction = float((input_1db - low) / (high - low))
    return float(input_1db + gain[0] - 1.0), index, fraction


def at_bracket(values, index, fraction):
    values = np.asarray(values, dtype=float)
    return float(values[index - 1] + fraction * (values[index] - values[index - 1]))


def least_over(time, signal, start, stop):
    """Lowest value of a signal over [start, stop], its ends interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise TruncatedRecord(f"record covers {time[0]:.4g} to {time[-1]:.4g} s, window is {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    if inside.sum() < 8:
        raise MeasurementError("too few points in the window")
    if not np.all(np.isfinite(signal[inside])):
        raise MeasurementError("signal has non-finite values")
    ends = np.interp([start, stop], time, signal)
    return float(min(signal[inside].min(), ends.min()))


def gain_split(amplitudes, chain, gain_db, index, fraction, tolerance=0.05):
    """Change in dB since the lowest level of each ratio of neighbours along a chain, at a bracket.

    amplitudes holds each node's per-level fundamental, chain names the nodes in order, and
    gain_db is the chain's own gain per level. The terms must add up to the change of gain_db
    within tolerance. Returns the terms, their sum and the change of gain_db.
    """
    gain = np.asarray(gain_db, dtype=float)
    if gain.ndim != 1 or gain.size < 2 or not np.all(np.isfinite(gain)):
        raise MeasurementError("the gain needs a finite value at two levels or more")
    if not 1 <= index < gain.size or not 0 <= fraction <= 1:
        raise MeasurementError(f"no bracket at level {index + 1} of {gain.size}")
    if len(chain) < 2:
        raise MeasurementError("a chain needs two nodes or more")

    # each node's level in dB
    decibels = []
    for name in chain:
        if name not in amplitudes:
            raise MeasurementError(f"no amplitude for {name}")
        magnitude = np.abs(np.asarray(amplitudes[name], dtype=complex))
        if magnitude.shape != gain.shape:
            raise MeasurementError(f"{name} has {magnitude.size} levels, the gain has {gain.size}")
        if not np.all(np.isfinite(magnitude)) or np.any(magnitude <= 0):
            raise MeasurementError(f"{name} has a zero or non-finite amplitude")
        decibels.append(20 * np.log10(magnitude))

    terms = []
    for first, second in zip(decibels, decibels[1:]):
        ratio = second - first
        terms.append(at_bracket(ratio - ratio[0], index, fraction))
    total = float(sum(terms))
    change = at_bracket(gain - gain[0], index, fraction)
    if abs(total - change) > tolerance:
        raise MeasurementError(f"the split adds up to {total:.3f} dB, but the gain changed {change:.3f} dB, "
                               f"more than {tolerance} dB apart")
    return terms, total, change


def pae(output_w, input_w, supply_w):
    """Power-added efficiency in percent, counting every supply given."""
    supply = float(np.sum(supply_w))
    if supply <= 0:
        raise MeasurementError("supply power must be positive")
    if output_w < 0 or input_w < 0:
        raise MeasurementError("RF powers must not be negative")
    return 100.0 * (output_w - input_w) / supply


def ampm(phase_deg, index, fraction):
    """Largest excursion of output phase from the lowest level up to the interpolated P1dB."""
    phase = np.unwrap(np.radians(np.asarray(phase_deg, dtype=float)))
    phase = np.degrees(phase)
    end = at_bracket(phase, index, fraction)
    span = np.append(phase[:index], end)
    return float(span.max() - span.min())


def two_port(frequency, s, z0=50.0):
    """A scikit-rf network from swept 2x2 S-matrices (shape n x 2 x 2)."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError("S must be 2x2 matrices")
    if s.shape[0] != frequency.size:
        raise MeasurementError("one S-matrix is needed at each frequency")
    if not np.all(np.isfinite(s)):
        raise MeasurementError("S has non-finite entries")
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def rollett(s, frequency=None):
    """Rollett K and |delta| of 2x2 S-matrices, through a scikit-rf network."""
    s = np.asarray(s, dtype=complex)
    count = 1 if s.ndim == 2 else s.shape[0]
    if frequency is None:
        frequency = 1e9 * np.arange(1, count + 1)
    network = two_port(frequency, s)
    if np.any(np.abs(network.s[:, 0, 1] * network.s[:, 1, 0]) == 0):
        raise MeasurementError("S12 S21 is zero, K is undefined")
    return np.real(network.stability), np.abs(np.linalg.det(network.s))


def worst_in_band(frequency, values, low, high, pick):
    """Worst value of a swept figure within [low, high], pick is min or max."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise MeasurementError(f"no point between {low:.4g} and {high:.4g} Hz")
    if not np.all(np.isfinite(values[inside])):
        raise MeasurementError("non-finite value in band")
    if frequency[inside].min() > low * 1.001 or frequency[inside].max() < high * 0.999:
        raise TruncatedRecord("the sweep does not reach both band edges")
    return float(pick(values[inside]))


def dbc(harmonic_amplitude, fundamental_amplitude):
    if abs(fundamental_amplitude) == 0 or abs(harmonic_amplitude) == 0:
        raise MeasurementError("zero amplitude, dBc undefined")
    return float(20 * np.log10(abs(harmonic_amplitude) / abs(fundamental_amplitude)))
