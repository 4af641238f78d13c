"""Model bench: block runs, the fit, and the model against the transistors at one corner.

Run by signoff as a command bench, `python -m peakrange.model bench`, in $SIGNOFF_DIR.
"""

import argparse
import csv
import json
import os
import pathlib
import subprocess
import sys

import numpy as np

from . import behaviour, raw, rf
from .post import (CARRIER, LOAD_OHMS, SOURCE_OHMS, WINDOW_CYCLES, compression, levels, plateaus,
                   print_table, settled_window, vector)

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SWEEP_DECK = ROOT / "benches" / "sweep.sp"
OSDI = ROOT / "build" / "model" / "peakrange_pa_model.osdi"

# block-run drive levels, available power from 50 ohm
# Denser than the sweep, and 2 dB past its top level, so the fit sees the whole knee.
FIT_LEVELS_DBM = (-25, -13, -10, -7, -5, -3, -1, 1)
# Level lengths as in the sweep: the small signal and the large step after it wait for
# vlin and the gate feeds, and the smaller steps settle within 25 ns.
HOLDS = (120e-9, 100e-9, 60e-9)
EDGE = 2e-9

# the power-stage run's gate targets above the smallest, as multiples of the driver run's
GATE_OVERDRIVE = 1.1


class SimulationError(RuntimeError):
    pass


def amplitude(dbm):
    return np.sqrt(8 * SOURCE_OHMS * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def envelope_source(amplitudes, holds=HOLDS):
    """A stepped envelope as an ngspice PWL line, and its length.

    holds gives the first level's length, the second's, and that of each one after.
    """
    lengths = [holds[min(index, 2)] for index in range(len(amplitudes))]
    points = [(0.0, 0.0), (EDGE, amplitudes[0])]
    start = 0.0
    for index, value in enumerate(amplitudes[1:], start=1):
        start += lengths[index - 1]
        points.append((start, amplitudes[index - 1]))
        points.append((start + EDGE, value))
    body = " ".join(f"{time:.6g} {value:.6g}" for time, value in points)
    return f"Venv envelope 0 pwl({body})\n", sum(lengths)


def render(template, folder, name, tokens):
    text = template.read_text()
    for key, value in tokens.items():
        text = text.replace(key, str(value))
    deck = folder / name
    deck.write_text(text)
    return deck


def ngspice(deck, folder):
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or any(
        marker in line.lower() for line in log.read_text().splitlines()
        for marker in ("error:", "simulation interrupted", "timestep too small", "doanalyses"))
    if failed:
        raise SimulationError(f"{deck.name} failed, see {log}")


def tokens(range_hi, stop_time=0.0):
    return {
        "$RANGE_HI": str(range_hi),
        "$SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"],
        "$SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
        "$ROOT": str(ROOT),
        "$STOP_TIME": f"{stop_time:.6g}",
    }


def per_level(vectors, signals, references, least=3):
    """Fundamental of each named signal at the end of every plateau, and supply means."""
    time = np.real(vectors["time"])
    spans = plateaus(time, vector(vectors, "envelope"), least=least)
    table = {name: [] for name in list(signals) + list(references)}
    window = WINDOW_CYCLES / CARRIER
    for _, stop, _ in spans:
        _, end = settled_window(stop)
        for name, signal in signals.items():
            table[name].append(rf.settled_harmonic(time, signal(vectors), CARRIER, end, WINDOW_CYCLES))
        for name, signal in references.items():
            table[name].append(rf.mean_over(time, signal(vectors), end - window, end))
    return {name: np.array(values) for name, values in table.items()}


def node(name):
    return lambda vectors: vector(vectors, name)


def difference(first, second):
    return lambda vectors: node(first)(vectors) - node(second)(vectors)


def supply(branch):
    return lambda vectors: -np.real(vectors[f"i({branch})"])


def matched_resistance(reflection):
    """The real resistance with the same |gamma| as the complex one, on the same side of z0."""
    size = min(abs(reflection), 0.999)
    if np.real(reflection) >= 0:
        return SOURCE_OHMS * (1 + size) / (1 - size)
    return SOURCE_OHMS * (1 - size) / (1 + size)


# driver run
def driver_run(folder, range_hi, levels_dbm=FIT_LEVELS_DBM):
    pwl, stop = envelope_source(amplitude(levels_dbm))
    (folder / "drive.spice").write_text(pwl)
    ngspice(render(DECKS / "driver.sp", folder, "driver.sp", tokens(range_hi, stop)), folder)
    return driver_measure(folder, least=len(levels_dbm))


def driver_measure(folder, least=3):
    vectors = raw.read(folder / "driver.raw")["Transient Analysis"]
    table = per_level(vectors,
                      {"source": node("source"), "tx": node("tx_board"),
                       "gate": difference("xcore.gate_p", "xcore.gate_n")},
                      {"i_driver": supply("vdrv"), "i_range": supply("vrange")}, least)
    gamma = 2 * table["tx"][0] / table["source"][0] - 1
    rin = matched_resistance(gamma)
    at_pin = np.abs(table["source"]) * rin / (rin + SOURCE_OHMS)
    return {
        "rin": rin,
        "gamma": gamma,
        "x": at_pin,
        "gate": np.abs(table["gate"]),
        "phase_deg": np.degrees(np.angle(table["gate"] / table["source"])),
        "i_driver": table["i_driver"] + table["i_range"],
    }


# power-stage run
def ac_value(path, name):
    plot = raw.read(path)["AC Analysis"]
    for key in (name, f"v({name})"):
        if key in plot:
            return complex(np.ravel(plot[key])[0])
    raise rf.MeasurementError(f"{path.name} has no {name}")


def power_stage_run(folder, range_hi, gate_targets):
    (folder / "drive.spice").write_text("Venv envelope 0 dc 0\n")
    ngspice(render(DECKS / "power_stage.sp", folder, "power_stage_ac.sp", tokens(range_hi)), folder)
    ratio = abs(ac_value(folder / "gate_gain.raw", "gate_gain"))
    sources = np.asarray(gate_targets) / ratio
    pwl, stop = envelope_source(sources)
    (folder / "drive.spice").write_text(pwl)
    ngspice(render(DECKS / "power_stage.sp", folder, "power_stage.sp", tokens(range_hi, stop)), folder)
    return power_stage_measure(folder, least=len(sources))


def power_stage_measure(folder, least=3):
    idle = raw.read(folder / "idle.raw")
    idle = idle.get("Operating Point") or next(iter(idle.values()))
    idle_pa = -float(np.real(np.ravel(idle["i(vpa)"])[0]))
    ratio = abs(ac_value(folder / "gate_gain.raw", "gate_gain"))
    impedance = ac_value(folder / "output_impedance.raw", "zout")
    # ant_board sees Zout in parallel with the 50 ohm load
    zout = impedance * LOAD_OHMS / (LOAD_OHMS - impedance)
    rout = matched_resistance((zout - LOAD_OHMS) / (zout + LOAD_OHMS))
    vectors = raw.read(folder / "power_stage.raw")["Transient Analysis"]
    table = per_level(vectors,
                      {"gate": difference("gate_p", "gate_n"), "ant": node("ant_board")},
                      {"i_pa": supply("vpa")}, least)
    return {
        "rout": rout,
        "zout": zout,
        "gate_ratio": ratio,
        "x": np.abs(table["gate"]),
        "emf": np.abs(table["ant"]) * (LOAD_OHMS + rout) / LOAD_OHMS,
        "phase_deg": np.degrees(np.angle(table["ant"] / table["gate"])),
        "i_pa": table["i_pa"],
        "idle_pa": idle_pa,
    }


def fit(driver, stage):
    """Model parameters from the two block runs; the stages meet at the gate amplitude."""
    parameters = {"rin": driver["rin"], "rout": stage["rout"]}
    residuals = {}
    for index, (name, run, output) in enumerate((("driver", driver, "gate"), ("power_stage", stage, "emf")), start=1):
        fitted = behaviour.fit_stage(run["x"], run[output], run["phase_deg"])
        for key in ("g", "e", "knee", "vsat", "p"):
            parameters[f"{key}{index}"] = fitted[key]
        for key in ("c1", "c2", "c3"):
            parameters[f"{key}_{index}"] = fitted[key]
        parameters[f"xp{index}"] = fitted["xp"]
        residuals[name] = f"gain {fitted['gain_rms_db']:.3f} dB rms, phase {fitted['phase_rms_deg']:.3f} deg rms"
    for prefix, run, current in (("idrv", driver, "i_driver"), ("ipa", stage, "i_pa")):
        x, i = run["x"], run[current]
        if "idle_pa" in run and current == "i_pa":
            x, i = np.concatenate([[0.0], x]), np.concatenate([[run["idle_pa"]], i])
        fitted = behaviour.fit_current(x, i)
        for order in range(3):
            parameters[f"{prefix}{order}"] = fitted[f"i{order}"]
        parameters[f"{prefix}k"] = fitted["k"]

    # absolute phase at the smallest level: the two stages' own phases add
    parameters["theta0"] = behaviour.phase_offset(
        parameters, driver["x"][0], driver["phase_deg"][0] + np.interp(
            driver["gate"][0], stage["x"], stage["phase_deg"]))
    return parameters, residuals


# the two sweeps
def sweep_deck(folder, body):
    """benches/sweep.sp with the corner's header and cells, and its own body."""
    lines = []
    for line in SWEEP_DECK.read_text().splitlines():
        if line.startswith(".include $ROOT/build/benches"):
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    title, rest = lines[0], lines[1:]
    header = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
              ".param range_hi=1"]
    return header + [body(line) for line in rest]


def transistor_sweep(folder):
    deck = folder / "transistors.sp"
    lines = sweep_deck(folder, lambda line: line.replace("write sweep.raw", "write transistors.raw"))
    deck.write_text("\n".join(lines) + "\n")
    ngspice(deck, folder)
    _, table = levels(raw.read(folder / "transistors.raw")["Transient Analysis"])
    return table


def sweep_levels():
    """The transistor sweep's own levels, so both sweeps read compression alike."""
    for line in SWEEP_DECK.read_text().splitlines():
        if line.startswith(".param level1="):
            pairs = dict(item.split("=") for item in line.split()[1:])
            return [float(pairs[f"level{index}"]) for index in range(1, len(pairs) + 1)]
    raise SimulationError(f"{SWEEP_DECK} has no level parameters")


def run_model(folder, parameters, levels_dbm):
    """The compiled model driven through the given levels; its raw vectors."""
    if not OSDI.exists():
        raise SimulationError(f"{OSDI} is missing; make model builds it")
    pwl, stop = envelope_source(amplitude(levels_dbm))
    (folder / "drive.spice").write_text(pwl)
    card = behaviour.model_card("peakrange_model", parameters)
    deck = render(DECKS / "model.sp", folder, "model.sp",
                  {"$MODEL_CARD": card, "$VDD_DRIVER": os.environ["SIGNOFF_VDD_DRIVER"],
                   "$VDD": os.environ["SIGNOFF_VDD"], "$STOP_TIME": f"{stop:.6g}", "$OSDI": str(OSDI)})
    ngspice(deck, folder)
    return raw.read(folder / "model.raw")["Transient Analysis"]


def model_sweep(folder, parameters):
    _, table = levels(run_model(folder, parameters, sweep_levels()))
    return table


def curve_rows(view, table):
    rows = []
    for index in range(len(table["output_w"])):
        pin = rf.dbm(table["available_w"][index])
        pout = rf.dbm(table["output_w"][index])
        efficiency = rf.pae(table["output_w"][index], table["delivered_w"][index], [table["supply_w"][index]])
        rows.append({"view": view, "level": index + 1, "pavail_dbm": f"{pin:.4f}", "pout_dbm": f"{pout:.4f}",
                     "gain_db": f"{pout - pin:.4f}", "pae_pct": f"{efficiency:.4f}",
                     "phase_deg": f"{table['phase_deg'][index]:.4f}"})
    return rows


def fit_corner(folder, range_hi, simulate=True):
    """Block runs and the fit at this corner, written to model_params.json."""
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    if simulate:
        driver = driver_run(folder, range_hi)
        gates = np.sort(driver["gate"])
        stage = power_stage_run(folder, range_hi, np.concatenate([gates[:1], GATE_OVERDRIVE * gates[1:]]))
    else:
        driver, stage = driver_measure(folder), power_stage_measure(folder)
    parameters, residuals = fit(driver, stage)
    print(f"note: rin {driver['rin']:.2f} ohm, rout {stage['rout']:.2f} ohm, gates {stage['gate_ratio']:.3f} V/V")
    for name in ("driver", "power_stage"):
        print(f"note: {name} fit residuals {residuals[name]}")
    (folder / "model_params.json").write_text(json.dumps({
        "corner": corner, "range_hi": range_hi,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vdd_driver": float(os.environ["SIGNOFF_VDD_DRIVER"]),
        "source": f"driver and power-stage runs of the model bench at {corner}, range_hi={range_hi}",
        "parameters": parameters,
    }, indent=1) + "\n")
    return parameters


def bench(folder):
    """High range only: the model's P1dB against the transistors' at this corner."""
    parameters = fit_corner(folder, 1)
    model = model_sweep(folder, parameters)
    print("note: model")
    print_table(model)
    print(f"gain_db = {rf.dbm(model['output_w'][0]) - rf.dbm(model['available_w'][0]):.6g}")
    transistors = transistor_sweep(folder)
    print("note: transistors")
    print_table(transistors)

    with open(folder / "model_curve.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["view", "level", "pavail_dbm", "pout_dbm", "gain_db",
                                                    "pae_pct", "phase_deg"])
        writer.writeheader()
        writer.writerows(curve_rows("model", model) + curve_rows("extracted", transistors))

    found = {}
    for name, table in (("model", model), ("transistor", transistors)):
        try:
            found[name], index, fraction = compression(table)
            print(f"{name}_p1db_dbm = {found[name]:.6g}")
            print(f"{name}_ampm_deg = {rf.ampm(table['phase_deg'], index, fraction):.6g}")
        except rf.NotBracketed as error:
            print(f"note: no {name} P1dB: {error}")
    if len(found) == 2:
        print(f"p1db_error_db = {found['model'] - found['transistor']:.6g}")
    return 0


def small_signal(driver, stage):
    """Parameters of the small-signal level alone: each stage's gain there, with no knee and no compression."""
    return {"rin": driver["rin"], "rout": stage["rout"],
            "g1": driver["gate"][0] / driver["x"][0], "e1": 1.0, "vsat1": 1e3,
            "g2": stage["emf"][0] / stage["x"][0], "e2": 1.0, "vsat2": 1e3}


def gain_bench(folder):
    """The model's small-signal gain, high range, from one short small-signal level of each block run."""
    level = FIT_LEVELS_DBM[:1]
    driver = driver_run(folder, 1, level)
    stage = power_stage_run(folder, 1, driver["gate"][:1])
    parameters = small_signal(driver, stage)
    print(f"note: rin {parameters['rin']:.2f} ohm, rout {parameters['rout']:.2f} ohm, "
          f"g1 {parameters['g1']:.4f}, g2 {parameters['g2']:.4f} at {level[0]:g} dBm available")

    table = per_level(run_model(folder, parameters, level),
                      {"source": node("source"), "ant": node("ant_board")}, {}, least=1)
    available = abs(table["source"][0]) ** 2 / (8 * SOURCE_OHMS)
    output = abs(table["ant"][0]) ** 2 / (2 * LOAD_OHMS)
    print(f"gain_db = {rf.dbm(output) - rf.dbm(available):.6g}")
    return 0


def fit_only(folder):
    """The fit alone, for make model-sweep, in the range that the run sets."""
    setting = os.environ.get("SIGNOFF_RANGE_HI", "")
    try:
        range_hi = float(setting)
    except ValueError:
        range_hi = None
    if range_hi not in (0.0, 1.0):
        raise SimulationError(f"range_hi is {setting!r}: set it with --at range_hi=0 or 1, there is no default")
    fit_corner(folder, int(range_hi))
    return 0


def refit(folder):
    """The fit again from the raw files that a model or model_fit run left in folder."""
    header = (folder / "header.spice").read_text()
    deck = (folder / "driver.sp").read_text()
    os.environ.setdefault("SIGNOFF_CORNER", header.splitlines()[0].lstrip("* ").split()[0])
    for line in header.splitlines():
        for name in ("vdd", "vdd_driver"):
            if line.startswith(f".param {name}="):
                os.environ.setdefault(f"SIGNOFF_{name.upper()}", line.split("=", 1)[1].strip())
    range_hi = next(int(float(line.split("=", 1)[1])) for line in deck.splitlines()
                    if line.startswith(".param range_hi="))
    fit_corner(folder, range_hi, simulate=False)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m peakrange.model")
    parser.add_argument("action", choices=["bench", "gain", "fit", "refit"])
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        parser.error("no folder and no SIGNOFF_DIR")
    try:
        action = {"bench": bench, "gain": gain_bench, "fit": fit_only, "refit": refit}[arguments.action]
        return action(pathlib.Path(arguments.folder))
    except (SimulationError, rf.MeasurementError, raw.RawError, KeyError, OSError, StopIteration) as error:
        print(f"note: model bench failed: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
