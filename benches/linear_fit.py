import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from pulse_rate import EDGES, RESET, InputError, column, read_columns, rising_edges

TOLERANCE = 0.10

# a window holds at least three points and no point without a rate, and of two equally wide
# windows (current ratios within SAME_WIDTH) the one at the lower currents is taken
LEAST_POINTS = 3
SAME_WIDTH = 1e-9


def read_points(path):
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise InputError(f"cannot read {path} ({error.strerror or error})") from None

    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 2:
            raise InputError(f"{path}:{number}: '{line.strip()}' is not a point file and a photocurrent")
        try:
            current = float(fields[1])
        except ValueError:
            raise InputError(f"{path}:{number}: photocurrent '{fields[1]}' is not a number") from None
        if not math.isfinite(current) or current <= 0:
            raise InputError(f"{path}:{number}: photocurrent {fields[1]} A is not a positive number")
        points.append((fields[0], current))

    if len(points) < LEAST_POINTS:
        raise InputError(f"{path}: {len(points)} points, a fit needs at least {LEAST_POINTS}")
    points.sort(key=lambda point: point[1])
    for (_, lower), (name, upper) in zip(points, points[1:]):
        if picoamperes(lower) == picoamperes(upper):
            raise InputError(f"{path}: {name} repeats the photocurrent {upper!r} A")
    return points


def picoamperes(current):
    return np.format_float_positional(current * 1e12, precision=6, unique=False, trim="-")


def point_rate(path):
    columns = read_columns(path)
    edges = rising_edges(columns["time"], column(columns, RESET, path))
    if len(edges) < EDGES:
        return None, len(edges)
    first, last = edges[0], edges[EDGES - 1]
    if not last > first:
        raise InputError(f"{path}: the first and the fifth reset are both at {first!r} s")
    return (EDGES - 1) / (last - first), len(edges)


def fit(currents, rates):
    # least squares on relative error, sum(((a + b I) / f - 1)^2), which weights each point by 1/f^2.
    # The currents are scaled to about 1, because amperes beside hertz leave the two columns 1e12 apart.
    scale = float(np.max(currents))
    design = np.column_stack((1 / rates, currents / scale / rates))
    (offset, slope), *_ = np.linalg.lstsq(design, np.ones(len(rates)), rcond=None)
    return float(offset), float(slope) / scale


def is_linear(currents, rates):
    offset, slope = fit(currents, rates)
    if not slope > 0:
        return False
    fitted = offset + slope * currents
    if np.any(fitted <= 0):
        return False
    if np.max(np.abs(rates / fitted - 1)) > TOLERANCE:
        return False
    return currents[0] >= offset / slope


def check_sweep(currents, rates):
    if len(currents) != len(rates):
        raise InputError(f"{len(currents)} photocurrents against {len(rates)} rates")
    if len(currents) < LEAST_POINTS:
        raise InputError(f"{len(currents)} points, a fit needs at least {LEAST_POINTS}")
    for current in currents:
        if not (math.isfinite(current) and current > 0):
            raise InputError(f"photocurrent {current!r} A is not a positive number")
    for lower, upper in zip(currents, currents[1:]):
        if not upper > lower:
            raise InputError(f"photocurrents {lower!r} A and {upper!r} A are not in rising order")
    for current, rate in zip(currents, rates):
        if rate is not None and not (math.isfinite(rate) and rate > 0):
            raise InputError(f"the rate at {picoamperes(current)} pA is {rate!r} Hz, not a positive number")


def widest_window(currents, rates):
    check_sweep(currents, rates)
    best = None
    for low in range(len(currents)):
        for high in range(low + LEAST_POINTS - 1, len(currents)):
            if any(rate is None for rate in rates[low:high + 1]):
                break
            ratio = currents[high] / currents[low]
            if best is not None and ratio <= best[2] * (1 + SAME_WIDTH):
                continue
            inside = slice(low, high + 1)
            if is_linear(np.array(currents[inside]), np.array(rates[inside])):
                best = (low, high, ratio)
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/linear_fit.py")
    parser.add_argument("points", help="point list of the sweep, in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("$SIGNOFF_DIR is not set")
        points = read_points(Path(folder) / arguments.points)
        currents = [current for _, current in points]

        # rates from the first five resets
        counts, rates = [], []
        for name, _ in points:
            rate, count = point_rate(Path(folder) / name)
            rates.append(rate)
            counts.append(count)
        window = widest_window(currents, rates)
    except InputError as error:
        print(f"linear_fit: {error}", file=sys.stderr)
        return 1

    # figures
    for current, rate, count in zip(currents, rates, counts):
        if rate is None:
            print(f"linear_fit: {picoamperes(current)} pA: {count} resets within the window, {EDGES} needed; no rate")
        else:
            print(f"f_{picoamperes(current).replace('.', 'p')}pa_hz = {rate!r}")

    if window is None:
        unmeasured = sum(rate is None for rate in rates)
        if unmeasured:
            # a point without a rate might have closed a window, so the range is unknown
            print(f"linear_fit: no {LEAST_POINTS} consecutive points with a rate lie within {TOLERANCE * 100:g} % "
                  f"of a fit above its dark-equivalent current, and {unmeasured} of {len(rates)} points gave no "
                  "rate; no range_db")
            return 0
        print(f"linear_fit: every point gave a rate, and no {LEAST_POINTS} consecutive points lie within "
              f"{TOLERANCE * 100:g} % of a fit above its dark-equivalent current, so the widest linear window "
              "is empty")
        print("range_db = 0.0")
        return 0
    low, high, ratio = window
    print(f"range_db = {20 * math.log10(ratio)!r}")
    print(f"range_low_pa = {round(currents[low] * 1e12, 6)!r}")
    print(f"range_high_pa = {round(currents[high] * 1e12, 6)!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
