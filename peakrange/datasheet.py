"""Datasheet of peakrange-pa from a whole sign-off run."""

import argparse
import csv
import dataclasses
import datetime
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from . import post, raw, rf

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "peakrange.toml"
RATINGS_CONFIG = ROOT / "signoff" / "peakrange_1v98.toml"
README = ROOT / "README.md"
LAYOUT_PNG = ROOT / "doc" / "ps_core_layout.png"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_COLUMNS = ["view", "level", "pavail_dbm", "pout_dbm", "gain_db", "pae_pct", "phase_deg"]
MODEL_VIEWS = ("model", "extracted")
MODEL_BENCH = "model"
TYPICAL = "tt"
IREF_UA = 50
BAND_HZ = (2.400e9, 2.4835e9)
PLOTS = ("pout_gain_pae.png", "ampm.png", "stability.png", "s11.png")
RANGE_NAMES = {1: "high range", 0: "low range"}
DECIMALS = {"dBm": 2, "dB": 2, "dBc": 2, "deg": 2, "mW": 2, "%": 1, "V": 3, "us": 3, "": 3}


class DatasheetError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    ranges: tuple = (1,)
    corners: tuple | None = None
    stretch: bool = False

    def margin(self, value):
        """Distance inside the nearer limit; negative when the value misses."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if not margins:
            raise DatasheetError(f"row {self.name} has no limit")
        return min(margins)

    def worst(self, values):
        return min(values, key=self.margin)

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}{unit}"
        elif self.minimum is not None:
            text = f"at least {self.minimum:g}{unit}"
        else:
            text = f"at most {self.maximum:g}{unit}"
        return text + (" (stretch)" if self.stretch else "")


@dataclasses.dataclass(frozen=True)
class Figure:
    row: str
    corner: str
    range_hi: int | None
    sample: int | None
    value: float
    unit: str


# configuration

def load_configuration(path=CONFIG):
    """Corners and rows of a sign-off configuration and the files it includes."""
    path = pathlib.Path(path)
    with open(path, "rb") as handle:
        top = tomllib.load(handle)
    parts = []
    if "include" in top:
        with open(ROOT / top["include"], "rb") as handle:
            parts.append(tomllib.load(handle))
    parts.append(top)
    corners = [corner for part in parts for corner in part.get("corner", [])]
    rows = [make_row(spec) for part in parts for spec in part.get("spec", [])]
    return corners, rows


def make_row(spec):
    # A row with no range in its `at` runs with the pin high: the AM-PM deck
    # ties range_hi high and the model stands for the high range.
    ranges = spec.get("at", {}).get("range_hi", 1)
    ranges = tuple(ranges) if isinstance(ranges, list) else (ranges,)
    corners = tuple(spec["corners"]) if "corners" in spec else None
    # signoff runs mismatch samples at the typical corner unless the row names its corners
    if corners is None and "samples" in spec:
        corners = (TYPICAL,)
    if "min" not in spec and "max" not in spec:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return Row(name=spec["name"], about=spec.get("about", spec["name"]), figure=spec["figure"],
               unit=spec.get("unit", ""), minimum=spec.get("min"), maximum=spec.get("max"),
               ranges=ranges, corners=corners, stretch=bool(spec.get("stretch", False)))


# values.csv

def parse_where(text):
    words = text.split()
    if not words or not re.fullmatch(r"[a-z][a-z0-9_]*", words[0]):
        raise DatasheetError(f"can't read where {text!r}")
    corner, range_hi, sample = words[0], None, None
    position = 1
    if position < len(words) and words[position].startswith("range_hi="):
        level = words[position].split("=", 1)[1]
        if level not in ("0", "1"):
            raise DatasheetError(f"can't read where {text!r}")
        range_hi = int(level)
        position += 1
    if words[position:position + 1] == ["sample"]:
        if position + 2 != len(words) or not words[position + 1].isdigit():
            raise DatasheetError(f"can't read where {text!r}")
        sample = int(words[position + 1])
        position += 2
    if position != len(words):
        raise DatasheetError(f"can't read where {text!r}")
    return corner, range_hi, sample


def read_values(path):
    figures = []
    seen = set()
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, need {len(VALUES_HEADER)}")
        row, where, value, unit, _ = fields
        try:
            number_value = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value) or not row:
            raise DatasheetError(f"{path}:{number}: garbled line")
        try:
            corner, range_hi, sample = parse_where(where)
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None
        if (row, where) in seen:
            raise DatasheetError(f"{path}:{number}: {row} at {where} appears twice")
        seen.add((row, where))
        figures.append(Figure(row, corner, range_hi, sample, number_value, unit))
    return figures


def index_figures(rows, figures, corners):
    """Figures by (row, corner, range), refusing any that no table cell would show."""
    known = {row.name: row for row in rows}
    index = {}
    for figure in figures:
        row = known.get(figure.row)
        if row is None:
            raise DatasheetError(f"values.csv has row {figure.row}, which the configuration lacks")
        if figure.corner not in corners:
            raise DatasheetError(f"values.csv has corner {figure.corner}, which the configuration lacks")
        if row.corners is not None and figure.corner not in row.corners:
            raise DatasheetError(f"{figure.row} has a figure at {figure.corner}, outside its corners")
        range_hi = row.ranges[0] if figure.range_hi is None and len(row.ranges) == 1 else figure.range_hi
        if range_hi not in row.ranges:
            raise DatasheetError(f"{figure.row} has a figure at range_hi={figure.range_hi}")
        if figure.unit != row.unit:
            raise DatasheetError(f"{figure.row} is in {figure.unit!r}, the row in {row.unit!r}")
        index.setdefault((row.name, figure.corner, range_hi), []).append(figure.value)
    return index


def format_value(value, unit):
    return f"{value:.{DECIMALS.get(unit, 3)}f}"


def cell(row, values):
    value = row.worst(values)
    text = format_value(value, row.unit)
    if row.margin(value) < 0:
        text += " missed"
    if len(values) > 1:
        text += f" (worst of {len(values)})"
    return text


def build_table(rows, figures, corners, range_hi, statuses=None, only=None):
    """Header and lines of one range's table, every row of that range kept (or those named in only)."""
    index = index_figures(rows, figures, corners)
    lines = [["Row", "Limit", *corners, "Sign-off"]]
    for row in rows:
        if range_hi not in row.ranges or (only is not None and row.name not in only):
            continue
        line = [f"{escape(row.about)} (``{row.name}``)", row.limit_text()]
        for corner in corners:
            if row.corners is not None and corner not in row.corners:
                line.append("n/a")
            elif (row.name, corner, range_hi) in index:
                line.append(cell(row, index[(row.name, corner, range_hi)]))
            else:
                line.append("not run")
        line.append("no report" if statuses is None else statuses.get(row.name, "not run"))
        lines.append(line)
    return lines


def statuses_of(report):
    """Each row's verdict in signoff's own words."""
    spec = report.get("checks", {}).get("spec", {})
    statuses = {}
    for item in spec.get("items", []):
        text = item.get("status", "")
        if "pending" in item:
            text += ", pending"
        statuses[item["name"]] = text
    for note in spec.get("notes", []):
        match = re.match(r"stretch row (\w+), (\w+):", note)
        if match:
            statuses[match.group(1)] = f"stretch, {match.group(2)}"
    return statuses


# model curve

def read_model_curve(path):
    """{view: {column: array}} from a model_curve.csv, levels in rising order."""
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(csv.reader(lines))
    if not table:
        raise DatasheetError(f"{path}: empty")
    header = table[0]
    missing = [name for name in MODEL_COLUMNS if name not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    columns = {name: header.index(name) for name in MODEL_COLUMNS}
    curves = {}
    for number, fields in enumerate(table[1:], start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        view = fields[columns["view"]]
        if view not in MODEL_VIEWS:
            raise DatasheetError(f"{path}: line {number} has view {view!r}")
        entry = curves.setdefault(view, {name: [] for name in MODEL_COLUMNS[1:]})
        for name in MODEL_COLUMNS[1:]:
            text = fields[columns[name]].strip()
            # a model without supplies or phase leaves those fields empty
            if not text and name in ("pae_pct", "phase_deg"):
                entry[name].append(math.nan)
                continue
            try:
                entry[name].append(float(text))
            except ValueError:
                raise DatasheetError(f"{path}: line {number}, {name} is {text!r}") from None
    for view, entry in curves.items():
        order = np.argsort(entry["level"])
        curves[view] = {name: np.asarray(values)[order] for name, values in entry.items()}
        if not np.all(np.diff(curves[view]["pavail_dbm"]) > 0):
            raise DatasheetError(f"{path}: {view} input power does not rise with level")
    return curves


def model_state(run, corner):
    folder = run / "spec" / "model" / corner
    if not folder.is_dir():
        return None, "not run"
    path = folder / "model_curve.csv"
    if not path.exists():
        return None, "ran, but left no model_curve.csv"
    return read_model_curve(path), "run"


# plots

def figure_axes(**options):
    return plt.subplots(figsize=(6, 4), dpi=100, **options)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def sweep_curves(run, corner):
    vectors = raw.read(run / "spec" / "sweep" / f"{corner}_range_hi_1" / "sweep.raw")["Transient Analysis"]
    _, table = post.levels(vectors)
    pavail = rf.dbm(table["available_w"])
    pout = rf.dbm(table["output_w"])
    pae = [rf.pae(out, delivered, [supply]) for out, delivered, supply in
           zip(table["output_w"], table["delivered_w"], table["supply_w"])]
    return {"pavail_dbm": pavail, "pout_dbm": pout, "gain_db": pout - pavail, "pae_pct": np.array(pae)}


def plot_power(run, out, corners, model):
    curves, missing = {}, []
    for corner in corners:
        try:
            curves[corner] = sweep_curves(run, corner)
        except OSError:
            missing.append(f"{corner} (no sweep.raw)")
        except (raw.RawError, rf.MeasurementError, KeyError) as error:
            missing.append(f"{corner} ({error})")
    if corners[0] not in curves:
        return None
    figure, left = figure_axes()
    right = left.twinx()
    quantities = (("pout_dbm", "Pout", left, "C0"), ("gain_db", "gain", left, "C1"), ("pae_pct", "PAE", right, "C2"))
    for corner, curve in curves.items():
        typical = corner == corners[0]
        for key, name, axis, color in quantities:
            axis.plot(curve["pavail_dbm"], curve[key], color=color, marker="o" if typical else None,
                      linewidth=2 if typical else 0.7, alpha=1 if typical else 0.45, markersize=3,
                      label=f"{name}, extracted" if typical else None)
    if model is not None and "model" in model:
        curve = model["model"]
        for key, name, axis, color in quantities:
            axis.plot(curve["pavail_dbm"], curve[key], color=color, linestyle="--", linewidth=1.5,
                      label=f"{name}, model")
    left.set_xlabel("available input power (dBm)")
    left.set_ylabel("Pout (dBm), gain (dB)")
    right.set_ylabel("PAE (%)")
    right.set_ylim(bottom=0)
    left.grid(True, alpha=0.3)
    model_tag = "model (dashed)" if model is not None and "model" in model else "model not run"
    left.set_title(f"High range, {corners[0]}: extracted core (solid), {model_tag}", fontsize=10)
    right.plot([], [], color="0.4", linewidth=0.7, label="other corners, extracted")
    handles, labels = (left_part + right_part for left_part, right_part in
                       zip(left.get_legend_handles_labels(), right.get_legend_handles_labels()))
    left.legend(handles, labels, fontsize=7, loc="lower right")
    save(figure, out / "pout_gain_pae.png")
    return missing


def plot_ampm(run, out):
    try:
        vectors = raw.read(run / "spec" / "ampm" / TYPICAL / "ampm.raw")["Transient Analysis"]
        traces = {}
        for suffix, name in (("", "with linearizer"), ("_ref", "without linearizer")):
            _, table = post.levels(vectors, suffix, post.TRACE_CYCLES)
            # the first level only checks that the second, the reference, is small signal
            phase = np.degrees(np.unwrap(np.radians(table["phase_deg"][1:])))
            traces[name] = (rf.dbm(table["available_w"][1:]), phase - phase[0])
    except (OSError, raw.RawError, rf.MeasurementError, KeyError):
        return None
    figure, axis = figure_axes()
    for (name, (pavail, phase)), color in zip(traces.items(), ("C0", "C3")):
        axis.plot(pavail, phase, color=color, marker="o", markersize=3, label=f"{name}, schematic")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("output phase change (deg)")
    axis.set_title("AM-PM, high range, tt, schematic", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, out / "ampm.png")
    return []


def stability_curves(folder):
    """K and |delta| of the worst of the differential and the two common-mode two-ports."""
    frequencies, k_values, delta_values = [], [], []
    for name, ports in (("stability_dm.raw", (1, 2)), ("stability_cm.raw", (3, 4)), ("stability_cml.raw", (5, 6))):
        frequency, s = post.two_port(raw.read(folder / name)["SP Analysis"], *ports)
        k, delta = rf.rollett(s, frequency)
        frequencies.append(frequency)
        k_values.append(k)
        delta_values.append(delta)
    if not all(np.array_equal(frequencies[0], other) for other in frequencies[1:]):
        raise rf.MeasurementError(f"{folder}: the stability sweeps have different frequencies")
    return frequencies[0], np.min(k_values, axis=0), np.max(delta_values, axis=0)


def worst_corner(rows, figures, corners, figure_name, range_hi):
    """Corner of the least margin among the rows that judge figure_name in one range."""
    index = index_figures(rows, figures, corners)
    candidates = []
    for row in rows:
        if row.figure != figure_name or range_hi not in row.ranges:
            continue
        for corner in corners:
            for value in index.get((row.name, corner, range_hi), []):
                candidates.append((row.margin(value), corner))
    return min(candidates)[1] if candidates else None


def plot_stability(run, out, picks):
    figure, (top, bottom) = figure_axes(nrows=2, sharex=True)
    drawn = []
    for (range_hi, corner), color, style in picks:
        try:
            frequency, k, delta = stability_curves(run / "spec" / "stability" / f"{corner}_range_hi_{range_hi}")
        except (OSError, raw.RawError, rf.MeasurementError, KeyError):
            continue
        label = f"{RANGE_NAMES[range_hi]}, {corner}, extracted"
        top.plot(frequency / 1e9, k, color=color, linestyle=style, linewidth=1, label=label)
        bottom.plot(frequency / 1e9, delta, color=color, linestyle=style, linewidth=1, label=label)
        drawn.append((range_hi, corner))
    if not drawn:
        plt.close(figure)
        return None
    for axis in (top, bottom):
        axis.axhline(1, color="k", linewidth=0.8)
        axis.grid(True, which="both", alpha=0.3)
    top.set_xscale("log")
    top.set_yscale("log")
    # K runs to 1e7 at the low end, which would flatten the part near 1
    top.set_ylim(0.5, 100)
    top.set_ylabel("Rollett K")
    bottom.set_ylabel("|delta|")
    bottom.set_ylim(0, 1.1)
    bottom.set_xlabel("frequency (GHz)")
    bottom.set_xlim(0.1, 10)
    top.set_title("Stability with the package, worst of the DM and two CM two-ports", fontsize=10)
    bottom.legend(fontsize=7, loc="lower left")
    save(figure, out / "stability.png")
    return drawn


def plot_s11(run, out, picks):
    figure, axis = figure_axes()
    drawn = []
    for (range_hi, corner), color, style in picks:
        folder = run / "spec" / "stability" / f"{corner}_range_hi_{range_hi}"
        try:
            wide = rf.two_port(*post.two_port(raw.read(folder / "stability_dm.raw")["SP Analysis"], 1, 2))
            band = rf.two_port(*post.two_port(raw.read(folder / "stability_band.raw")["SP Analysis"], 1, 2))
        except (OSError, raw.RawError, rf.MeasurementError, KeyError):
            continue
        inside = (wide.f >= 2.2e9) & (wide.f <= 2.7e9)
        label = f"{RANGE_NAMES[range_hi]}, {corner}, extracted"
        axis.plot(wide.f[inside] / 1e9, wide.s_db[inside, 0, 0], color=color, linestyle=style, linewidth=1,
                  label=label)
        axis.plot(band.f / 1e9, band.s_db[:, 0, 0], color=color, linestyle=style, linewidth=2.5)
        drawn.append((range_hi, corner))
    if not drawn:
        plt.close(figure)
        return None
    axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="0.85", label="2.400 to 2.4835 GHz")
    axis.axhline(-10, color="k", linewidth=0.8)
    axis.set_xlim(2.2, 2.7)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("Input match at tx, with the package", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out / "s11.png")
    return drawn


# run record

def display(path):
    path = pathlib.Path(path).resolve()
    return os.path.relpath(path, ROOT) if path.is_relative_to(ROOT) else str(path)


def git(*arguments):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(result.stderr.strip())
    return result.stdout.strip()


def project_state(outputs):
    try:
        commit = git("rev-parse", "--short", "HEAD")
        # the files written here don't count, or every second generation would say dirty
        excluded = [f":(exclude){path}" for path in outputs]
        dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".", *excluded)
    except (DatasheetError, OSError):
        return "no git checkout at generation"
    return f"commit {commit} ({'dirty tree' if dirty else 'clean tree'})"


def inputs_state(report):
    changed = []
    recorded = {path: digest for path, digest in report.get("inputs", {}).items() if not path.startswith("build/")}
    for path, digest in sorted(recorded.items()):
        file = ROOT / path
        if not file.exists() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(path)
    if not recorded:
        return "report.json records no inputs outside build/."
    if not changed:
        return f"The {len(recorded)} inputs outside build/ that signoff recorded match the project's files."
    return (f"{len(changed)} of the {len(recorded)} inputs outside build/ that signoff recorded differ from "
            f"the project's files: {', '.join(f'``{path}``' for path in changed)}.")


def run_record(run, outputs):
    report_path = run / "report.json"
    report = json.loads(report_path.read_text()) if report_path.exists() else None
    stamp = (report or {}).get("date")
    if stamp is None:
        mtime = (report_path if report is not None else run).stat().st_mtime
        stamp = datetime.datetime.fromtimestamp(mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    verdict = f"SIGNOFF {report['verdict']}" if report is not None else "no report.json"
    shown = display(run)
    return {"report": report, "date": stamp, "verdict": verdict, "folder": shown,
            "project": project_state(outputs), "label": f"{shown}, {stamp}, {verdict}"}


# rst

def escape(text):
    return re.sub(r"([\\*|`])", r"\\\1", text)


def list_table(lines, widths=None):
    text = [".. list-table::", "   :header-rows: 1"]
    if widths:
        text.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    text.append("")
    for line in lines:
        for position, entry in enumerate(line):
            text.append(("   * - " if position == 0 else "     - ") + entry)
    return text + [""]


def heading(text, mark):
    return [text, mark * len(text), ""]


def readme_pins():
    lines = README.read_text().splitlines()
    try:
        start = lines.index("## Pins")
    except ValueError:
        raise DatasheetError("README.md has no Pins section") from None
    table = []
    for line in lines[start + 1:]:
        if line.startswith("|"):
            table.append([part.strip() for part in line.strip().strip("|").split("|")])
        elif table:
            break
    if len(table) < 3:
        raise DatasheetError("README.md's Pins table is empty")
    return [[re.sub(r"`([^`]+)`", r"``\1``", entry) for entry in line] for line in [table[0]] + table[2:]]


def operating_lines(corners):
    def spread(values, unit, decimals):
        low, high = min(values), max(values)
        typical = values[0]
        return [f"{low:.{decimals}f}", f"{typical:.{decimals}f}", f"{high:.{decimals}f}", unit]
    supply = [corner["vdd"] for corner in corners]
    driver = [corner["params"]["vdd_driver"] for corner in corners]
    temperature = [corner["temp"] for corner in corners]
    return [["Condition", "Minimum", "Typical", "Maximum", "Unit"],
            ["Power-stage supply (vdd_pa)", *spread(supply, "V", 2)],
            ["Driver and bias supply (vdd_driver)", *spread(driver, "V", 2)],
            ["Temperature", *spread(temperature, "C", 0)],
            ["Reference current into iref", "", f"{IREF_UA}", "", "uA"]]


def corner_lines(corners):
    lines = [["Corner", "MOS", "vdd_pa (V)", "vdd_driver (V)", "Temperature (C)", "Resistors, MIMs, HBTs"]]
    for corner in corners:
        lines.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}",
                      f"{corner['params']['vdd_driver']:.2f}", f"{corner['temp']}", corner.get("res", "typ")])
    return lines


def rating_lines(rows):
    by_name = {row.name: row for row in rows}
    return [["Device", "Rating (V)", "Rows that hold it"],
            ["sg13_lv", f"{by_name['peak_lv_hi'].maximum:g}", "``peak_lv_hi``, ``peak_lv_lo``, ``unbiased_lv``"],
            ["sg13_hv", f"{by_name['peak_hv_hi'].maximum:g}", "``peak_hv_hi``, ``peak_hv_lo``, ``unbiased_hv``"]]


def model_sentences(models):
    groups = {}
    for corner, state in models.items():
        groups.setdefault(state, []).append(corner)
    if list(groups) == ["not run"]:
        return ["The behavioural model was not run in this run (it holds no ``spec/model/`` folder), so its",
                "curve and its figures read \"not run\".", ""]
    words = {"run": "The model ran at", "not run": "The model was not run at",
             "ran, but left no model_curve.csv": "The model left no model_curve.csv at"}
    return [" ".join(f"{words[state]} {', '.join(corners)}." for state, corners in groups.items()), ""]


def figure_block(name, alt, caption):
    return [f".. figure:: {name}", f"   :alt: {alt}", "", f"   {caption}", ""]


def ratings_block(ratings):
    """The rating rows at vdd_pa 1.98 V with slow and typical transistors, from their own run."""
    if ratings is None:
        return ["The rating rows at vdd_pa 1.98 V with slow and typical transistors were not run "
                "(``signoff run signoff/peakrange_1v98.toml``).", ""]
    record, corners, rows, figures = ratings
    names = [corner["name"] for corner in corners]
    statuses = statuses_of(record["report"]) if record["report"] is not None else None
    text = ["The sign-off corners reach vdd_pa 1.98 V only with fast transistors. The same rows at 1.98 V",
            "and vdd_driver 1.32 V with slow and typical transistors, at -20 and 85 C, come from their own",
            f"run ``{record['folder']}`` ({record['verdict']}, {record['date']}):", ""]
    widths = [34, 12] + [9] * len(names) + [11]
    for range_hi in (1, 0):
        text += list_table(build_table(rows, figures, names, range_hi, statuses), widths)
    return text


def write_rst(out, record, corners, rows, figures, plots, models, ratings=None):
    names = [corner["name"] for corner in corners]
    statuses = statuses_of(record["report"]) if record["report"] is not None else None
    model_rows = {row.name for row in rows if row.figure.split(".")[0] == MODEL_BENCH}
    table_rows = {row.name for row in rows} - model_rows
    widths = [34, 12] + [9] * len(names) + [11]
    run = record["label"]
    command = f"python -m peakrange.datasheet {record['folder']} --out {display(out)}"
    text = [f".. Generated by {command} (make datasheet). Do not edit by hand: change peakrange/datasheet.py"
            " and generate it again.", ""]
    text += heading("peakrange-pa datasheet", "=")

    text += [
        "peakrange-pa is a 2.4 GHz power amplifier for the Bluetooth Low Energy radio of a wearable",
        "health monitor, on IHP SG13G2. The single-ended 50 ohm input at tx is split by a lumped balun",
        "and drives a self-biased cascode driver. A centre-tapped choke couples the driver to a cascode",
        "power stage of eight segments, and a lumped output balun sums the two drains into the",
        "single-ended 50 ohm pin ant. Each power-stage gate carries a PMOS accumulation capacitor (the",
        "linearizer), which keeps the gate capacitance flat as the drive grows and so holds the AM-PM",
        "down. With range_hi low, half of the segments are switched off, for a lower output power and a",
        "lower quiescent power.",
        "",
        "The power-stage core (ps_core) is drawn, and every transistor figure here but AM-PM comes from",
        "its extraction, with the other cells as schematics with estimated wire loads. AM-PM is specified",
        "on the schematic and comes from ps_core's schematic. The whole-PA benches merge the",
        "extraction's parallel fingers into one multi-finger device each, as the schematic draws them.",
        "The kit's models give that device less gate capacitance than separate fingers, so the",
        "extraction simulated finger by finger shows lower gain and a worse S11, and misses the stretch",
        "S11 row in both ranges at slow, slow_cold and fast_hot. The choke and both baluns are lumped",
        "models with Q = 10, and every pin sees a bond wire and a pad.",
        "",
    ]

    text += heading("Pins", "-")
    text += list_table(readme_pins(), [16, 12, 60])

    text += heading("Operating conditions", "-")
    text += ["range_hi at vdd_driver selects the high range, at 0 V the low range. An open pin is pulled",
             "low. The sign-off corners span the supplies and temperatures below.", ""]
    text += list_table(operating_lines(corners))
    text += list_table(corner_lines(corners))

    text += heading("Device ratings", "-")
    text += ["The rows check the largest gate-source, gate-drain, gate-bulk and drain-source voltage of every",
             "device against these ratings, at P1dB and with vdd_pa up while the bias is absent.", ""]
    text += list_table(rating_lines(rows))
    text += ratings_block(ratings)

    text += heading("Performance", "-")
    text += [f"Every figure comes from the sign-off run ``{record['folder']}`` (see Run). A cell gives the",
             "figure at that corner, with \"missed\" beside a figure outside its limit and \"not run\" where",
             "the run holds no figure. A row run over mismatch samples shows its worst sample. \"n/a\" marks a",
             "corner at which the row is not specified. The last column is signoff's verdict on the row.", ""]
    for range_hi in (1, 0):
        text += heading(f"{RANGE_NAMES[range_hi].capitalize()} (range_hi = {range_hi})", "~")
        text += list_table(build_table(rows, figures, names, range_hi, statuses, table_rows), widths)

    text += heading("Model agreement", "-")
    text += model_sentences(models)
    text += list_table(build_table(rows, figures, names, 1, statuses, model_rows), widths)

    text += heading("Plots", "-")
    captions = {
        "pout_gain_pae.png": ("Output power, gain and PAE against available input power",
                              "Output power, gain and PAE (both supplies) against available input power, "
                              "high range. Thick lines are tt, thin lines the other corners, all from the "
                              "extracted core (sweep.raw). "
                              + ("Dashed lines are the model (spec/model/tt/model_curve.csv)."
                                 if models.get(TYPICAL) == "run" else
                                 "The model was not run at tt, so there is no model curve.")),
        "ampm.png": ("AM-PM with and without the linearizer",
                     "Output phase change from the -40 dBm level against available input power, high range, "
                     "tt, with the linearizer and with its instances removed (ampm.raw, schematic core)."),
        "stability.png": ("Rollett K and delta against frequency",
                          "Rollett K and abs(delta) from 0.1 to 10 GHz with the package, the worst of the "
                          "differential two-port and the two common-mode two-ports at each frequency "
                          "(stability_dm.raw, stability_cm.raw, stability_cml.raw, extracted core). K is drawn "
                          "up to 100. Solid lines are tt, dashed "
                          "lines the corner of least K in each range."),
        "s11.png": ("S11 over 2.2 to 2.7 GHz",
                    "S11 at tx from the wide sweep (stability_dm.raw, thin) and the band sweep that the s11 "
                    "rows read (stability_band.raw, thick), extracted core. Solid lines are tt, dashed lines "
                    "the corner of the largest in-band S11 in each range."),
    }
    for name in PLOTS:
        alt, caption = captions[name]
        note = plots.get(name)
        if note is None:
            text += [f"{alt}: not run, because the run holds no data for it.", ""]
            continue
        text += figure_block(name, alt, f"{caption} {note}Run: {run}.")
    if LAYOUT_PNG.exists():
        layout = os.path.relpath(LAYOUT_PNG, out.resolve())
        text += figure_block(layout, "Layout of ps_core",
                             "Layout of the power-stage core ps_core, drawn by layout/plot.py "
                             "(make layout-plot) from build/layout/ps_core.gds.")
    else:
        text += ["The layout plot of ps_core is not drawn (make layout-plot).", ""]

    text += heading("Run", "-")
    report = record["report"]
    not_run = ", ".join(report.get("not_run", [])) if report else ""
    text += [f"Run: ``{record['folder']}``, {record['verdict']}, report.json of {record['date']}.",
             f"The datasheet was generated at {record['project']} of the project.",
             inputs_state(report) if report else "There is no report.json, so no input was compared.",
             f"signoff did not run: {not_run}." if not_run else "", ""]
    (out / "datasheet.rst").write_text("\n".join(text).rstrip("\n") + "\n")


def generate(run, out):
    run = pathlib.Path(run)
    out = pathlib.Path(out)
    if not (run / "spec" / "values.csv").exists():
        raise DatasheetError(f"{run} holds no spec/values.csv")
    out.mkdir(parents=True, exist_ok=True)
    corners, rows = load_configuration()
    names = [corner["name"] for corner in corners]
    figures = read_values(run / "spec" / "values.csv")
    index_figures(rows, figures, names)

    written = [out / name for name in ("datasheet.rst", *PLOTS)]
    outputs = [os.path.relpath(path.resolve(), ROOT) for path in written if path.resolve().is_relative_to(ROOT)]
    record = run_record(run, outputs)

    models = {}
    curves = {}
    for corner in names:
        curves[corner], models[corner] = model_state(run, corner)

    plots = {}
    missing = plot_power(run, out, names, curves[names[0]])
    if missing is not None:
        plots["pout_gain_pae.png"] = f"No curve at {', '.join(missing)}. " if missing else ""
    if plot_ampm(run, out) is not None:
        plots["ampm.png"] = ""
    for figure_name, key in (("stability.k_min", "stability.png"), ("stability.s11_max_db", "s11.png")):
        picks = []
        for range_hi, color in ((1, "C0"), (0, "C1")):
            picks.append(((range_hi, names[0]), color, "-"))
            worst = worst_corner(rows, figures, names, figure_name, range_hi)
            if worst is not None and worst != names[0]:
                picks.append(((range_hi, worst), color, "--"))
        plot = plot_stability if key == "stability.png" else plot_s11
        drawn = plot(run, out, picks)
        if drawn is not None:
            absent = [f"{RANGE_NAMES[range_hi]} at {corner}" for (range_hi, corner), _, _ in picks
                      if (range_hi, corner) not in drawn]
            plots[key] = f"No curve for the {', '.join(absent)}. " if absent else ""
    for name in PLOTS:
        if name not in plots:
            (out / name).unlink(missing_ok=True)

    ratings = None
    ratings_run = run.parent / "peakrange_1v98"
    if (ratings_run / "spec" / "values.csv").exists():
        ratings_corners, ratings_rows = load_configuration(RATINGS_CONFIG)
        ratings_figures = read_values(ratings_run / "spec" / "values.csv")
        index_figures(ratings_rows, ratings_figures, [corner["name"] for corner in ratings_corners])
        ratings = (run_record(ratings_run, []), ratings_corners, ratings_rows, ratings_figures)
    write_rst(out, record, corners, rows, figures, plots, models, ratings)
    return [path for path in written if path.exists()]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m peakrange.datasheet")
    parser.add_argument("run", help="a whole sign-off run's folder, build/signoff/peakrange")
    parser.add_argument("--out", default="doc", help="folder for datasheet.rst and its plots")
    arguments = parser.parse_args(argv)
    try:
        written = generate(arguments.run, arguments.out)
    except (DatasheetError, OSError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
