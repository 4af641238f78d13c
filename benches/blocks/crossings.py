"""Run every block bench at typical and at the crossings of process, passives, supply and temperature."""

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ["driver", "power_stage", "bias", "range_select", "stack_dc"]

# transistors, passives, temperature, vdd_pa, vdd_driver
CROSSINGS = {
    "tt": ("tt", "typ", 27, 1.8, 1.2),
    "slow_cold": ("ss", "wcs", -20, 1.62, 1.08),
    "fast_hot_low": ("ff", "bcs", 85, 1.62, 1.08),
    "ss_bcs": ("ss", "bcs", 27, 1.8, 1.2),
    "ff_wcs": ("ff", "wcs", 27, 1.8, 1.2),
}

# echo lines only: a meas result pads its name and puts two spaces after the sign
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*) =(?: (\S.*)| ?)$")
STATE = re.compile(r"^state (\w+)\s*$")
FAILED_MEASURE = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\s.*failed!")


def corner_deck(text, crossing):
    mos, passives, temp, vdd_pa, vdd_driver = CROSSINGS[crossing]
    rules = [
        (r"\.lib cornerMOSlv\.lib \S+", f".lib cornerMOSlv.lib mos_{mos}", True),
        (r"\.lib cornerMOShv\.lib \S+", f".lib cornerMOShv.lib mos_{mos}", False),
        (r"\.lib cornerRES\.lib \S+", f".lib cornerRES.lib res_{passives}", True),
        (r"\.lib cornerCAP\.lib \S+", f".lib cornerCAP.lib cap_{passives}", True),
        (r"\.lib cornerDIO\.lib \S+", f".lib cornerDIO.lib dio_{mos}", False),
        (r"\.temp \S+", f".temp {temp}", True),
        (r"\.param vdd_pa=\S+", f".param vdd_pa={vdd_pa}", False),
        (r"\.param vdd_driver=\S+", f".param vdd_driver={vdd_driver}", False),
    ]
    for pattern, line, required in rules:
        text, count = re.subn(rf"^{pattern}[ \t]*$", line, text, flags=re.M | re.I)
        if count > 1 or (required and count == 0):
            raise ValueError(f"expected one line '{pattern}', found {count}")

    # a corner line the rules do not know would keep its typical value unseen
    for library in re.findall(r"^\.lib\s+(\S+)", text, flags=re.M | re.I):
        if library.lower() not in {"cornermoslv.lib", "cornermoshv.lib", "cornerres.lib", "cornercap.lib", "cornerdio.lib"}:
            raise ValueError(f"unhandled corner library {library}")
    return text


def spiceinit(pdk_root):
    kit = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    return (kit.read_text()
            + f"\nsetcs sourcepath = ( $sourcepath {ROOT / 'build/cells'} {ROOT / 'top'} )\n"
            + "set num_threads=1\n")


def parse(log):
    figures = {}
    errors = 0
    suspect = False
    prefix = ""
    for line in log.splitlines():
        if line.lower().startswith("error") or FAILED_MEASURE.match(line):
            errors += 1
            suspect = True
            continue

        # an analysis that completes starts clean vectors
        if line.startswith("No. of Data Rows"):
            suspect = False
            continue
        state = STATE.match(line)
        if state:
            prefix = state.group(1) + "."
            continue
        figure = FIGURE.match(line)
        if figure:
            words = (figure.group(2) or "").split()
            figures[prefix + figure.group(1)] = (words[0] if words else "", suspect)
    return figures, errors


def run(bench, crossing, build, pdk_root, timeout):
    folder = build / bench / crossing
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    try:
        deck.write_text(corner_deck((ROOT / "benches/blocks" / f"{bench}.sp").read_text(), crossing))
    except ValueError as error:
        return {"status": f"deck not made, {error}", "seconds": 0.0, "figures": {}, "errors": 0}
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=pdk_root, OMP_NUM_THREADS="1")

    # Line-buffered stdout keeps each error message next to the figure that it spoils.
    start = time.monotonic()
    with open(folder / "ngspice.log", "w") as log:
        try:
            code = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", deck.name], cwd=folder,
                                  stdout=log, stderr=subprocess.STDOUT, env=env, timeout=timeout).returncode
            status = "ok" if code == 0 else f"ngspice exit {code}"
        except subprocess.TimeoutExpired:
            status = f"timed out after {timeout} s"
    seconds = time.monotonic() - start

    figures, errors = parse((folder / "ngspice.log").read_text(errors="replace"))
    return {"status": status, "seconds": seconds, "figures": figures, "errors": errors}


def cell(result, figure):
    # A bench prints a flag such as p1db_not_reached_hi only when that step failed.
    flag = "_not_" in figure
    if figure not in result["figures"]:
        if result["status"] != "ok":
            return f"FAIL ({result['status']})"
        return "no" if flag else "FAIL (not printed)"
    text, suspect = result["figures"][figure]
    if flag:
        return "FAIL (flag set)"
    if not text:
        return "FAIL (no value)"
    try:
        value = float(text)
    except ValueError:
        return f"FAIL ({text})"
    if not math.isfinite(value):
        return f"FAIL ({text})"
    if suspect:
        return f"FAIL (after error, {value:.4g})"
    return f"{value:.4g}"


def build_table(results):
    rows = []
    for bench in BENCHES:
        names = []
        for crossing in CROSSINGS:
            for name in results[bench, crossing]["figures"]:
                if name not in names:
                    names.append(name)

        # run status row
        status = []
        for crossing in CROSSINGS:
            result = results[bench, crossing]
            if result["status"] != "ok":
                status.append(f"FAIL ({result['status']})")
            elif result["errors"]:
                status.append(f"ok, {result['errors']} errors, {result['seconds']:.0f} s")
            else:
                status.append(f"ok, {result['seconds']:.0f} s")
        rows.append((bench, "run", status))

        if not names:
            rows.append((bench, "figures", ["FAIL (none printed)"] * len(CROSSINGS)))
        for name in names:
            rows.append((bench, name, [cell(results[bench, crossing], name) for crossing in CROSSINGS]))
    return rows


def write_rst(path, rows, heading):
    lines = [heading, "", ".. list-table::", "   :header-rows: 1", ""]
    lines += ["   * - Bench", "     - Figure"] + [f"     - {crossing}" for crossing in CROSSINGS]
    for bench, name, values in rows:
        lines += [f"   * - {bench}", f"     - ``{name}``"] + [f"     - {value}" for value in values]
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build/crossings")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2, 3])
    parser.add_argument("--timeout", type=int, default=3600, help="seconds a run")
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    arguments = parser.parse_args()
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")

    for name in ["driver", "ps_core", "linearizer", "bias", "range_select"]:
        if not (ROOT / "build/cells" / f"{name}.spice").is_file():
            sys.exit(f"crossings: build/cells/{name}.spice is missing, run make netlists")

    benches = arguments.bench or BENCHES
    crossings = arguments.crossing or list(CROSSINGS)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    if subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                      capture_output=True, text=True).stdout.strip():
        commit += " with local changes"
    started = datetime.datetime.now()
    clock = time.monotonic()

    # longest benches first, so the pool ends together
    jobs = [(bench, crossing) for bench in benches for crossing in crossings]
    jobs.sort(key=lambda job: job[0] != "power_stage")
    results = {}
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = {pool.submit(run, bench, crossing, arguments.build, pdk_root, arguments.timeout): (bench, crossing)
                   for bench, crossing in jobs}
        for future in concurrent.futures.as_completed(futures):
            bench, crossing = futures[future]
            results[bench, crossing] = future.result()
            print(f"{bench:13} {crossing:13} {results[bench, crossing]['status']} "
                  f"({results[bench, crossing]['seconds']:.0f} s)", flush=True)

    # benches or crossings left out of this run show as not run
    missing = {"status": "not run", "seconds": 0.0, "figures": {}, "errors": 0}
    for bench in BENCHES:
        for crossing in CROSSINGS:
            results.setdefault((bench, crossing), missing)

    wall = time.monotonic() - clock
    heading = (f"Block benches by make crossings on commit {commit}, started "
               f"{started:%Y-%m-%d %H:%M}, {wall / 60:.1f} min wall with {arguments.jobs} runs at once.")
    rows = build_table(results)
    arguments.build.mkdir(parents=True, exist_ok=True)
    write_rst(arguments.build / "table.rst", rows, heading)
    with open(arguments.build / "table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "figure"] + list(CROSSINGS))
        for bench, name, values in rows:
            writer.writerow([bench, name] + values)

    width = max(len(name) for _, name, _ in rows)
    print(heading)
    print(f"{'bench':13} {'figure':{width}} " + " ".join(f"{crossing:>13}" for crossing in CROSSINGS))
    for bench, name, values in rows:
        print(f"{bench:13} {name:{width}} " + " ".join(f"{value:>13}" for value in values))

    failures = sum(value.startswith("FAIL") for _, _, values in rows for value in values)
    broken = [job for job in jobs if results[job]["status"] != "ok"]
    print(f"table in {arguments.build / 'table.rst'}, {failures} cells failed, {len(broken)} runs failed")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
