"""Spread of V- at PD with the comparator's cross-coupled loads netlisted as one ng=3 device, as
the schematic has them, and as three devices of one finger each, as the extracted layout has them,
and on the extracted netlist itself (signoff extract signoff/pfm.toml comparator).

Runs benches/comparator_dc.sp at tt with mismatch on the built netlist of the comparator, seeds 1 to N as signoff numbers its samples, one folder a run under
build/study/finger_mismatch/, and prints sigma of V- and of V+ for each netlist.
"""

import argparse
import re
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from headers import MODELS, header

ROOT = Path(__file__).resolve().parents[2]
SPICEINIT = MODELS.parent / ".spiceinit"
SPLIT = re.compile(r"^(X\w+) (\S+ \S+ \S+ \S+) (sg13_lv_nmos) w=(\S+)u l=(\S+)u ng=(\d+) m=1$")


def split_fingers(netlist):
    """The netlist with every NMOS of several fingers written as that many devices of one."""
    lines = []
    for line in netlist.splitlines():
        match = SPLIT.match(line)
        if match and int(match[6]) > 1:
            name, nodes, model, width, length, fingers = match.groups()
            unit = float(width) / int(fingers)
            lines += [f"{name}_{index} {nodes} {model} w={unit:g}u l={length}u ng=1 m=1" for index in range(int(fingers))]
        else:
            lines.append(line)
    if lines == netlist.splitlines():
        raise SystemExit("finger_mismatch: the comparator holds no device of several fingers")
    return "\n".join(lines) + "\n"


def netlists(extracted):
    comparator = (ROOT / "build" / "spice" / "comparator.spice").read_text()
    found = {"schematic": comparator, "split": split_fingers(comparator)}
    if extracted:
        found["extracted"] = extracted.read_text()
    return found


def levels(text, folder):
    figures = dict(re.findall(r"^(v_low|v_high)\s+=\s+(\S+)", text, re.M))
    if len(figures) != 2:
        raise SystemExit(f"finger_mismatch: {folder} gave no v_low and v_high")
    try:
        return float(figures["v_low"]), float(figures["v_high"])
    except ValueError:
        raise SystemExit(f"finger_mismatch: {folder} printed levels that are not numbers") from None


def deck_body():
    lines = (ROOT / "benches" / "comparator_dc.sp").read_text().splitlines()
    return "\n".join(lines[1:]) + "\n"


def run(job):
    folder, cells, body, seed = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.read_text().rstrip("\n") + "\nset num_threads=1\n")
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(header("tt", 27, seed=seed, mismatch=True, title=f"tt sample {seed}")
                                   + ".include cells.spice\n" + body)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise SystemExit(f"finger_mismatch: ngspice stopped with {result.returncode} in {folder}")
    return levels(result.stdout, folder)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--netlists", nargs="+", default=["schematic", "split"])
    parser.add_argument("--extracted", type=Path, help="the comparator's extracted netlist")
    arguments = parser.parse_args()

    out = ROOT / "build" / "study" / "finger_mismatch"
    body = deck_body()
    if "v(rel)" not in body:
        raise SystemExit("finger_mismatch: benches/comparator_dc.sp no longer measures REL")
    found = netlists(arguments.extracted)
    for name in arguments.netlists:
        if name not in found:
            raise SystemExit(f"finger_mismatch: no netlist '{name}' (give --extracted for the extracted one)")
        cells = found[name]
        jobs = [(out / name / f"sample_{seed}", cells, body, seed) for seed in range(1, arguments.samples + 1)]
        with ThreadPoolExecutor(arguments.jobs) as pool:
            values = list(pool.map(run, jobs))
        lows = [low for low, _ in values]
        highs = [high for _, high in values]
        print(f"{name}: {len(values)} samples, V- mean {statistics.mean(lows):.5f} V sigma "
              f"{statistics.stdev(lows) * 1000:.2f} mV, V+ mean {statistics.mean(highs):.5f} V sigma "
              f"{statistics.stdev(highs) * 1000:.2f} mV")


if __name__ == "__main__":
    main()
