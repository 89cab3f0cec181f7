import math
import os
import re
import sys
from pathlib import Path

POINTS = ("i_vminus_pa", "i_mid_pa", "i_reset_pa")


class InputError(Exception):
    pass


def read_currents(path):
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise InputError(f"cannot read {path} ({error.strerror or error})") from None

    currents = {}
    for name in POINTS:
        found = re.findall(rf"^\s*{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        if not found:
            raise InputError(f"{path}: no {name}")
        if len(found) > 1:
            raise InputError(f"{path}: {name} is printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise InputError(f"{path}: {name} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise InputError(f"{path}: {name} = {found[0]} is not a current")
        currents[name] = value
    return currents


# positive currents leave PD, as the photocurrent does
def figures(currents):
    values = list(currents.values())
    return {
        "icharge_pa": max([-value for value in values if value < 0], default=0.0),
        "idischarge_pa": max([value for value in values if value > 0], default=0.0),
        "ileak_spread_pa": max(values) - min(values),
    }


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise InputError("$SIGNOFF_DIR is not set")
        results = figures(read_currents(Path(folder) / "run.log"))
    except InputError as error:
        print(f"pd_leak: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value!r}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
