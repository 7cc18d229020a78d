#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "rtl" / "sar_tb.sv"
RTL = ROOT / "rtl" / "sar.sv"
GATES = ROOT / "build" / "sar" / "sar_gates.v"
FIGURES = ("cases", "wrong_done", "failures", "x_outputs")
SHOWN_LINES = 20
TIME_LIMIT_S = 600

# DESIGNS
# rtl is the source, gates the channel's netlist from rtl/sar.tcl (pad names and rails), and
# flow the stock flow's final netlist (the RTL's port names, no rails).
KINDS = ("rtl", "gates", "flow")


class BenchError(Exception):
    pass


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def compile_command(kind, design, binary):
    if kind not in KINDS:
        raise BenchError(f"unknown design kind {kind!r}")
    command = ["iverilog", "-g2012", "-o", str(binary)]
    if kind != "rtl":
        # The kit's functional models, with a 1 ns clock-to-output delay on every flip-flop so
        # that a register chain does not race through in one time step.
        command += ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"]
        if kind == "gates":
            command += ["-DUSE_POWER_PINS", "-DSAR_PAD_NAMES"]
        command += [str(path) for path in kit_models()]
    return command + [str(design), str(BENCH)]


# OUTPUT PARSING

def read_figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"the bench printed {name} twice")
        if not value.isdigit():
            raise BenchError(f"the bench printed {name} = {value}, not a count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    if found["cases"] == 0:
        raise BenchError("the bench ran no case")
    return found


# RUN

def tail(text):
    return "\n".join(text.splitlines()[-SHOWN_LINES:])


def run(kind, design, folder):
    design = Path(design)
    if not design.is_file():
        raise BenchError(f"{kind}: no design at {design}")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / f"sar_tb_{kind}.vvp"
    log = folder / f"sar_tb_{kind}.log"

    try:
        built = subprocess.run(compile_command(kind, design, binary), capture_output=True, text=True,
                               timeout=TIME_LIMIT_S)
        if built.returncode != 0:
            raise BenchError(f"{kind}: iverilog failed:\n{tail(built.stderr + built.stdout)}")
        ran = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder,
                             timeout=TIME_LIMIT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{kind}: {error.cmd[0]} ran past {TIME_LIMIT_S} s") from None
    except OSError as error:
        raise BenchError(f"{kind}: cannot start the simulator: {error.strerror}") from None
    log.write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise BenchError(f"{kind}: vvp failed:\n{tail(ran.stderr + ran.stdout)}")
    try:
        found = read_figures(ran.stdout)
    except BenchError as error:
        raise BenchError(f"{kind}: {error}") from None

    for line in ran.stdout.splitlines():
        if line.startswith("FAIL"):
            print(f"{kind}: {line}", file=sys.stderr)
    return found


def combine(results):
    """Sums the counts over designs, which must have run the same cases."""
    counts = {found["cases"] for found in results.values()}
    if len(counts) != 1:
        raise BenchError(f"the designs ran different numbers of cases: {sorted(counts)}")
    figures = {"cases": counts.pop()}
    for name in ("failures", "x_outputs", "wrong_done"):
        figures[name] = sum(found[name] for found in results.values())
    for kind, found in results.items():
        figures[f"{kind}_failures"] = found["failures"]
        figures[f"{kind}_x_outputs"] = found["x_outputs"]
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: rtl/sar_bench.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        results = {kind: run(kind, design, argv[1]) for kind, design in (("rtl", RTL), ("gates", GATES))}
        figures = combine(results)
    except BenchError as error:
        print(f"sar_tb: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
