"""Single-tone and two-tone sweeps of the behavioural model alone, in ngspice.

Run as `python -m peakrange.model_sweep --osdi OSDI --out RST --run TEXT PARAMS.json [...]`.
"""

import argparse
import csv
import json
import pathlib
import subprocess
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from . import behaviour, raw, rf

ROOT = pathlib.Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "model_sweep"
SPAN_DB = (-20.0, 5.0)
STEP_DB = 0.5
SPACING = 1e6
RAMP_CYCLES = 5
TONE_POINTS = 64
TONE_HOLD_CYCLES = 64
TONE_WINDOW_CYCLES = 24
TWO_TONE_POINTS = 24
TWO_TONE_SETTLE_CYCLES = 24
TIMEOUT = 900
FIELDS = ["level", "planned_dbm", "tone_status", "available_dbm", "output_dbm", "gain_db", "phase_deg",
          "supply_mw", "equations_output_dbm", "equations_phase_deg", "two_tone_status", "tone_available_dbm",
          "tone_output_dbm", "im3_low_dbc", "im3_high_dbc", "im3_dbc", "equations_im3_dbc"]


class ParameterFileError(ValueError):
    pass


def load(path):
    path = pathlib.Path(path)
    setup = json.loads(path.read_text())
    for key in ("corner", "range_hi", "vdd", "vdd_driver", "source", "parameters"):
        if key not in setup:
            raise ParameterFileError(f"{path}: no {key}")
    if setup["range_hi"] not in (0, 1):
        raise ParameterFileError(f"{path}: range_hi must be 0 or 1")
    setup["parameters"] = behaviour.complete(setup["parameters"])
    setup["path"] = str(path)
    setup["name"] = f"{setup['corner']}_range{setup['range_hi']}"
    return setup


def planned_levels(params):
    """Available source powers, 0.5 dB apart around the equations' own input P1dB."""
    centre = behaviour.p1db(params)[0]
    steps = int(round((SPAN_DB[1] - SPAN_DB[0]) / STEP_DB))
    return centre + SPAN_DB[0] + STEP_DB * np.arange(steps + 1)


def source_amplitude(available_dbm):
    return np.sqrt(8 * behaviour.SOURCE_OHMS * 1e-3 * 10 ** (np.asarray(available_dbm) / 10))


# decks

def schedule(count, period, level_cycles):
    """Start and stop of every flat level, each after a ramp of RAMP_CYCLES."""
    length = level_cycles * period
    starts = np.arange(count) * length + RAMP_CYCLES * period
    return starts, starts - RAMP_CYCLES * period + length


def envelope_pwl(amplitudes, starts, stops):
    points = ["0 0"]
    for amplitude, start, stop in zip(amplitudes, starts, stops):
        points.append(f"{start:.15g} {amplitude:.12g} {stop:.15g} {amplitude:.12g}")
    return "Venv envelope 0 pwl(" + "\n+ ".join(points) + ")"


def deck(title, setup, osdi, source, envelope, step, stop, raw_name, vectors):
    # trtol=50 holds every step at the maximum step. Truncation-error control on the
    # quadrature derivative only added a fifth more steps, at no gain in accuracy.
    params = setup["parameters"]
    return "\n".join([
        f"* {title}",
        behaviour.model_card("pa", params),
        ".options method=trap reltol=1e-4 trtol=50",
        f"Vpa vdd_pa_board 0 {setup['vdd']:.6g}",
        f"Vdrv vdd_driver_board 0 {setup['vdd_driver']:.6g}",
        envelope,
        f"Bsource source 0 v = {source}",
        f"Rsource source tx_board {behaviour.SOURCE_OHMS:g}",
        f"Rload ant_board 0 {behaviour.LOAD_OHMS:g}",
        "Npa tx_board ant_board vdd_pa_board vdd_driver_board 0 pa",
        ".save " + " ".join(vectors),
        ".control",
        f"pre_osdi {osdi}",
        "set num_threads=1",
        f"tran {step:.15g} {stop:.15g} 0 {step:.15g}",
        "set filetype=binary",
        f"write {raw_name} " + " ".join(vectors),
        ".endc",
        ".end",
        ""])


def simulate(folder, name, text):
    """Run one deck, giving its vectors or the reason it gave none."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    result = folder / f"{name}.raw"
    result.unlink(missing_ok=True)
    try:
        with open(folder / f"{name}.log", "w") as log:
            subprocess.run(["ngspice", "-b", "-n", f"{name}.sp"], cwd=folder, stdout=log,
                           stderr=subprocess.STDOUT, timeout=TIMEOUT, check=False)
    except subprocess.TimeoutExpired:
        return None, f"ngspice ran past {TIMEOUT} s"
    except OSError as error:
        return None, f"ngspice did not start: {error}"

    # the two-tone record is about 90 MB, read once
    try:
        vectors = raw.read(result)["Transient Analysis"]
    except (OSError, KeyError, raw.RawError) as error:
        return None, f"no transient data ({error})"
    finally:
        result.unlink(missing_ok=True)
    return vectors, ""


def lookup(vectors, name):
    for key in (name, f"v({name})"):
        if key in vectors:
            return np.real(vectors[key])
    raise rf.MeasurementError(f"vector {name} was not saved")


# single tone

def tone_deck(setup, osdi, levels):
    f0 = setup["parameters"]["f0"]
    starts, stops = schedule(len(levels), 1 / f0, RAMP_CYCLES + TONE_HOLD_CYCLES)
    source = f"v(envelope)*sin({2 * np.pi * f0:.15g}*time)"
    vectors = ["v(source)", "v(ant_board)", "i(vpa)", "i(vdrv)"]
    text = deck("peakrange-pa behavioural model, stepped single tone", setup, osdi, source,
                envelope_pwl(source_amplitude(levels), starts, stops), 1 / (TONE_POINTS * f0), stops[-1],
                "tone.raw", vectors)
    return text, stops


def measure_tone(vectors, setup, stops, failure=""):
    """Powers, phase and supply power at every level, or the reason a level failed."""
    params = setup["parameters"]
    f0 = params["f0"]
    window = TONE_WINDOW_CYCLES / f0
    rows = []
    for stop in stops:
        if vectors is None:
            rows.append({"tone_status": f"failed: {failure}"})
            continue
        try:
            time = lookup(vectors, "time")
            output = rf.settled_harmonic(time, lookup(vectors, "ant_board"), f0, stop, TONE_WINDOW_CYCLES)
            driven = rf.harmonic(time, lookup(vectors, "source"), f0, stop - window, TONE_WINDOW_CYCLES)
            supply = (setup["vdd"] * rf.mean_over(time, -lookup(vectors, "i(vpa)"), stop - window, stop)
                      + setup["vdd_driver"] * rf.mean_over(time, -lookup(vectors, "i(vdrv)"), stop - window, stop))
            available = float(rf.dbm(abs(driven) ** 2 / (8 * behaviour.SOURCE_OHMS)))
            delivered = float(rf.dbm(abs(output) ** 2 / (2 * behaviour.LOAD_OHMS)))
        except rf.MeasurementError as error:
            rows.append({"tone_status": f"failed: {error}"})
            continue
        phase = float(np.degrees(np.angle(output / driven)))
        expected = behaviour.cascade(behaviour.tx_amplitude(available, params), params)[1]
        rows.append({"tone_status": "ok", "available_dbm": available, "output_dbm": delivered,
                     "gain_db": delivered - available, "phase_deg": phase,
                     "supply_mw": 1e3 * supply,
                     "equations_output_dbm": float(behaviour.output_dbm(available, params)),
                     "equations_phase_deg": float(expected)})
    return rows


def wrap(degrees):
    return (degrees + 180.0) % 360.0 - 180.0


# two tones

def two_tone_deck(setup, osdi, levels):
    f0 = setup["parameters"]["f0"]
    cycles = TWO_TONE_SETTLE_CYCLES + int(round(f0 / SPACING))
    starts, stops = schedule(len(levels), 1 / f0, cycles)
    low, high = 2 * np.pi * (f0 - SPACING / 2), 2 * np.pi * (f0 + SPACING / 2)
    source = f"v(envelope)*(sin({low:.15g}*time) + sin({high:.15g}*time))"
    vectors = ["v(source)", "v(ant_board)"]
    text = deck("peakrange-pa behavioural model, stepped two tones 1 MHz apart", setup, osdi, source,
                envelope_pwl(source_amplitude(levels - 3.0), starts, stops), 1 / (TWO_TONE_POINTS * f0), stops[-1],
                "two_tone.raw", vectors)
    return text, stops


def window_points(f0):
    return int(round(TWO_TONE_POINTS * f0 / SPACING))


def products(samples, time, f0):
    """Amplitudes of the lower IM3, lower tone, upper tone and upper IM3 from one beat period.

    The record is shifted down by the lower tone, so every product sits on a whole FFT bin.
    """
    shifted = samples * np.exp(-2j * np.pi * (f0 - SPACING / 2) * (time - time[0]))
    return np.abs(np.fft.fft(shifted)[[-1, 0, 1, 2]]) * 2 / samples.size


def tone_spectrum(time, signal, f0, stop):
    """Tone and IM3 amplitudes over the beat period that ends at stop.

    The record is resampled with a cubic spline, because linear interpolation at a
    few points a cycle takes several hundredths of a dB off every tone.
    """
    count = window_points(f0)
    start = stop - 1 / SPACING
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop * (1 - 1e-12):
        raise rf.TruncatedRecord(f"record ends at {time[-1]:.6g} s, window ends at {stop:.6g} s")
    inside = np.arange(max(np.searchsorted(time, start) - 4, 0), min(np.searchsorted(time, stop) + 4, time.size))
    inside = inside[np.append(True, np.diff(time[inside]) > 0)]
    grid = start + np.arange(count) / count * (stop - start)
    samples = CubicSpline(time[inside], np.asarray(signal, dtype=float)[inside])(grid)
    if not np.all(np.isfinite(samples)):
        raise rf.MeasurementError("non-finite samples")
    return products(samples, grid, f0)


def im3(amplitudes):
    """IM3 in dBc, each side against its own neighbouring tone, and the worse of the two."""
    low_product, low_tone, high_tone, high_product = amplitudes
    if min(low_tone, high_tone) <= 0:
        raise rf.MeasurementError("a tone is missing")
    low = 20 * np.log10(max(low_product, 1e-30) / low_tone)
    high = 20 * np.log10(max(high_product, 1e-30) / high_tone)
    return float(low), float(high), float(max(low, high))


def equations_im3(params, tone_dbm):
    """IM3 of the equations for tones of the given available power, on an exact envelope."""
    f0 = params["f0"]
    low_tone, high_tone = f0 - SPACING / 2, f0 + SPACING / 2
    amplitude = behaviour.tx_amplitude(tone_dbm, params)
    count = window_points(f0)
    time = np.arange(count) / count / SPACING
    v = amplitude * (np.sin(2 * np.pi * low_tone * time) + np.sin(2 * np.pi * high_tone * time))
    q = amplitude * (low_tone * np.cos(2 * np.pi * low_tone * time)
                     + high_tone * np.cos(2 * np.pi * high_tone * time)) / f0
    ratio, phase = behaviour.transfer(np.sqrt(v * v + q * q), params)[:2]
    phi = np.radians(phase)
    output = ratio * (v * np.cos(phi) + q * np.sin(phi))
    return im3(products(output, time, f0))[2]


def measure_two_tone(vectors, setup, levels, stops, failure=""):
    params = setup["parameters"]
    rows = []
    for level, stop in zip(levels, stops):
        if vectors is None:
            rows.append({"two_tone_status": f"failed: {failure}"})
            continue
        try:
            time = lookup(vectors, "time")
            source = tone_spectrum(time, lookup(vectors, "source"), params["f0"], stop)
            output = tone_spectrum(time, lookup(vectors, "ant_board"), params["f0"], stop)
            low, high, worst = im3(output)
            if min(source[1:3]) <= 0:
                raise rf.MeasurementError("a source tone is missing")
        except rf.MeasurementError as error:
            rows.append({"two_tone_status": f"failed: {error}"})
            continue
        available = float(np.mean(rf.dbm(source[1:3] ** 2 / (8 * behaviour.SOURCE_OHMS))))
        rows.append({"two_tone_status": "ok", "tone_available_dbm": available,
                     "tone_output_dbm": float(np.mean(rf.dbm(output[1:3] ** 2 / (2 * behaviour.LOAD_OHMS)))),
                     "im3_low_dbc": low, "im3_high_dbc": high, "im3_dbc": worst,
                     "equations_im3_dbc": equations_im3(params, level - 3.0)})
    return rows


# figures of one parameter set

def at_level(levels, values, level):
    """Linear interpolation between the two planned levels around level, both of which must have passed."""
    for index in range(len(levels) - 1):
        if levels[index] <= level <= levels[index + 1]:
            low, high = values[index], values[index + 1]
            if low is None or high is None:
                return None
            fraction = (level - levels[index]) / (levels[index + 1] - levels[index])
            return float(low + fraction * (high - low))
    return None


def figures(setup, rows):
    params = setup["parameters"]
    result = {"failed": sum(1 for row in rows if row["tone_status"] != "ok" or row["two_tone_status"] != "ok"),
              "note": ""}
    valid = [row for row in rows if row["tone_status"] == "ok"]
    if len(valid) < 3:
        result["note"] = "fewer than three single-tone levels passed"
        return result
    available = np.array([row["available_dbm"] for row in valid])
    output = np.array([row["output_dbm"] for row in valid])
    phase = np.array([row["phase_deg"] for row in valid])
    result["gain_db"] = float(output[0] - available[0])
    try:
        value, index, fraction = rf.p1db(available, output)
    except rf.MeasurementError as error:
        result["note"] = f"no P1dB: {error}"
        return result
    result["p1db_out_dbm"] = value
    result["p1db_in_dbm"] = value - result["gain_db"] + 1.0
    result["ampm_deg"] = rf.ampm(phase, index, fraction)
    result["equations_p1db_out_dbm"] = behaviour.p1db(params, reference_dbm=available[0])[1]
    planned = [row.get("planned_dbm") for row in rows]
    values = [row.get("im3_dbc") if row["two_tone_status"] == "ok" else None for row in rows]
    result["im3_backoff_dbc"] = at_level(planned, values, result["p1db_in_dbm"] - 10.0)
    result["im3_p1db_dbc"] = at_level(planned, values, result["p1db_in_dbm"])
    return result


def agreement(rows):
    """Largest gaps between the simulated model and its equations."""
    tone = [row for row in rows if row["tone_status"] == "ok"]
    pairs = [row for row in rows if row["two_tone_status"] == "ok"]
    gaps = {}
    if tone:
        gaps["output_db"] = max(abs(row["output_dbm"] - row["equations_output_dbm"]) for row in tone)
        gaps["phase_deg"] = max(abs(wrap(row["phase_deg"] - row["equations_phase_deg"])) for row in tone)
    if pairs:
        gaps["im3_db"] = max(abs(row["im3_dbc"] - row["equations_im3_dbc"]) for row in pairs)
    return gaps


def sweep(setup, osdi):
    levels = planned_levels(setup["parameters"])
    folder = TABLES / setup["name"]
    text, stops = tone_deck(setup, osdi, levels)
    vectors, failure = simulate(folder, "tone", text)
    tone = measure_tone(vectors, setup, stops, failure)
    text, stops = two_tone_deck(setup, osdi, levels)
    vectors, failure = simulate(folder, "two_tone", text)
    pairs = measure_two_tone(vectors, setup, levels, stops, failure)
    rows = [{"level": index + 1, "planned_dbm": float(level), **single, **double}
            for index, (level, single, double) in enumerate(zip(levels, tone, pairs))]
    write_csv(TABLES / f"{setup['name']}.csv", rows)
    return rows


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{row[key]:.6g}" if isinstance(row.get(key), float) else row.get(key, ""))
                             for key in FIELDS})


# document

def number(value, digits=2):
    return "failed" if value is None else f"{value:.{digits}f}"


def document(results, run, command):
    lines = [
        "Behavioural model sweep",
        "=======================",
        "",
        "The behavioural model ``peakrange_pa_model`` (``model/peakrange_pa_model.va``) stands for the",
        "packaged PA from tx to ant, with one parameter set for each corner and range. Here we simulate",
        "it alone in ngspice 45, compiled by OpenVAF, from a 50 ohm source into a 50 ohm load.",
        "",
        f"The single-tone sweep steps the available power by {STEP_DB:g} dB from {-SPAN_DB[0]:g} dB below the",
        f"equations' own input P1dB to {SPAN_DB[1]:g} dB above it. Each level lasts {RAMP_CYCLES + TONE_HOLD_CYCLES} carrier cycles and",
        f"is read over its last {TONE_WINDOW_CYCLES} cycles at {TONE_POINTS} points a cycle, once the {TONE_WINDOW_CYCLES} cycles before",
        "agree within 0.5 %. P1dB and AM-PM are taken as in the whole-PA sweep (``peakrange.rf``), with",
        "the gain of the lowest level as the reference.",
        "",
        f"The two-tone sweep covers the same levels with two tones {SPACING / 1e6:g} MHz apart, centred on the",
        "carrier and each 3 dB below the single-tone level. Each level ramps and settles for",
        f"{TWO_TONE_SETTLE_CYCLES} carrier cycles and is then read by an FFT over one beat period at {TWO_TONE_POINTS} points",
        "a cycle. IM3 is given in dBc against the neighbouring tone, for the worse side, and is",
        "interpolated at the input P1dB and 10 dB below it.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Range",
        "     - Input P1dB (dBm)",
        "     - Output P1dB (dBm)",
        "     - Small-signal gain (dB)",
        "     - AM-PM at P1dB (deg)",
        "     - IM3 at P1dB - 10 dB (dBc)",
        "     - IM3 at P1dB (dBc)",
        "     - Failed levels",
    ]
    for setup, levels, rows, result in results:
        lines += [
            f"   * - {setup['corner']}",
            f"     - {'high' if setup['range_hi'] else 'low'}",
            f"     - {number(result.get('p1db_in_dbm'))}",
            f"     - {number(result.get('p1db_out_dbm'))}",
            f"     - {number(result.get('gain_db'))}",
            f"     - {number(result.get('ampm_deg'))}",
            f"     - {number(result.get('im3_backoff_dbc'), 1)}",
            f"     - {number(result.get('im3_p1db_dbc'), 1)}",
            f"     - {result['failed']} of {len(levels)}",
        ]
    notes = [f"{setup['name']}: {result['note']}" for setup, _, _, result in results if result["note"]]
    lines += ["", "A level whose simulation or reading failed is written as failed in its CSV file and",
              "counted in the last column, and the figures come from the levels that passed."]
    if notes:
        lines += ["", "Parameter sets without every figure:", ""] + [f"* {note}" for note in notes]
    lines += [
        "",
        "Check against the equations",
        "---------------------------",
        "",
        "Every level is compared with ``peakrange.behaviour``, which evaluates the same equations in",
        "numpy with an exact envelope. The largest gaps over all levels are below. They show what the",
        "transient itself adds (the quadrature signal is a numerical derivative).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Range",
        "     - Output P1dB of the equations (dBm)",
        "     - Output power gap (dB)",
        "     - Phase gap (deg)",
        "     - IM3 gap (dB)",
    ]
    for setup, _, rows, result in results:
        gaps = agreement(rows)
        lines += [
            f"   * - {setup['corner']}",
            f"     - {'high' if setup['range_hi'] else 'low'}",
            f"     - {number(result.get('equations_p1db_out_dbm'))}",
            f"     - {number(gaps.get('output_db'), 3)}",
            f"     - {number(gaps.get('phase_deg'), 3)}",
            f"     - {number(gaps.get('im3_db'), 2)}",
        ]
    lines += ["", "Parameter sets", "--------------", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - File", "     - Corner and range", "     - vdd_pa (V)", "     - vdd_driver (V)", "     - Source"]
    for setup, _, _, _ in results:
        lines += [f"   * - ``{display(setup['path'])}``", f"     - {setup['name']}",
                  f"     - {setup['vdd']:g}", f"     - {setup['vdd_driver']:g}", f"     - {setup['source']}"]
    lines += ["", "The levels of each set are in ``build/model_sweep/<corner>_range<N>.csv``.", "",
              "Run", "---", "", run, "", "::", "", f"   {command}", ""]
    return "\n".join(lines)


def display(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python -m peakrange.model_sweep")
    parser.add_argument("--osdi", required=True, type=pathlib.Path)
    parser.add_argument("--out", required=True, type=pathlib.Path)
    parser.add_argument("--run", required=True)
    parser.add_argument("parameters", nargs="+", type=pathlib.Path)
    arguments = parser.parse_args(argv)
    if not arguments.osdi.is_file():
        print(f"error: no compiled model at {arguments.osdi}", file=sys.stderr)
        return 1
    try:
        setups = [load(path) for path in arguments.parameters]
    except (OSError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    names = [setup["name"] for setup in setups]
    if len(set(names)) != len(names):
        print("error: two parameter files share a corner and range", file=sys.stderr)
        return 1

    results = []
    for setup in setups:
        levels = planned_levels(setup["parameters"])
        rows = sweep(setup, arguments.osdi.resolve())
        result = figures(setup, rows)
        results.append((setup, levels, rows, result))
        value = result.get("p1db_out_dbm")
        print(f"{setup['name']}: " + ("no output P1dB" if value is None else f"output P1dB {value:.2f} dBm")
              + f", {result['failed']} of {len(levels)} levels failed")

    command = "python -m peakrange.model_sweep " + " ".join(
        [f"--osdi {display(arguments.osdi)}", f"--out {display(arguments.out)}", "--run TEXT"]
        + [display(path) for path in arguments.parameters])
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(document(results, arguments.run, command))
    return 0


if __name__ == "__main__":
    sys.exit(main())
