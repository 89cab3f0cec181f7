"""Build times: the median of five builds of each description and of the whole library."""

import statistics
import sys
import tempfile
import time
from pathlib import Path

from . import missing
from .build import build_file
from .describe import DescriptionError

REPEATS = 5
GOAL_SECONDS = 1.0


def timed(paths, out):
    start = time.perf_counter()
    for path in paths:
        build_file(path, out)
    return time.perf_counter() - start


def median_time(paths, out):
    return statistics.median(timed(paths, out) for _ in range(REPEATS))


@missing.one_line("snopix.benchmark")
def main(argv=None):
    paths = [Path(argument) for argument in (argv if argv is not None else sys.argv[1:])]
    if not paths:
        print("usage: python -m snopix.benchmark DESCRIPTION...", file=sys.stderr)
        return 2
    missing.kit()
    missing.files(paths)
    try:
        return report(paths)
    except DescriptionError as error:
        print(f"snopix.benchmark: {error}", file=sys.stderr)
        return 1


def report(paths):
    with tempfile.TemporaryDirectory() as folder:
        out = Path(folder)
        print(f"{'description':32} {'median s':>9}  of {REPEATS} builds, goal {GOAL_SECONDS:g} s a cell")
        for path in paths:
            seconds = median_time([path], out)
            flag = "" if seconds < GOAL_SECONDS else "  over the goal"
            print(f"{path.stem:32} {seconds:9.3f}{flag}")
        total = median_time(paths, out)
        print(f"{'library (' + str(len(paths)) + ' descriptions)':32} {total:9.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
