import argparse
import os
import sys
from pathlib import Path

import numpy as np

from pulse_rate import InputError, column, read_columns, rising_edges

RESET = "v(xdut.rst)"
SUPPLY = "v(vdd)"
PHOTODIODE = "v(pd)"

# stop time of the pixel_dark transient
WINDOW_S = 2.0
WINDOW_TOLERANCE = 1e-9

# PD holds when it moves less than this over the last tenth of the window
HOLD_MV = 1.0


def hold(time, voltage, path):
    end = float(time[-1])
    if abs(end - WINDOW_S) > WINDOW_TOLERANCE * WINDOW_S:
        raise InputError(f"{path}: the data end at {end!r} s, not at the end of the {WINDOW_S!r} s window")
    start = end - WINDOW_S / 10
    drift_mv = (float(voltage[-1]) - float(np.interp(start, time, voltage))) * 1e3
    return float(voltage[-1]), drift_mv


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/dark_rate.py")
    parser.add_argument("data", help="wrdata file of the run, in $SIGNOFF_DIR")
    arguments = parser.parse_args(argv)

    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("$SIGNOFF_DIR is not set")
        path = Path(folder) / arguments.data
        columns = read_columns(path)
        time = columns["time"]
        # RST crosses half the supply, the level at which the bench's counter switches
        edges = rising_edges(time, column(columns, RESET, path), level=column(columns, SUPPLY, path) / 2)
        voltage = column(columns, PHOTODIODE, path)

        if len(edges) >= 2:
            first, second = edges[:2]
            if not second > first:
                raise InputError(f"{path}: the first two resets are both at {first!r} s")
            print(f"dark_hz = {1 / (second - first)!r}")
            return 0

        hold_v, drift_mv = hold(time, voltage, path)
    except InputError as error:
        print(f"dark_rate: {error}", file=sys.stderr)
        return 1

    print(f"dark_hz = {0.0!r}")
    print(f"hold_drift_mv = {drift_mv!r}")
    if abs(drift_mv) < HOLD_MV:
        print(f"hold_v = {hold_v!r}")
    else:
        print(f"dark_rate: PD still moves ({drift_mv:.4f} mV over the last {WINDOW_S / 10:g} s, "
              f"{HOLD_MV:g} mV or more) and does not hold; no hold_v")
    return 0


if __name__ == "__main__":
    sys.exit(main())
