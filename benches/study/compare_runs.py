"""Figures of two sign-off runs of the same tree, listed where they differ by more than a tolerance.

Reads from each run folder (build/signoff/NAME) the figures of report.json, every row and corner of
spec/values.csv and every "name = number" line that a bench printed in its run folders under spec/.
A figure that one run has and the other lacks is listed too. Exits with 1 when anything is listed.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
LOGS = ("command.log", "post.log", "run.log")


def fail(message):
    sys.exit(f"compare_runs: {message}")


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        fail(f"{where}: {text!r} is not a number")
    if not math.isfinite(value):
        fail(f"{where}: {text!r} is not a finite number")
    return value


def report_figures(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        fail(f"{path}: {error.strerror or error}")
    except json.JSONDecodeError as error:
        fail(f"{path}: not JSON ({error.msg}, line {error.lineno})")
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict) or not figures:
        fail(f"{path}: no figures")
    return {f"report {name}": number(value, f"{path} {name}") for name, value in figures.items()}


def table_values(folder):
    path = folder / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except OSError as error:
        fail(f"{path}: {error.strerror or error}")
    if not rows or not {"row", "where", "value", "netlist"} <= set(rows[0]):
        fail(f"{path}: no rows with the columns row, where, value and netlist")
    values = {}
    for line, row in enumerate(rows, start=2):
        key = f"values {row['row']} at {row['where']} ({row['netlist']})"
        if key in values:
            fail(f"{path}:{line}: {key} is listed twice")
        values[key] = number(row["value"], f"{path}:{line}")
    return values


def printed_figures(folder):
    figures = {}
    for log in sorted(path for name in LOGS for path in (folder / "spec").glob(f"*/*/{name}")):
        seen = {}
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match is None:
                continue
            name = match[1]
            seen[name] = seen.get(name, 0) + 1
            suffix = f" #{seen[name]}" if seen[name] > 1 else ""
            key = f"printed {log.relative_to(folder / 'spec')} {name}{suffix}"
            figures[key] = number(match[2], f"{log}: {line.strip()}")
    return figures


def figures(folder):
    if not folder.is_dir():
        fail(f"{folder} is not a run folder")
    return {**report_figures(folder), **table_values(folder), **printed_figures(folder)}


def change(old, new):
    if old == new:
        return 0.0
    if old == 0:
        return math.inf
    return 100 * (new - old) / abs(old)


def compare(base, candidate, tolerance):
    moved = []
    for key in sorted(base.keys() | candidate.keys()):
        if key not in candidate:
            moved.append(f"{key}: {base[key]:.7g} in the base run only")
        elif key not in base:
            moved.append(f"{key}: {candidate[key]:.7g} in the candidate run only")
        else:
            percent = change(base[key], candidate[key])
            if abs(percent) > tolerance:
                moved.append(f"{key}: {base[key]:.7g} -> {candidate[key]:.7g} ({percent:+.3f} %)")
    return moved


def main(argv=None):
    parser = argparse.ArgumentParser(prog="compare_runs.py")
    parser.add_argument("base", type=Path, help="run folder of the base run, such as build/signoff/pfm")
    parser.add_argument("candidate", type=Path)
    parser.add_argument("--tolerance", type=float, default=0.1, help="percent of the base value")
    arguments = parser.parse_args(argv)

    base = figures(arguments.base)
    candidate = figures(arguments.candidate)
    moved = compare(base, candidate, arguments.tolerance)
    for line in moved:
        print(line)
    print(f"{len(moved)} of {len(base.keys() | candidate.keys())} figures differ by more than "
          f"{arguments.tolerance:g} % or are in one run only")
    return 1 if moved else 0


if __name__ == "__main__":
    sys.exit(main())
