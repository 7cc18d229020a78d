#!/usr/bin/env python3
"""Figures of the channel benches, computed from the values that an ngspice run printed."""

import math
import os
import re
import sys
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_values(text):
    """{name: last value} of the 'name = number' lines; a garbled number is kept as nan."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match[1].lower()] = float(match[2])
            except ValueError:
                values[match[1].lower()] = math.nan
    return values


def need(values, name):
    if name not in values:
        raise ValueError(f"the run printed no {name}")
    if not math.isfinite(values[name]):
        raise ValueError(f"{name} is not a number")
    return values[name]


def transfer(values):
    """Slope, full scale and endpoint INL over the sensor steps, normalised by the plate's MIM scale."""
    indices = sorted({int(name.split("_")[1]) for name in values if re.fullmatch(r"csens_\d+", name)})
    if len(indices) < 3:
        raise ValueError(f"{len(indices)} sensor steps printed, at least 3 are needed")
    points = sorted((need(values, f"csens_{i}"), need(values, f"vout_{i}")) for i in indices)
    k_plate = need(values, "k_plate")
    baseline = need(values, "vb_level")
    if k_plate <= 0:
        raise ValueError(f"k_plate = {k_plate} is not a capacitance scale")
    (c_low, v_low), (c_high, v_high) = points[0], points[-1]
    span = v_high - v_low
    if c_high <= c_low or span <= 0:
        raise ValueError("the output does not rise over the sensor range")
    slope_raw = span / (c_high - c_low) * 1e-9
    line = [v_low + span * (c - c_low) / (c_high - c_low) for c, _ in points]
    worst = max(abs(v - fit) for (_, v), fit in zip(points, line))
    return {
        "vout_fs_norm_v": baseline + (v_high - baseline) * k_plate,
        "slope_mv_per_pf": slope_raw * k_plate,
        "slope_raw_mv_per_pf": slope_raw,
        "inl_pct": 100 * worst / span,
    }


FIGURES = {"transfer": transfer}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in FIGURES:
        sys.exit(f"usage: figures.py {{{','.join(FIGURES)}}} [run.log]")
    log = Path(argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "."))
    log = log / "run.log" if log.is_dir() else log
    try:
        found = FIGURES[argv[1]](read_values(log.read_text()))
    except (OSError, ValueError) as error:
        sys.exit(f"figures.py {argv[1]}: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
