"""Figures of the peakrange-pa benches, from the raw files a deck wrote.

Run as `python -m peakrange.post BENCH [FOLDER]`. FOLDER defaults to $SIGNOFF_DIR.
Each figure is printed as `name = number`. A figure that can't be measured is not
printed, and the reason is.
"""

import json
import os
import pathlib
import sys

import numpy as np

from . import raw, rf, settle, stress

CARRIER = 2.4e9
SOURCE_OHMS = 50.0
LOAD_OHMS = 50.0
WINDOW_CYCLES = 48
TRACE_CYCLES = 24
ROOT = pathlib.Path(__file__).resolve().parent.parent
DEVICES = ROOT / "build" / "benches" / "rated.json"


def emit(name, value):
    print(f"{name} = {value:.6g}")


def say(text):
    print(f"note: {text}")


def vector(vectors, name):
    for key in (name, f"v({name})"):
        if key in vectors:
            return np.real(vectors[key])
    raise rf.MeasurementError(f"vector {name} was not saved")


def plateaus(time, envelope, shortest=30e-9, least=3):
    """Spans over which the carrier envelope holds one nonzero level."""
    scale = np.max(np.abs(envelope))
    if scale <= 0:
        raise rf.MeasurementError("the envelope is zero throughout")
    flat = np.abs(np.diff(envelope)) <= 1e-9 * scale
    spans = []
    start = None
    for index, is_flat in enumerate(flat):
        if is_flat and start is None:
            start = index
        if (not is_flat or index == len(flat) - 1) and start is not None:
            stop = index + 1 if is_flat else index
            if time[stop] - time[start] >= shortest and envelope[start] > 1e-6 * scale:
                spans.append((time[start], time[stop], envelope[start]))
            start = None
    if len(spans) < least:
        raise rf.MeasurementError(f"found {len(spans)} levels in the envelope, need at least {least}")
    levels = [span[2] for span in spans]
    if not np.all(np.diff(levels) > 0):
        raise rf.MeasurementError("envelope levels do not rise")
    return spans


def levels(vectors, suffix="", cycles=WINDOW_CYCLES):
    """Per-level powers, phase and harmonics of one PA in a stepped sweep."""
    time = vector(vectors, "time")
    source = vector(vectors, "source")
    tx = vector(vectors, f"tx_board{suffix}")
    ant = vector(vectors, f"ant_board{suffix}")
    supplies = [(vector(vectors, f"{node}{suffix}"), -vector(vectors, f"i({branch}{suffix})"))
                for node, branch in (("vdd_pa_board", "vpa"), ("vdd_driver_board", "vdrv"),
                                     ("range_hi_board", "vrange"))]
    spans = plateaus(time, vector(vectors, "envelope"))
    table = {key: [] for key in ("available_w", "delivered_w", "output_w", "supply_w", "phase_deg", "hd2_dbc")}
    for start, stop, _ in spans:
        _, end = settled_window(stop, cycles)
        window = cycles / CARRIER
        try:
            output = rf.settled_harmonic(time, ant, CARRIER, end, cycles)
        except rf.NotSettled as error:
            raise rf.NotSettled(f"level ending at {stop * 1e9:.0f} ns: {error}") from error
        begin = end - window
        driven = rf.harmonic(time, source, CARRIER, begin, cycles)
        at_tx = rf.harmonic(time, tx, CARRIER, begin, cycles)
        current = (driven - at_tx) / SOURCE_OHMS
        second = rf.harmonic(time, ant, CARRIER, begin, cycles, order=2)
        table["available_w"].append(abs(driven) ** 2 / (8 * SOURCE_OHMS))
        table["delivered_w"].append(0.5 * np.real(at_tx * np.conj(current)))
        table["output_w"].append(abs(output) ** 2 / (2 * LOAD_OHMS))
        table["supply_w"].append(sum(rf.mean_over(time, volts * amps, begin, end) for volts, amps in supplies))
        table["phase_deg"].append(np.degrees(np.angle(output) - np.angle(driven)))
        table["hd2_dbc"].append(rf.dbc(second, output))
    return spans, {key: np.array(value) for key, value in table.items()}


def settled_window(stop, cycles=WINDOW_CYCLES):
    """The two measuring windows at the end of a level, whose agreement shows it settled."""
    end = stop - 0.05e-9
    return end - 2 * cycles / CARRIER, end


# gain chain from the source to the load, differential nodes as pairs
STAGES = {
    "source": ("source",),
    "tx": ("tx",),
    "driver": ("xpa.xcore.xamp.out_p", "xpa.xcore.xamp.out_n"),
    "gates": ("xpa.xcore.gate_p", "xpa.xcore.gate_n"),
    "drains": ("xpa.drain_p", "xpa.drain_n"),
    "ant": ("ant_board",),
}
DRIVER_DRAINS = ("xpa.xcore.xamp.xdriver.s_p", "xpa.xcore.xamp.xdriver.s_n")
DRIVER_GROUND = "vss"


def measuring_windows(spans, cycles=WINDOW_CYCLES):
    """The window over which levels() reads each level, the last `cycles` before its end."""
    ends = [settled_window(stop, cycles)[1] for _, stop, _ in spans]
    return [(end - cycles / CARRIER, end) for end in ends]


def stage_amplitudes(vectors, windows, cycles=WINDOW_CYCLES):
    """Per-level fundamental of every node of the gain chain."""
    time = vector(vectors, "time")
    amplitudes = {}
    for name, nodes in STAGES.items():
        signal = vector(vectors, nodes[0])
        if len(nodes) == 2:
            signal = signal - vector(vectors, nodes[1])
        amplitudes[name] = np.array([rf.harmonic(time, signal, CARRIER, begin, cycles) for begin, _ in windows])
    return amplitudes


def driver_drain_least(vectors, windows):
    """Per level, the lowest driver CS drain of the pair and the node it is on.

    The drain is read against the chip's vss, the CS source, which bounces against the
    bench's ground by about 0.1 V at full drive.
    """
    time = vector(vectors, "time")
    ground = vector(vectors, DRIVER_GROUND)
    drains = {node: vector(vectors, node) - ground for node in DRIVER_DRAINS}
    least = []
    for begin, end in windows:
        least.append(min((rf.least_over(time, drain, begin, end), node) for node, drain in drains.items()))
    return least


def print_table(table):
    print("note: level  Pavail dBm  Pout dBm  gain dB  Pdc mW  phase deg  HD2 dBc")
    for index in range(len(table["output_w"])):
        pin = rf.dbm(table["available_w"][index])
        pout = rf.dbm(table["output_w"][index])
        print(f"note: {index + 1:5d} {pin:11.2f} {pout:9.2f} {pout - pin:8.2f} "
              f"{1e3 * table['supply_w'][index]:7.2f} {table['phase_deg'][index]:10.2f} {table['hd2_dbc'][index]:8.2f}")


def compression(table):
    return rf.p1db(rf.dbm(table["available_w"]), rf.dbm(table["output_w"]))


def sweep(folder):
    vectors = raw.read(folder / "sweep.raw")["Transient Analysis"]
    devices = json.loads(DEVICES.read_text())
    spans, table = levels(vectors)
    print_table(table)
    emit("gain_db", rf.dbm(table["output_w"][0]) - rf.dbm(table["available_w"][0]))
    try:
        value, index, fraction = compression(table)
    except rf.NotBracketed as error:
        say(f"no P1dB: {error}")
        return 0
    emit("p1db_dbm", value)
    efficiency = [rf.pae(out, inp, [dc]) for out, inp, dc in
                  zip(table["output_w"], table["delivered_w"], table["supply_w"])]
    emit("pae_pct", rf.at_bracket(efficiency, index, fraction))
    emit("pdc_p1db_mw", 1e3 * rf.at_bracket(table["supply_w"], index, fraction))
    emit("ampm_deg", rf.ampm(table["phase_deg"], index, fraction))

    # device peaks over each level's settled windows, at P1dB and at the top level
    windows = [settled_window(stop) for _, stop, _ in spans]
    at_p1db = stress.at_bracket(devices, vectors, windows, index, fraction)
    top = stress.peaks(devices, vectors, *windows[-1])
    for key, name in (("lv", "peak_lv"), ("hv", "peak_hv"), ("junction", "peak_junction")):
        emit(f"{name}_v", at_p1db[key][0])
        say(f"{name}_v from {at_p1db[key][1]}")
        emit(f"{name}_top_v", top[key][0])
        say(f"{name}_top_v at {top[key][1]}, level {len(windows)}")

    # least driver CS drain over each level's measuring window
    measuring = measuring_windows(spans)
    least = driver_drain_least(vectors, measuring)
    emit("driver_cs_drain_min_v", rf.at_bracket([value for value, _ in least], index, fraction))
    say(f"driver CS drain least at the top level ({len(least)}): {least[-1][0]:.4f} V on {least[-1][1]}")

    # gain change from level 1 to P1dB, stage by stage
    chain = list(STAGES)
    gain = rf.dbm(table["output_w"]) - rf.dbm(table["available_w"])
    terms, total, change = rf.gain_split(stage_amplitudes(vectors, measuring), chain, gain, index, fraction)
    for first, second, value in zip(chain, chain[1:], terms):
        emit(f"split_{first}_{second}_db", value)
    emit("split_total_db", total)
    say(f"the PA's own gain changed {change:.4f} dB from level 1 to P1dB")
    return 0


def hd2(folder):
    vectors = raw.read(folder / "hd2.raw")["Transient Analysis"]
    _, table = levels(vectors)
    print_table(table)
    try:
        value, index, fraction = compression(table)
    except rf.NotBracketed as error:
        say(f"no P1dB, so no HD2 at P1dB: {error}")
        return 0
    emit("p1db_dbm", value)
    emit("hd2_dbc", rf.at_bracket(table["hd2_dbc"], index, fraction))
    return 0


SETTLE_SPAN = 40e-9
SETTLE_DB = 0.05
SETTLE_DEG = 0.15


def ampm(folder):
    """AM-PM of both circuits from the small-signal level up to P1dB.

    The deck's first level only shows that the second, the reference of phase and gain, is
    small signal. Every level must have settled over its last SETTLE_SPAN.
    """
    vectors = raw.read(folder / "ampm.raw")["Transient Analysis"]
    time = vector(vectors, "time")
    results = {}
    for suffix, name in (("", "linearizer"), ("_ref", "reference")):
        spans, table = levels(vectors, suffix, TRACE_CYCLES)
        say(f"{name} circuit")
        print_table(table)
        source, output = vector(vectors, "source"), vector(vectors, f"ant_board{suffix}")
        worst = (0.0, 0.0)
        for start, stop, _ in spans:
            _, end = settled_window(stop, TRACE_CYCLES)
            if end - SETTLE_SPAN - TRACE_CYCLES / CARRIER < start:
                raise rf.NotSettled(f"the level from {start * 1e9:.0f} ns is too short to show settling")
            change = rf.drift(time, output, source, CARRIER, end, TRACE_CYCLES, SETTLE_SPAN)
            if abs(change[0]) > SETTLE_DB or abs(change[1]) > SETTLE_DEG:
                raise rf.NotSettled(f"{name}: the level ending at {stop * 1e9:.0f} ns moved {change[0]:+.4f} dB and "
                                    f"{change[1]:+.3f} deg over its last {SETTLE_SPAN * 1e9:.0f} ns")
            worst = tuple(max(abs(a), abs(b)) for a, b in zip(worst, change))
        say(f"{name}: levels settled within {worst[0]:.4f} dB and {worst[1]:.3f} deg over their last "
            f"{SETTLE_SPAN * 1e9:.0f} ns")
        gain = rf.dbm(table["output_w"]) - rf.dbm(table["available_w"])
        gain_change, phase_change = rf.small_signal(gain, table["phase_deg"])
        say(f"{name}: from the first level to the second the gain moved {gain_change:+.4f} dB "
            f"and the phase {phase_change:+.3f} deg")
        table = {key: value[1:] for key, value in table.items()}
        value, index, fraction = compression(table)
        results[name] = rf.ampm(table["phase_deg"], index, fraction)
        emit(f"p1db_{name}_dbm", value)
    emit("ampm_deg", results["linearizer"])
    emit("ampm_ref_deg", results["reference"])
    if results["reference"] <= 0:
        raise rf.MeasurementError("the reference shows no AM-PM, so the ratio is undefined")
    emit("ampm_ratio", results["linearizer"] / results["reference"])
    response = raw.read(folder / "tank.raw")["AC Analysis"]
    frequency = np.real(response["frequency"])
    for suffix, name in (("", "linearizer"), ("_ref", "reference")):
        key = next((k for k in (f"gate_diff{suffix}", f"v(gate_diff{suffix})") if k in response), None)
        if key is None:
            raise rf.MeasurementError(f"tank.raw has no gate_diff{suffix}")
        gain = np.abs(response[key])
        peak = int(np.argmax(gain))
        if peak in (0, len(gain) - 1):
            raise rf.MeasurementError(f"the {name} tank peaks at the edge of the sweep")
        emit(f"tank_{name}_ghz", frequency[peak] / 1e9)
    return 0


def two_port(plot, first, second):
    s = np.empty((len(plot["frequency"]), 2, 2), dtype=complex)
    for row, port_row in enumerate((first, second)):
        for column, port_column in enumerate((first, second)):
            s[:, row, column] = plot[f"s_{port_row}_{port_column}"]
    return np.real(plot["frequency"]), s


def worst_two_ports(folder, case, label):
    """Least K, its frequency and largest |delta| of a case's differential and two common-mode two-ports."""
    worst = []
    for mode, ports in (("dm", (1, 2)), ("cm", (3, 4)), ("cml", (5, 6))):
        plot = raw.read(folder / f"stability_{case}{mode}.raw")["SP Analysis"]
        frequency, s = two_port(plot, *ports)
        k, delta = rf.rollett(s, frequency)
        k_min = rf.worst_in_band(frequency, k, 0.1e9, 10e9, min)
        delta_max = rf.worst_in_band(frequency, delta, 0.1e9, 10e9, max)
        at = frequency[int(np.argmin(k))]
        name = {"dm": "differential", "cm": "common-mode", "cml": "common-mode against gnd_pa"}[mode]
        say(f"{label}{name}: K min {k_min:.3f} at {at / 1e9:.2f} GHz, |delta| max {delta_max:.3f}")
        if not case:
            emit(f"k_{mode}_min", k_min)
        worst.append((k_min, at, delta_max))
    k_min, at, _ = min(worst)
    return k_min, at, max(item[2] for item in worst)


def band_s11(folder, case):
    band = raw.read(folder / f"stability_{case}band.raw")["SP Analysis"]
    network = rf.two_port(*two_port(band, 1, 2))
    return rf.worst_in_band(network.f, network.s_db[:, 0, 0], 2.400e9, 2.4835e9, max)


def tie_figures(folder, cases, suffix):
    """The worst K, its frequency, |delta| and S11 over a group of tie cases."""
    ties = [worst_two_ports(folder, f"tie_{case}_", f"{label}, ") + (band_s11(folder, f"tie_{case}_"),)
            for case, label in cases]
    k_min, at, _, _ = min(ties)
    emit(f"k_min_{suffix}", k_min)
    emit(f"k_min_{suffix}_ghz", at / 1e9)
    emit(f"delta_max_{suffix}", max(tie[2] for tie in ties))
    emit(f"s11_max_db_{suffix}", max(tie[3] for tie in ties))


def stability(folder):
    k_min, at, delta_max = worst_two_ports(folder, "", "")
    emit("k_min", k_min)
    emit("k_min_ghz", at / 1e9)
    emit("delta_max", delta_max)
    emit("s11_max_db", band_s11(folder, ""))

    # gnd_ant tied by 1 pF to gnd_pa, then to vss
    tie_figures(folder, (("pa", "gnd_ant 1 pF to gnd_pa"), ("vss", "gnd_ant 1 pF to vss")), "tie")

    # gnd_tx tied to vss by 0.5 pF, then 100 ohm, with gnd_ant tied to vss
    tie_figures(folder, (("tx_c", "gnd_tx 0.5 pF to vss"), ("tx_r", "gnd_tx 100 ohm to vss")), "tie_tx")
    return 0


def startup(folder, band=0.02):
    operating = next(iter(raw.read(folder / "startup_op.raw").values()))
    record = raw.read(folder / "startup.raw")["Transient Analysis"]
    time = vector(record, "time")
    controls = {name: vector(record, name) for name in ("vdd_pa_board", "vdd_driver_board", "kick")}
    nominal = {name: float(vector(operating, name)[0]) for name in controls}
    windows = settle.quiet_windows(time, controls, nominal)
    currents = {branch: (-vector(record, f"i({branch})"), -float(vector(operating, f"i({branch})")[0]))
                for branch in ("vpa", "vdrv")}
    try:
        value, branch, start = settle.worst_settling(time, windows, currents, band)
    except rf.NotSettled as error:
        say(f"unsettled: {error}")
        return 0
    say(f"{len(windows)} quiet windows; slowest is {branch} after the event at {start * 1e6:.2f} us")
    emit("settle_us", value * 1e6)
    return 0


def unbiased(folder):
    """Peaks with vdd_pa alone (2 to 3 us), then with vdd_driver but no iref (5 to 6 us)."""
    vectors = raw.read(folder / "unbiased.raw")["Transient Analysis"]
    devices = json.loads(DEVICES.read_text())
    for key, name in (("lv", "peak_lv_v"), ("hv", "peak_hv_v")):
        worst = max((stress.peaks(devices, vectors, start, stop)[key] + (label,)
                     for start, stop, label in ((2e-6, 3e-6, "vdd_pa alone"), (5e-6, 6e-6, "no iref"))),
                    key=lambda item: item[0])
        emit(name, worst[0])
        say(f"{name} at {worst[1]}, {worst[2]}")
    return 0


def kick_starts(time, shape):
    """Times at which the kick marker rises through half its height."""
    rising = (shape[1:] > 0.5) & (shape[:-1] <= 0.5)
    return time[1:][rising]


def ring_down(time, response, start, window, floor=0.1, late=10e-9):
    """A kick's peak in its first nanosecond, the time until it stays under floor x peak, and
    its largest value from late on to the window's end as a share of the peak."""
    inside = (time >= start) & (time < start + window)
    peak = np.max(np.abs(response[inside & (time < start + 1e-9)]))
    above = np.flatnonzero(inside & (np.abs(response) > floor * peak))
    residual = np.max(np.abs(response[inside & (time >= start + late)]))
    return peak, time[above[-1]] - start, residual / peak


def cmkick(folder, ring=30e-9, step=1e-12):
    """Common-mode ring of the gate and drain pairs after each kick, against the same run without the kick."""
    kicked = raw.read(folder / "cmkick.raw")["Transient Analysis"]
    reference = raw.read(folder / "cmkick_ref.raw")["Transient Analysis"]
    starts = kick_starts(vector(kicked, "time"), vector(kicked, "shape"))
    if len(starts) != 3:
        raise rf.MeasurementError(f"expected three kicks, found {len(starts)}")

    # the level steps 2 ns after each ring window closes
    window = ring - 2e-9
    stop = min(vector(kicked, "time")[-1], vector(reference, "time")[-1])
    if stop < starts[-1] + window:
        raise rf.TruncatedRecord(f"the record stops at {stop * 1e9:.1f} ns, inside the last ring")
    grid = np.arange(0.0, stop, step)

    def common_mode(record, first, second):
        time = vector(record, "time")
        mean = 0.5 * (vector(record, first) + vector(record, second)) - vector(record, "gnd_pa")
        return np.interp(grid, time, mean)

    figures = {}
    for pair, first, second in (("gate", "gate_p", "gate_n"), ("drain", "drain_p", "drain_n")):
        response = common_mode(kicked, first, second) - common_mode(reference, first, second)
        before = np.max(np.abs(response[(grid > starts[0] - 10e-9) & (grid < starts[0] - 1e-9)]))
        rings = []
        for start in starts:
            peak, lasted, residual = ring_down(grid, response, start, window)
            if before > 0.1 * peak:
                raise rf.MeasurementError(f"the runs differ by {before * 1e3:.2f} mV before the first kick")
            rings.append((peak, lasted, residual))
            say(f"{pair} pair, kick at {start * 1e9:.0f} ns: {peak * 1e3:.1f} mV, under 10% after "
                f"{lasted * 1e9:.2f} ns, {100 * residual:.2f}% left after 10 ns")
        figures[pair] = rings
    emit("cm_kick_mv", min(peak for peak, _, _ in figures["gate"]) * 1e3)
    emit("cm_ring_ns", max(lasted for _, lasted, _ in figures["gate"]) * 1e9)
    emit("cm_late_pct", max(residual for _, _, residual in figures["gate"]) * 100)
    emit("cm_drain_ring_ns", max(lasted for _, lasted, _ in figures["drain"]) * 1e9)
    emit("cm_drain_late_pct", max(residual for _, _, residual in figures["drain"]) * 100)
    return 0


BENCHES = {"sweep": sweep, "hd2": hd2, "ampm": ampm, "stability": stability, "startup": startup,
           "unbiased": unbiased, "cmkick": cmkick}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in BENCHES:
        print(f"usage: python -m peakrange.post {{{','.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        return BENCHES[argv[0]](folder)
    except (rf.MeasurementError, raw.RawError, OSError, KeyError) as error:
        print(f"error: {argv[0]}: {error}", file=sys.stderr)
        say(f"{argv[0]} gave no figure: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
