import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

EDGES = 5
RESET = "v(xdut.rst)"
SUPPLIES = {"ivdd_na": "i(vpix)", "ivr_na": "i(vr)", "ibias_na": "i(vbias)"}

# a smaller excursion of RST is solver noise of a pixel that never resets
LEAST_SWING_V = 0.1


class InputError(Exception):
    pass


def read_columns(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise InputError(f"cannot read {path} ({error.strerror or error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    if not lines:
        raise InputError(f"{path} is empty")
    names = lines[0][1]
    if names[0] != "time":
        raise InputError(f"{path}:{lines[0][0]}: the first column is {names[0]}, not time")
    if len(set(names)) != len(names):
        raise InputError(f"{path}:{lines[0][0]}: a column name is repeated")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise InputError(f"{path}:{number}: {len(fields)} values where the header names {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: '{' '.join(fields)}' is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: '{' '.join(fields)}' holds a value that is not finite")
        if rows and values[0] < rows[-1][0]:
            raise InputError(f"{path}:{number}: time {fields[0]} goes back from {rows[-1][0]!r}")
        rows.append(values)
    if len(rows) < 2:
        raise InputError(f"{path}: {len(rows)} rows of samples, too few for a waveform")

    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def column(columns, name, path):
    if name not in columns:
        raise InputError(f"{path}: no column {name}")
    return columns[name]


def rising_edges(time, voltage, level=None):
    """Times at which voltage rises through level, by default half of its swing."""
    return crossings(time, voltage, level, rising=True)


def falling_edges(time, voltage, level=None):
    return crossings(time, voltage, level, rising=False)


def crossings(time, voltage, level, rising):
    low, high = float(voltage.min()), float(voltage.max())
    if high - low < LEAST_SWING_V:
        return []
    above = voltage - ((low + high) / 2 if level is None else level)
    if not rising:
        above = -above
    edges = []
    for index in np.flatnonzero((above[:-1] < 0) & (above[1:] >= 0)):
        fraction = -above[index] / (above[index + 1] - above[index])
        edges.append(float(time[index] + fraction * (time[index + 1] - time[index])))
    return edges


def reset_widths(rises, falls, stop):
    """Width of each reset that starts before stop: from its rising edge to the next falling edge."""
    widths = []
    for rise in rises:
        if rise >= stop:
            break
        ends = [fall for fall in falls if fall > rise]
        if not ends:
            raise InputError(f"RST rises at {rise!r} s and never falls")
        widths.append(ends[0] - rise)
    return widths


def average(time, current, start, stop):
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(values, times)) / (stop - start)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/pulse_rate.py")
    parser.add_argument("data", help="wrdata file of the run, in $SIGNOFF_DIR")
    parser.add_argument("--supply", action="store_true", help="average the supply currents instead")
    arguments = parser.parse_args(argv)
    bench = "pixel_supply" if arguments.supply else "pixel_rate"

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("$SIGNOFF_DIR is not set")
        path = Path(folder) / arguments.data
        columns = read_columns(path)
        time = columns["time"]
        edges = rising_edges(time, column(columns, RESET, path))
        if len(edges) < EDGES:
            print(f"{bench}: {len(edges)} resets within the window, {EDGES} needed; no figure")
            return 0
        first, last = edges[0], edges[EDGES - 1]
        if not last > first:
            raise InputError(f"{path}: the first and the fifth reset are both at {first!r} s")

        if not arguments.supply:
            # RST of the fifth reset is still high when the run stops
            reset = column(columns, RESET, path)
            widths = reset_widths(edges, falling_edges(time, reset), last)
            print(f"f_khz = {(EDGES - 1) / (last - first) / 1e3!r}")
            print(f"rst_ns = {min(widths) * 1e9!r}")
            print(f"rst_max_ns = {max(widths) * 1e9!r}")
            return 0

        # ngspice counts a source's current into its positive node, so a supply that delivers reads negative
        drawn = {name: -average(time, column(columns, source, path), first, last) * 1e9
                 for name, source in SUPPLIES.items()}
    except InputError as error:
        print(f"pulse_rate: {error}", file=sys.stderr)
        return 1

    print(f"idd_ua = {sum(drawn.values()) / 1e3!r}")
    for name, value in drawn.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
