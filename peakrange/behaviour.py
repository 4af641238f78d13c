"""Equations of the behavioural model (model/peakrange_pa_model.va), its fits and its P1dB."""

import numpy as np
from scipy.optimize import brentq, least_squares

from .rf import MeasurementError, NotBracketed

SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
FLOOR2 = 1e-12
MIN_LEVELS = 7
GAIN_RMS_DB = 0.05
PHASE_RMS_DEG = 1.0
BOUND_RMS_DB = 0.005
BOUND_RMS_DEG = 0.1
MODULE = "peakrange_pa_model"

# names and defaults, as in the Verilog-A source
PARAMETERS = [
    ("f0", 2.4e9), ("rin", 50.0), ("rout", 50.0),
    ("g1", 4.0), ("e1", 1.1), ("knee1", 0.05), ("vsat1", 1.5), ("p1", 2.0),
    ("g2", 4.0), ("e2", 1.1), ("knee2", 0.2), ("vsat2", 3.0), ("p2", 2.0),
    ("theta0", 0.0), ("c1_1", 0.0), ("c2_1", 0.0), ("c3_1", 0.0), ("xp1", 0.1),
    ("c1_2", 0.0), ("c2_2", 0.0), ("c3_2", 0.0), ("xp2", 0.5),
    ("ipa0", 0.0), ("ipa1", 0.0), ("ipa2", 0.0), ("ipak", 1e-3),
    ("idrv0", 0.0), ("idrv1", 0.0), ("idrv2", 0.0), ("idrvk", 1e-3),
]
DEFAULTS = dict(PARAMETERS)


class FitError(MeasurementError):
    """Data that a fit can't use, or a fit that did not converge."""


def complete(params):
    """Defaults with the given values on top, refusing names the model lacks."""
    unknown = sorted(set(params) - set(DEFAULTS))
    if unknown:
        raise KeyError(f"{MODULE} has no parameter {', '.join(unknown)}")
    merged = dict(DEFAULTS)
    merged.update({name: float(value) for name, value in params.items()})
    return merged


# stage equations

def stage_gain(x, g, e, knee, vsat, p):
    """Voltage gain of one stage at input amplitude x."""
    x2 = np.square(np.asarray(x, dtype=float))
    u = x2 / knee ** 2
    return g * (1 + e * u) / (1 + u) / (1 + (g * g * x2 / vsat ** 2) ** p) ** (1 / (2 * p))


def stage_phase(x, c1, c2, c3, xp):
    """Phase shift of one stage in degrees at input amplitude x: a cubic in w, which runs from 0 to 1."""
    x2 = np.square(np.asarray(x, dtype=float))
    w = x2 / (x2 + xp ** 2)
    return w * (c1 + w * (c2 + w * c3))


def transfer(a, params):
    """Ratio of output EMF to tx amplitude, and phase in degrees, at tx amplitude a."""
    p = complete(params)
    envelope = np.sqrt(np.square(np.asarray(a, dtype=float)) + FLOOR2)
    gain1 = stage_gain(envelope, p["g1"], p["e1"], p["knee1"], p["vsat1"], p["p1"])
    gate = envelope * gain1
    gain2 = stage_gain(gate, p["g2"], p["e2"], p["knee2"], p["vsat2"], p["p2"])
    phase = (p["theta0"] + stage_phase(envelope, p["c1_1"], p["c2_1"], p["c3_1"], p["xp1"])
             + stage_phase(gate, p["c1_2"], p["c2_2"], p["c3_2"], p["xp2"]))
    return gain1 * gain2, phase, envelope, gate


def current(x, i0, i1, i2, k):
    """Supply current at drive amplitude x: flat at idle below the knee k, then linear plus square."""
    x2 = np.square(np.asarray(x, dtype=float))
    return i0 + i1 * x2 / np.sqrt(x2 + k * k) + i2 * x2


def cascade(a, params):
    """Output EMF amplitude, phase in degrees, gate amplitude, vdd_pa and vdd_driver currents at tx amplitude a."""
    p = complete(params)
    ratio, phase, envelope, gate = transfer(a, p)
    i_pa = current(gate, p["ipa0"], p["ipa1"], p["ipa2"], p["ipak"])
    i_driver = current(envelope, p["idrv0"], p["idrv1"], p["idrv2"], p["idrvk"])
    return np.asarray(a, dtype=float) * ratio, phase, gate, i_pa, i_driver


def model_card(name, params):
    """The ngspice .model card of one parameter set, every parameter written out."""
    p = complete(params)
    fields = [f"{key}={p[key]:.12g}" for key, _ in PARAMETERS]
    lines = [f".model {name} {MODULE}"]
    for start in range(0, len(fields), 6):
        lines.append("+ " + " ".join(fields[start:start + 6]))
    return "\n".join(lines)


# powers at the board pins

def tx_amplitude(available_dbm, params):
    """Amplitude at tx driven from a 50 ohm source of the given available power."""
    p = complete(params)
    source = np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (np.asarray(available_dbm, dtype=float) / 10))
    return source * p["rin"] / (p["rin"] + SOURCE_OHMS)


def output_dbm(available_dbm, params):
    """Power delivered into a 50 ohm load at ant."""
    p = complete(params)
    emf = cascade(tx_amplitude(available_dbm, p), p)[0]
    load = emf * LOAD_OHMS / (LOAD_OHMS + p["rout"])
    return 10 * np.log10(load ** 2 / (2 * LOAD_OHMS) * 1e3)


def p1db(params, reference_dbm=None):
    """Input (available) and output P1dB of the equations, in dBm.

    The gain is referred to small signal, or to the level reference_dbm to match a
    sweep that starts there, as peakrange.rf.p1db does.
    """
    p = complete(params)
    start = -80.0 if reference_dbm is None else float(reference_dbm)
    reference = output_dbm(start, p) - start

    def compression(level):
        return reference - (output_dbm(level, p) - level) - 1.0

    grid = np.arange(start, 40.0, 0.05)
    values = compression(grid)
    crossed = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    if crossed.size == 0:
        raise NotBracketed(f"the equations never compress by 1 dB below +40 dBm (worst {values.max() + 1:.2f} dB)")
    low = grid[crossed[0]]
    level = brentq(compression, low, low + 0.05, xtol=1e-9)
    return float(level), float(level + reference - 1.0)


def phase_offset(params, amplitude, phase_deg):
    """theta0 that gives the measured phase at one tx amplitude."""
    p = dict(complete(params), theta0=0.0)
    return float(phase_deg - cascade(amplitude, p)[1])


# fits

def _checked(columns, names, minimum):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    count = arrays[0].size
    for array, name in zip(arrays, names):
        if array.ndim != 1 or array.size != count:
            raise FitError(f"{name} must be a vector as long as {names[0]}")
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name} has non-finite values")
    if count < minimum:
        raise FitError(f"{count} levels, need at least {minimum}")
    if not np.all(np.diff(arrays[0]) > 0):
        raise FitError(f"{names[0]} must rise strictly")
    return arrays


def fit_stage(x, y, phase_deg):
    """Gain and phase parameters of one stage from its input and output amplitudes.

    Gain is fitted in dB. The phase is taken relative to the smallest level, and the
    fit matches dphi(x) - dphi(x[0]), so theta0 is left to the whole chain.
    """
    x, y, phase = _checked((x, y, phase_deg), ("x", "y", "phase_deg"), MIN_LEVELS)
    if np.any(x <= 0) or np.any(y <= 0):
        raise FitError("amplitudes must be positive")
    gain_db = 20 * np.log10(y / x)
    phase = np.degrees(np.unwrap(np.radians(phase)))
    phase = phase - phase[0]

    # gain: log g, e, log knee, log vsat, log p
    def gain_residual(theta):
        g, e, knee, vsat, p = np.exp(theta[0]), theta[1], np.exp(theta[2]), np.exp(theta[3]), np.exp(theta[4])
        return 20 * np.log10(stage_gain(x, g, e, knee, vsat, p)) - gain_db

    # The knee and xp stay at or above the smallest level: below it there is no data,
    # and a knee there let the fit put gain or phase steps where nothing measured them.
    small = y[0] / x[0]
    lower = [np.log(small / 10), 0.25, np.log(x[0]), np.log(y.max() / 10), np.log(0.5)]
    upper = [np.log(small * 10), 8.0, np.log(x[-1] * 10), np.log(y.max() * 100), np.log(10.0)]
    peak = 10 ** ((gain_db.max() - gain_db[0]) / 20)
    starts = [[np.log(small), e, np.log(knee), np.log(y.max()), np.log(p)]
              for p in (1.0, 2.0, 4.0)
              for e in (0.6, 1.0, min(max(peak, 1.0), 3.5) * 1.05)
              for knee in np.geomspace(x[0], x[-1], 4)]
    gain_fit = _best(gain_residual, starts, lower, upper, edges=(2,), tolerance=BOUND_RMS_DB)
    g, e, knee, vsat, p = (np.exp(gain_fit.x[0]), gain_fit.x[1], np.exp(gain_fit.x[2]),
                           np.exp(gain_fit.x[3]), np.exp(gain_fit.x[4]))

    # phase: c1, c2, c3, log xp. The cubic term lets a stage's phase rise, dip and
    # rise again over the levels (the driver's does at fast_hot).
    def phase_residual(theta):
        c1, c2, c3, xp = theta[0], theta[1], theta[2], np.exp(theta[3])
        return stage_phase(x, c1, c2, c3, xp) - stage_phase(x[0], c1, c2, c3, xp) - phase

    lower = [-720.0, -720.0, -720.0, np.log(x[0])]
    upper = [720.0, 720.0, 720.0, np.log(x[-1] * 3)]
    starts = [[0.0, 0.0, 0.0, np.log(xp)] for xp in np.geomspace(x[0], x[-1] * 3, 8)]
    phase_fit = _best(phase_residual, starts, lower, upper, edges=(3,), tolerance=BOUND_RMS_DEG)

    gain_rms = float(np.sqrt(np.mean(gain_fit.fun ** 2)))
    phase_rms = float(np.sqrt(np.mean(phase_fit.fun ** 2)))
    if gain_rms > GAIN_RMS_DB or phase_rms > PHASE_RMS_DEG:
        raise FitError(f"the stage fits to {gain_rms:.3f} dB and {phase_rms:.2f} deg rms, "
                       f"over {GAIN_RMS_DB} dB or {PHASE_RMS_DEG} deg")

    return {"g": float(g), "e": float(e), "knee": float(knee), "vsat": float(vsat), "p": float(p),
            "c1": float(phase_fit.x[0]), "c2": float(phase_fit.x[1]), "c3": float(phase_fit.x[2]),
            "xp": float(np.exp(phase_fit.x[3])),
            "gain_rms_db": gain_rms, "phase_rms_deg": phase_rms}


def _best(residual, starts, lower, upper, edges=(), tolerance=0.0):
    """Best converged fit over the starts; one that needs a bound of its form is refused.

    edges lists the amplitude parameters (knee, xp), whose bounds are the data's span
    rather than limits of the form, so resting there is a valid answer. A parameter
    on any other bound is refused unless the levels can't see it: pinned a tenth of
    its range inside the bound, the others refitted, the rms residual grows by less
    than tolerance (a stage that does not compress within the span leaves vsat and p
    free, for example).
    """
    best = None
    for start in starts:
        result = _solve(residual, start, lower, upper)
        if result.status > 0 and np.all(np.isfinite(result.fun)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("no start of the fit converged")
    span = np.subtract(upper, lower)
    rms = np.sqrt(np.mean(best.fun ** 2))
    for index, value in enumerate(best.x):
        if index in edges:
            continue
        low = value - lower[index] <= 1e-6 * span[index]
        high = upper[index] - value <= 1e-6 * span[index]
        if not (low or high):
            continue
        pinned = value + (0.1 if low else -0.1) * span[index]
        free = [other for other in range(len(best.x)) if other != index]

        def partial(theta, index=index, pinned=pinned, free=free):
            full = np.empty(len(best.x))
            full[free] = theta
            full[index] = pinned
            return residual(full)

        trial = _solve(partial, best.x[free], np.take(lower, free), np.take(upper, free))
        if trial.status <= 0 or np.sqrt(np.mean(trial.fun ** 2)) - rms > tolerance:
            raise FitError(f"fit parameter {index} stopped on its {'lower' if low else 'upper'} bound")
    return best


def _solve(residual, start, lower, upper):
    start = np.clip(start, np.add(lower, 1e-9), np.subtract(upper, 1e-9))
    return least_squares(residual, start, bounds=(lower, upper), x_scale="jac",
                         xtol=1e-12, ftol=1e-12, gtol=1e-12, max_nfev=20000)


def fit_current(x, i):
    """Supply current i0 + i1 x^2/sqrt(x^2 + k^2) + i2 x^2 from drive amplitude x.

    The three coefficients are linear, so each knee on a grid gets its own least
    squares, and the best knee is kept.
    """
    x, i = _checked((x, i), ("x", "i"), 4)
    if x[0] < 0:
        raise FitError("amplitudes must not be negative")
    smallest = x[x > 0].min() if np.any(x > 0) else 1.0
    best = None
    for k in np.concatenate([[1e-3 * smallest], np.geomspace(smallest / 30, x.max() * 3, 80)]):
        matrix = np.column_stack([np.ones_like(x), x * x / np.sqrt(x * x + k * k), x * x])
        scale = np.abs(matrix).max(axis=0)
        coefficients = np.linalg.lstsq(matrix / scale, i, rcond=None)[0] / scale
        rms = float(np.sqrt(np.mean((matrix @ coefficients - i) ** 2)))
        if best is None or rms < best[0]:
            best = (rms, k, coefficients)
    rms, k, coefficients = best
    return {"i0": float(coefficients[0]), "i1": float(coefficients[1]), "i2": float(coefficients[2]),
            "k": float(k), "rms": rms}