#!/usr/bin/env python3
"""gm/ID tables of the core 1.8 V devices at tt, swept in ngspice."""

import csv
import os
import subprocess
import sys
import tempfile
from pathlib import Path

LENGTHS = {"nfet_01v8": [0.15, 0.25, 0.5, 1, 2, 4], "pfet_01v8": [0.15, 0.25, 0.5, 1, 2, 4],
           "nfet_01v8_lvt": [0.15, 0.25, 0.5, 1, 2, 4], "pfet_01v8_lvt": [0.35, 0.5, 1, 2, 4]}
WIDTH = 10
VDS = 0.6
SUPPLY = 1.8

DECK = """gm/ID sweep {device} l={length}
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vs s 0 {source}
vd d 0 {drain}
vg g 0 {source}
xm d g s s sky130_fd_pr__{device} w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
set wr_singlescale
option numdgt=7
save v(g) v(s) @m.xm.msky130_fd_pr__{device}[id] @m.xm.msky130_fd_pr__{device}[gm] @m.xm.msky130_fd_pr__{device}[gds] @m.xm.msky130_fd_pr__{device}[cgg]
dc vg {start} {stop} {step}
let vgs = abs(v(g) - v(s))
let id = abs(@m.xm.msky130_fd_pr__{device}[id])
let gm = @m.xm.msky130_fd_pr__{device}[gm]
let gds = @m.xm.msky130_fd_pr__{device}[gds]
let cgg = abs(@m.xm.msky130_fd_pr__{device}[cgg])
wrdata {data} vgs id gm gds cgg
quit
.endc
.end
"""


def sweep(device, length, folder):
    pmos = device.startswith("pfet")
    data = folder / f"{device}_{length}.txt"
    deck = DECK.format(device=device, length=length, width=WIDTH, pdk=os.environ["PDK_ROOT"], data=data,
                       area=0.29 * WIDTH, perimeter=2 * (WIDTH + 0.29),
                       source=SUPPLY if pmos else 0, drain=SUPPLY - VDS if pmos else VDS,
                       start=SUPPLY - 0.1 if pmos else 0.1, stop=0 if pmos else SUPPLY, step=-0.01 if pmos else 0.01)
    path = folder / f"{device}_{length}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    if done.returncode or not data.exists():
        sys.exit(f"ngspice failed on {path}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows = []
    for line in data.read_text().split("\n"):
        words = line.split()
        if len(words) < 6:
            continue
        vgs, current, gm, gds, cgg = (float(words[i]) for i in (1, 2, 3, 4, 5))
        if current <= 0:
            sys.exit(f"{device} l={length}: no drain current at vgs={vgs}")
        rows.append([length, round(vgs, 3), current / WIDTH, gm / current, gds / current, gm / (2 * 3.141592653589793 * cgg)])
    if len(rows) < 100:
        sys.exit(f"{device} l={length}: only {len(rows)} points read from {data}")
    return rows


def main(out):
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as scratch:
        for device, lengths in LENGTHS.items():
            table = [row for length in lengths for row in sweep(device, length, Path(scratch))]
            with open(out / f"gmid_{device}.csv", "w", newline="") as handle:
                writer = csv.writer(handle)
                writer.writerow(["l_um", "vgs_v", "id_per_w_a_per_um", "gm_id_per_v", "gds_id_per_v", "ft_hz"])
                writer.writerows([row[0], row[1], f"{row[2]:.5g}", f"{row[3]:.5g}", f"{row[4]:.5g}", f"{row[5]:.5g}"] for row in table)


if __name__ == "__main__":
    main(Path(sys.argv[1] if len(sys.argv) > 1 else "char/out"))
