"""Rate at 20 pA over many mismatch samples, on the derived photodiode card.

Runs benches/pixel_rate.sp through benches/standin.py on the built netlists of pfm_pixel and
pfm_bias, one folder a sample under build/study/mismatch_samples/, and prints for each corner the
mean, sigma/mean over all samples and over each block of 40, the extremes and the samples outside
3.0 kHz to 5.0 kHz. A sample that gives no figure, such as one that stops with "Timestep too
small", is listed with them.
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
    folder, netlist, corner, seed, options = job
    folder.mkdir(parents=True, exist_ok=True)
    process, temp = CORNERS[corner]
    (folder / "header.spice").write_text(header(process, temp, seed=seed, mismatch=True,
                                                title=f"{corner} sample {seed}", more_options=options))
    environment = dict(os.environ, SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(folder / "run"), PDK="ihp-sg13g2")
    post = f"{sys.executable} {ROOT / 'benches' / 'pulse_rate.py'} rst.dat"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "standin.py"), str(ROOT / "benches" / "pixel_rate.sp"),
                             "--post", post], cwd=ROOT, env=environment, capture_output=True, text=True)
    match = re.search(r"^f_khz = (\S+)", result.stdout, re.M)
    return float(match[1]) if match else None


def seed_list(texts):
    seeds = []
    for text in texts:
        match = re.fullmatch(r"(\d+)(?:-(\d+))?", text)
        if match is None:
            sys.exit(f"mismatch_samples: seed {text!r} is neither N nor N-M")
        first = int(match[1])
        last = int(match[2]) if match[2] else first
        if first < 1 or last < first:
            sys.exit(f"mismatch_samples: seeds {text!r} are not an increasing range from 1 up")
        seeds += range(first, last + 1)
    if len(set(seeds)) != len(seeds):
        sys.exit("mismatch_samples: a seed is given twice")
    return seeds


def summary(variant, corner, values):
    found = [rate for _, rate in values if rate is not None]
    outside = [f"{seed} ({rate:.3f})" if rate is not None else f"{seed} (no figure)"
               for seed, rate in values if rate is None or not 3.0 <= rate <= 5.0]
    head = f"{variant} {corner}: {len(found)} of {len(values)} samples"
    if len(found) < 2:
        rates = ", ".join(f"{rate:.4f}" for rate in found)
        return f"{head}{f' ({rates} kHz)' if rates else ''}, outside 3.0 to 5.0 kHz: {', '.join(outside) or 'none'}"
    blocks = [found[start:start + 40] for start in range(0, len(found) - 39, 40)]
    spread = ", ".join(f"{100 * statistics.stdev(block) / statistics.mean(block):.2f}" for block in blocks)
    return (f"{head}, mean {statistics.mean(found):.4f} kHz, "
            f"sigma/mean {100 * statistics.stdev(found) / statistics.mean(found):.2f} %, per 40 samples {spread} %, "
            f"from {min(found):.3f} to {max(found):.3f} kHz, outside 3.0 to 5.0 kHz: {', '.join(outside) or 'none'}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--seeds", nargs="+", help="seeds such as 183 or 201-1000, in place of 1 to --samples")
    parser.add_argument("--options", default="", help="ngspice options added to those of signoff/pfm.toml")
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
    if arguments.options:
        variant += "_" + re.sub(r"\W+", "_", arguments.options).strip("_")
    seeds = seed_list(arguments.seeds) if arguments.seeds else range(1, arguments.samples + 1)
    base = ROOT / "build" / "study" / "mismatch_samples" / variant
    base.mkdir(parents=True, exist_ok=True)
    netlist = base / "cells.spice"
    netlist.write_text(cells)

    jobs = [(base / f"{corner}_{seed}", netlist, corner, seed, arguments.options)
            for corner in arguments.corners for seed in seeds]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        rates = list(pool.map(sample, jobs))

    for corner in arguments.corners:
        values = [(seed, rate) for (_, _, where, seed, _), rate in zip(jobs, rates) if where == corner]
        print(summary(variant, corner, values))


if __name__ == "__main__":
    main()
