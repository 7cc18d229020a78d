#!/usr/bin/env python3
"""Wall time of each bench in a signoff output folder, from its run folders' file times."""

import sys
from collections import defaultdict
from pathlib import Path


def run_seconds(run):
    """Seconds from the first command line's writing to the last log's last write, for one run folder.

    Each simulation or command leaves NAME.log.cmd when it starts and NAME.log as it runs.
    """
    commands = sorted(run.glob("*.log.cmd"))
    if not commands:
        raise ValueError(f"{run.name}: no command file (*.log.cmd)")
    starts, ends = [], []
    for command in commands:
        log = command.with_suffix("")
        if not log.is_file():
            raise ValueError(f"{run.name}: {log.name} is missing")
        starts.append(command.stat().st_mtime)
        ends.append(log.stat().st_mtime)
    seconds = max(ends) - min(starts)
    if seconds < 0:
        raise ValueError(f"{run.name}: the logs are older than their command files")
    return seconds


def bench_times(out):
    """{bench: (runs, total seconds, longest seconds)} over out/spec/BENCH/RUN."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{spec} is not a folder")
    found = defaultdict(list)
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            found[bench.name].append(run_seconds(run))
    if not found:
        raise ValueError(f"{spec} holds no runs")
    return {name: (len(times), sum(times), max(times)) for name, times in found.items()}


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: bench_times.py SIGNOFF_OUT_FOLDER")
    try:
        times = bench_times(argv[1])
    except (OSError, ValueError) as error:
        sys.exit(f"bench_times.py: {error}")
    print(f"{'bench':<14} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for name, (runs, total, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
        print(f"{name:<14} {runs:>5} {total:>9.0f} {longest:>10.0f}")


if __name__ == "__main__":
    main(sys.argv)
