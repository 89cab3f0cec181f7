"""The pixel's benches at the crossings that the specification's ranges allow, on the derived
photodiode card: the sf and fs corners at -20 C and 85 C, and the supply at 1.08 V and 1.32 V.

Each run goes through benches/standin.py in its own folder under build/study/crossings/, and one
line a run is printed with the figures.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from headers import header

ROOT = Path(__file__).resolve().parents[2]
PYTHON = sys.executable

POSTS = {
    "comparator_dc": None,
    "pixel_rate": f"{PYTHON} {ROOT / 'benches' / 'pulse_rate.py'} rst.dat",
    "pixel_sweep": f"{PYTHON} {ROOT / 'benches' / 'linear_fit.py'} sweep.txt",
}

PLAN = [
    *[(bench, process, temp, 1.2) for bench in ("comparator_dc", "pixel_rate")
      for process in ("sf", "fs") for temp in (-20, 85)],
    *[(bench, process, temp, vdd) for bench in ("pixel_rate", "pixel_sweep")
      for process, temp in (("tt", 27), ("ss", 85), ("ff", 85)) for vdd in (1.08, 1.32)],
]


def run(job, netlist):
    bench, process, temp, vdd = job
    folder = ROOT / "build" / "study" / "crossings" / f"{bench}_{process}_{temp}_{vdd}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(process, temp, vdd))
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder / "run"), PDK="ihp-sg13g2")
    command = [PYTHON, str(ROOT / "benches" / "standin.py"), str(ROOT / "benches" / f"{bench}.sp")]
    if POSTS[bench]:
        command += ["--post", POSTS[bench]]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    if result.returncode != 0:
        return f"failed: {result.stderr.strip()}"
    printed = [line for line in result.stdout.splitlines()
               if bench != "pixel_sweep" or not re.match(r"f_\w+_hz = ", line)]
    return ", ".join(printed)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--benches", nargs="+", default=list(POSTS))
    parser.add_argument("--netlist", type=Path,
                        help="pfm_pixel and pfm_bias from another netlist, such as the cells.spice of a sign-off "
                             "run, for the pixel benches")
    arguments = parser.parse_args()

    netlist = ROOT / "build" / "study" / "crossings" / "cells.spice"
    netlist.parent.mkdir(parents=True, exist_ok=True)
    if arguments.netlist:
        if "comparator_dc" in arguments.benches:
            sys.exit("crossings: comparator_dc needs the comparator's own subcircuit, so --netlist takes "
                     "only the pixel benches")
        netlist.write_text(arguments.netlist.read_text())
    else:
        netlist.write_text("".join((ROOT / "build" / "spice" / f"{cell}.spice").read_text()
                                   for cell in ("pfm_pixel", "pfm_bias")))
    jobs = [job for job in PLAN if job[0] in arguments.benches]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(job, netlist), jobs))
    for (bench, process, temp, vdd), text in zip(jobs, results):
        print(f"{bench} {process} {temp} C {vdd} V: {text}")


if __name__ == "__main__":
    main()
