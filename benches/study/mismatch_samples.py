"""Rate at 20 pA over many mismatch samples, on the derived photodiode card.

Runs benches/pixel_rate.sp through benches/standin.py on the built netlists of pfm_pixel and
pfm_bias, one folder a sample under build/study/mismatch_samples/, and prints for each corner the
mean, sigma/mean over all samples and over each block of 40, the extremes and the samples outside
3.0 kHz to 5.0 kHz.
"""

import argparse
import os
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from headers import header

ROOT = Path(__file__).resolve().parents[2]
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -20), "ss_hot": ("ss", 85), "ff_cold": ("ff", -20), "ff_hot": ("ff", 85)}

# the inverter of the compact front-end study in place of X3, for comparison with the schematic's
STUDY_INVERTER = {
    "XMP3 RST REL VDD VDD sg13_lv_pmos w=0.15u": "XMP3 RST REL VDD VDD sg13_lv_pmos w=0.3u",
    "XMN3 N1 REL VSS VSS sg13_lv_nmos w=0.3u": "XMN3 RST REL VSS VSS sg13_lv_nmos w=0.15u",
}
TRIGGER = ("XMN4 ", "XMN5 ")


def sample(job):
    folder, netlist, corner, seed = job
    folder.mkdir(parents=True, exist_ok=True)
    process, temp = CORNERS[corner]
    (folder / "header.spice").write_text(header(process, temp, seed=seed, mismatch=True,
                                                title=f"{corner} sample {seed}"))
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder / "run"), PDK="ihp-sg13g2")
    post = f"{sys.executable} {ROOT / 'benches' / 'pulse_rate.py'} rst.dat"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "standin.py"), str(ROOT / "benches" / "pixel_rate.sp"),
                             "--post", post], cwd=ROOT, env=environment, capture_output=True, text=True)
    match = re.search(r"^f_khz = (\S+)", result.stdout, re.M)
    return float(match[1]) if match else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--study-inverter", action="store_true")
    parser.add_argument("--netlist", type=Path,
                        help="pfm_pixel and pfm_bias from another netlist, such as the cells.spice of a sign-off run")
    arguments = parser.parse_args()

    if arguments.netlist:
        cells = arguments.netlist.read_text()
        for cell in ("pfm_pixel", "pfm_bias"):
            if not re.search(rf"^\.subckt {cell} ", cells, re.M | re.I):
                sys.exit(f"mismatch_samples: {arguments.netlist} holds no .subckt {cell}")
    else:
        cells = "".join((ROOT / "build" / "spice" / f"{cell}.spice").read_text() for cell in ("pfm_pixel", "pfm_bias"))
    if arguments.study_inverter:
        for new, old in STUDY_INVERTER.items():
            if new not in cells:
                sys.exit(f"mismatch_samples: the netlist has no line '{new}'")
            cells = cells.replace(new, old)
        cells = "".join(line for line in cells.splitlines(keepends=True) if not line.startswith(TRIGGER))
    variant = "study_inverter" if arguments.study_inverter else "netlist" if arguments.netlist else "schematic"
    base = ROOT / "build" / "study" / "mismatch_samples" / variant
    base.mkdir(parents=True, exist_ok=True)
    netlist = base / "cells.spice"
    netlist.write_text(cells)

    jobs = [(base / f"{corner}_{seed}", netlist, corner, seed)
            for corner in arguments.corners for seed in range(1, arguments.samples + 1)]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        rates = list(pool.map(sample, jobs))

    for corner in arguments.corners:
        values = [(seed, rate) for (_, _, where, seed), rate in zip(jobs, rates) if where == corner]
        found = [rate for _, rate in values if rate is not None]
        blocks = [found[start:start + 40] for start in range(0, len(found) - 39, 40)]
        spread = ", ".join(f"{100 * statistics.stdev(block) / statistics.mean(block):.2f}" for block in blocks)
        outside = [f"{seed} ({rate:.3f})" if rate is not None else f"{seed} (no figure)"
                   for seed, rate in values if rate is None or not 3.0 <= rate <= 5.0]
        print(f"{variant} {corner}: {len(found)} of {len(values)} samples, mean {statistics.mean(found):.4f} kHz, "
              f"sigma/mean {100 * statistics.stdev(found) / statistics.mean(found):.2f} %, per 40 samples {spread} %, "
              f"from {min(found):.3f} to {max(found):.3f} kHz, outside 3.0 to 5.0 kHz: {', '.join(outside) or 'none'}")


if __name__ == "__main__":
    main()
