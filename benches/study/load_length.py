"""Mismatch of f at 20 pA against the comparator's load length (MO stays at 1.5 um), on the
derived photodiode card.

Writes one deck a seed under build/study/load_length/, runs ngspice on two at a time, and prints
sigma/mean of f for each load length and corner.
"""

import argparse
import os
import re
import shutil
import statistics
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
CARD = ROOT / "build" / "models" / "dantenna_no_breakdown.lib"
CORNERS = {"tt": ("mos_tt_mismatch", 27), "ff_hot": ("mos_ff_mismatch", 85),
           "ss_hot": ("mos_ss_mismatch", 85), "ss_cold": ("mos_ss_mismatch", -20),
           "ff_cold": ("mos_ff_mismatch", -20)}

CELLS = """\
.subckt comparator IN REF OUT VBP VDD VSS
XMT TAIL VBP VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1
XMI A IN TAIL VDD sg13_lv_pmos w=0.15u l={pair}u ng=1
XMR B REF TAIL VDD sg13_lv_pmos w=0.15u l={pair}u ng=1
XMDA A A VSS VSS sg13_lv_nmos w=0.3u l={load}u ng=1
XMDB B B VSS VSS sg13_lv_nmos w=0.3u l={load}u ng=1
XMXA A B VSS VSS sg13_lv_nmos w=0.9u l={load}u ng=3
XMXB B A VSS VSS sg13_lv_nmos w=0.9u l={load}u ng=3
XMO OUT A VSS VSS sg13_lv_nmos w=0.3u l=1.5u ng=1
XMS OUT VBP VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1
.ends comparator
.subckt pfm_pixel PD VR VTH VBP ROW COL VDD VSS
X1 PD VTH REL VBP VDD VSS comparator
XMP3 RST REL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN3 RST REL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM1A VR RST MID VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM1B MID RST PD VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM2 DRAIN RST VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3 COL ROW DRAIN VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XD1 VSS PD dantenna l=4.075u w=4.075u
.ends pfm_pixel
.subckt pfm_bias VBP VBN VDD VSS
XMBP VBP VBP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMBC VBN VBP VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMBN VBN VBN VSS VSS sg13_lv_nmos w=0.3u l=1u ng=1
.ends pfm_bias
"""

DECK = """\
load length {load} um, pair {pair} um, {corner}, seed {seed}
.lib {models}/cornerMOSlv.lib {section}
.include {card}
.option seed={seed} gmin=1e-15 abstol=1e-15 method=gear reltol=1e-4 chgtol=1e-17 trtol=1
.temp {temp}
{cells}
vdd vdd 0 1.2
vr vr 0 0.6
vth vth 0 0.3
vrow row 0 1.2
vcol col 0 1.2
iref vbp 0 100n
iph pd 0 20p
Xbias vbp vbn vdd 0 pfm_bias
Xdut pd vr vth vbp row col vdd 0 pfm_pixel
.ic v(pd)=0.58
.control
tran 1u 2.25m 0 0.625u
meas tran t1 when v(xdut.rst)=0.6 rise=1
meas tran t5 when v(xdut.rst)=0.6 rise=5
let f_hz = 4 / (t5 - t1)
print f_hz
.endc
.end
"""


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "run.log").write_text(result.stdout + result.stderr)
    match = re.search(r"^f_hz\s*=\s*(\S+)", result.stdout, re.M)
    return float(match[1]) if match else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--loads", type=float, nargs="+", default=[1.5, 2.0])
    parser.add_argument("--pair", type=float, default=1.0)
    parser.add_argument("--corners", nargs="+", default=["ff_hot", "tt"])
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    jobs = []
    for corner in arguments.corners:
        section, temp = CORNERS[corner]
        for load in arguments.loads:
            cells = CELLS.format(load=load, pair=arguments.pair)
            for seed in range(1, arguments.seeds + 1):
                folder = ROOT / "build" / "study" / "load_length" / f"{corner}_l{load}_p{arguments.pair}_s{seed}"
                text = DECK.format(load=load, pair=arguments.pair, corner=corner, seed=seed, models=MODELS,
                                   section=section, card=CARD, temp=temp, cells=cells)
                jobs.append(((corner, load), folder, text))

    with ThreadPoolExecutor(arguments.jobs) as pool:
        rates = list(pool.map(lambda job: run(job[1], job[2]), jobs))

    results = {}
    for (key, _, _), rate in zip(jobs, rates):
        results.setdefault(key, []).append(rate)
    for (corner, load), values in results.items():
        found = [value for value in values if value is not None]
        missing = len(values) - len(found)
        mean = statistics.mean(found)
        sigma = statistics.stdev(found)
        print(f"{corner:8s} load {load:4.2f} um pair {arguments.pair:4.2f} um: mean {mean:8.1f} Hz, "
              f"sigma/mean {100 * sigma / mean:5.2f} %, {len(found)} runs, {missing} without 5 resets")


if __name__ == "__main__":
    main()
