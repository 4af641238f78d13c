"""The rows of one range in a `signoff sim` run, at each corner that it ran.

`signoff sim --at range_hi=0` judges every row of its benches at the range it sets,
high-range rows too, so `make sim RANGE=lo` and `make corners` take the verdict of their
own range's rows from here. A row of that range with no figure fails, as a bench that
did not run.
"""

import argparse
import csv
import pathlib
import sys
import tomllib


def rows(config):
    """Every [[spec]] row of a configuration and the files it includes."""
    data = tomllib.loads(config.read_text())
    found = []
    for include in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        found += rows(pathlib.Path(include))
    return found + data.get("spec", [])


def of_range(row, benches, range_hi, corner):
    ranges = row.get("at", {}).get("range_hi", [0, 1])
    ranges = ranges if isinstance(ranges, list) else [ranges]
    return (row["figure"].split(".")[0] in benches and range_hi in ranges
            and corner in row.get("corners", [corner]) and "samples" not in row)


def judge(row, value):
    if "min" in row and value < row["min"]:
        return f"missed: {value:g} (at least {row['min']:g})"
    if "max" in row and value > row["max"]:
        return f"missed: {value:g} (at most {row['max']:g})"
    return f"met: {value:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m peakrange.range_rows")
    parser.add_argument("config", type=pathlib.Path)
    parser.add_argument("values", type=pathlib.Path, help="spec/values.csv of the signoff sim run")
    parser.add_argument("--range-hi", type=int, choices=[0, 1], required=True)
    parser.add_argument("--bench", action="append", required=True)
    parser.add_argument("--corner", action="append", help="tt unless given")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.values, newline="") as handle:
            values = list(csv.DictReader(handle))
    except OSError as error:
        print(f"range rows: no values from the run: {error}")
        return 1
    failed = 0
    for corner in arguments.corner or ["tt"]:
        for row in rows(arguments.config):
            if not of_range(row, arguments.bench, arguments.range_hi, corner):
                continue
            found = [float(entry["value"]) for entry in values
                     if entry["row"] == row["name"] and entry["where"].split()[0] == corner
                     and entry["value"] not in ("", "nan")]
            verdicts = [judge(row, value) for value in found]
            missed = [verdict for verdict in verdicts if not verdict.startswith("met")]
            verdict = "no figure" if not found else (missed or verdicts)[0]
            stretch = row.get("stretch", False)
            if not verdict.startswith("met") and not stretch:
                failed += 1
            print(f"{corner} range_hi={arguments.range_hi} {row['name']}{' (stretch)' if stretch else ''}, {verdict}")
    print(f"range_hi={arguments.range_hi}: {failed} rows of this range missed or gave no figure")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
