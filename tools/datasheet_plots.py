#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import LogLocator, NullFormatter, ScalarFormatter  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import figures  # noqa: E402

CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:blue", "ss": "tab:red", "ff": "tab:green"}
SIZE_INCHES = (6.4, 4.0)
DPI = 100

SENSOR_STEPS = 7

NOISE_BAND = (10.0, 25e3)

# settling bench timing
PERIOD = 20e-6
WINDOW_START = 20e-6  # the second period, whose reset starts from full scale
SETTLING_LIMIT_PCT = 0.1

# The settled levels are printed by meas to seven digits, so an error below about 1e-4 % of
# the step is not resolved. It is drawn at this floor.
ERROR_FLOOR_PCT = 1e-4

# trim bench timing lines, which start 5 ns before CLK rises
TIMING_LEAD = 5e-9
TIMING_TRACES = (("CLK", 7.5), ("strobe", 5.0), ("phi1", 2.5), ("phi2", 0.0))


class MissingData(Exception):
    pass


# RUN FOLDERS

def find_runs(roots, bench):
    """{corner: run folder} of one bench over the given signoff out folders."""
    runs = {}
    for root in roots:
        for corner in CORNERS:
            run = root / "spec" / bench / corner
            if not run.is_dir():
                continue
            if corner in runs:
                raise MissingData(f"{bench} at {corner} was found twice, in {runs[corner]} and {run}")
            runs[corner] = run
    if "tt" not in runs:
        raise MissingData(f"no {bench} run at tt under {', '.join(map(str, roots))}")
    return runs


def find_trim_run(roots):
    """{"tt": run folder} of the trim bench's first tt run: its first sample, or its run without samples."""
    found = []
    for root in roots:
        for name in ("tt_sample_1", "tt"):
            run = root / "spec" / "trim" / name
            if run.is_dir():
                found.append(run)
                break
    if not found:
        raise MissingData(f"no trim run at tt under {', '.join(map(str, roots))}")
    if len(found) > 1:
        raise MissingData(f"trim at tt was found twice, in {found[0]} and {found[1]}")
    return {"tt": found[0]}


def netlist_kinds(run):
    """(extracted, schematic) cell names of the out folder that holds a run."""
    folder = run.parents[2] / "netlists"
    names = sorted(path.name[:-len(".spice")] for path in folder.glob("*.spice"))
    blocks = [name for name in names if not name.startswith("sky130_")]
    if not blocks:
        raise MissingData(f"{folder} lists no netlist, so the run's source is unknown")
    extracted = [name for name in blocks if not name.endswith(".schematic")]
    schematic = [name[:-len(".schematic")] for name in blocks if name.endswith(".schematic")]
    cells = [name for name in names if name.startswith("sky130_fd_sc_") and not name.endswith(".schematic")]
    if cells:
        extracted.append(f"{len(cells)} standard cells")
    return extracted, schematic


def source_note(runs):
    notes = set()
    for run in runs.values():
        extracted, schematic = netlist_kinds(run)
        parts = []
        if extracted:
            parts.append("extracted " + ", ".join(extracted))
        if schematic:
            parts.append("schematic " + ", ".join(schematic))
        notes.add("; ".join(parts))
    return " | ".join(sorted(notes))


# READERS

def read_log(run):
    path = run / "run.log"
    try:
        return figures.read_values(path.read_text())
    except OSError as error:
        raise MissingData(f"{path}: {error.strerror or error}") from None


def need(values, name, run):
    try:
        return figures.need(values, name)
    except ValueError as error:
        raise MissingData(f"{run / 'run.log'}: {error}") from None


def read_columns(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames, by their header names."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MissingData(f"{path}: {error.strerror or error}") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows:
        raise MissingData(f"{path} is empty")
    if len(rows) < 3:
        raise MissingData(f"{path} holds fewer than two rows")
    header = rows[0]
    for name in names:
        if name not in header:
            raise MissingData(f"{path} has no column {name}")
    columns = {name: [] for name in names}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != len(header):
            raise MissingData(f"{path} line {number} has {len(fields)} fields, the header {len(header)}")
        for name in names:
            text = fields[header.index(name)]
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise MissingData(f"{path} line {number}: {name} = {text} is not a number")
            columns[name].append(value)
    return columns


def transfer_points(values):
    """[(Cs, VOUT, INL as % of span)] over the sensor steps, against the endpoint line."""
    found = figures.transfer(values)
    indices = sorted({int(name.split("_")[1]) for name in values if re.fullmatch(r"csens_\d+", name)})
    if indices != list(range(SENSOR_STEPS)):
        raise ValueError(f"sensor steps {indices} printed, {SENSOR_STEPS} are needed")
    points = sorted((figures.need(values, f"csens_{i}"), figures.need(values, f"vout_{i}")) for i in indices)
    (c_low, v_low), (c_high, v_high) = points[0], points[-1]
    span = v_high - v_low
    result = []
    for c, v in points:
        line = v_low + span * (c - c_low) / (c_high - c_low)
        result.append((c, v, 100 * (v - line) / span))
    return result, found["inl_pct"]


def read_transfer(run):
    try:
        return transfer_points(read_log(run))
    except ValueError as error:
        raise MissingData(f"{run / 'run.log'}: {error}") from None


def read_settling(run):
    values = read_log(run)
    reset_settled = need(values, "rst_settled", run)
    integrate_settled = need(values, "int_settled", run)
    step = need(values, "step", run)
    if step <= 0:
        raise MissingData(f"{run / 'run.log'}: step = {step} is no output step")
    columns = read_columns(run / "settling_vout.txt", ["time", "v(vout)"])
    times, volts = columns["time"], columns["v(vout)"]
    if times[0] > WINDOW_START or times[-1] < WINDOW_START + PERIOD:
        raise MissingData(f"{run / 'settling_vout.txt'} does not cover "
                          f"{WINDOW_START * 1e6:g} to {(WINDOW_START + PERIOD) * 1e6:g} us")
    window = [(t - WINDOW_START, v) for t, v in zip(times, volts)
              if WINDOW_START <= t <= WINDOW_START + PERIOD]
    errors = []
    for t, v in window:
        settled = reset_settled if t < PERIOD / 2 else integrate_settled
        errors.append((t, 100 * abs(v - settled) / step))
    return window, errors


def read_noise(run):
    values = read_log(run)
    total_mv = need(values, "vout_mv", run)
    columns = read_columns(run / "noise_spectrum.txt", ["frequency", "onoise_spectrum"])
    spectrum = list(zip(columns["frequency"], columns["onoise_spectrum"]))
    if any(f <= 0 or d < 0 for f, d in spectrum):
        raise MissingData(f"{run / 'noise_spectrum.txt'} holds a frequency or density below zero")
    low, high = NOISE_BAND
    if spectrum[0][0] > low * 1.001 or spectrum[-1][0] < high * 0.999:
        raise MissingData(f"{run / 'noise_spectrum.txt'} does not cover {low:g} Hz to {high:g} Hz")
    return spectrum, total_mv


def read_timing(run):
    """[(time from the strobe in ns, CLK, strobe, phi1, phi2)] from the trim bench's timing lines."""
    path = run / "run.log"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise MissingData(f"{path}: {error.strerror or error}") from None
    rows = []
    for line in lines:
        if not line.startswith("timing "):
            continue
        fields = line.split()[1:]
        try:
            values = [float(field) for field in fields]
        except ValueError:
            values = []
        if len(values) != 5 or not all(map(math.isfinite, values)):
            raise MissingData(f"{path}: unreadable timing line {line!r}")
        rows.append(values)
    if len(rows) < 10:
        raise MissingData(f"{path} holds {len(rows)} timing lines, at least 10 are needed")
    times = [row[0] for row in rows]
    if times != sorted(times):
        raise MissingData(f"{path}: the timing lines are not in time order")
    origin = times[0] + TIMING_LEAD
    return [((t - origin) * 1e9, clk, strobe, phi1, phi2) for t, clk, strobe, phi1, phi2 in rows]


# DRAWING

def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE_INCHES, dpi=DPI, sharex=True, squeeze=False)
    return figure, [row[0] for row in axes]


def finish(figure, note, path, runs):
    figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    partial = path.with_name(path.name + ".part")
    description = "Generated by tools/datasheet_plots.py from " + ", ".join(map(str, runs.values()))
    figure.savefig(partial, format="png", dpi=DPI, metadata={"Description": description})
    plt.close(figure)
    os.replace(partial, path)


def draw_transfer(data, note, path, runs):
    figure, (axes,) = new_figure()
    for corner, (points, _) in data.items():
        axes.plot([c * 1e12 for c, _, _ in points], [v for _, v, _ in points], "o-",
                  color=COLOURS[corner], label=corner)
    axes.set_xlabel("Cs (pF)")
    axes.set_ylabel("VOUT at the end of phi2 (V)")
    axes.set_title("Transfer, raw (not normalised to the MIM density)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend()
    finish(figure, note, path, runs)


def draw_inl(data, note, path, runs):
    figure, (axes,) = new_figure()
    for corner, (points, inl_pct) in data.items():
        axes.plot([c * 1e12 for c, _, _ in points], [inl for _, _, inl in points], "o-",
                  color=COLOURS[corner], label=f"{corner}, worst {inl_pct:.4f} %")
    axes.axhline(0, color="0.5", linewidth=0.8)
    axes.set_xlabel("Cs (pF)")
    axes.set_ylabel("INL (% of span)")
    axes.set_title("INL against the endpoint line (limit 0.2 % of span)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend()
    finish(figure, note, path, runs)


def draw_settling(data, note, path, runs):
    figure, (wave, error) = new_figure(rows=2)
    for corner, (window, errors) in data.items():
        wave.plot([t * 1e6 for t, _ in window], [v for _, v in window], color=COLOURS[corner], label=corner)
        error.semilogy([t * 1e6 for t, _ in errors], [max(e, ERROR_FLOOR_PCT) for _, e in errors],
                       color=COLOURS[corner])
    for axes in (wave, error):
        axes.axvline(PERIOD / 2 * 1e6, color="0.5", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    error.axhline(SETTLING_LIMIT_PCT, color="k", linestyle="--", linewidth=0.8)
    error.text(2.5, SETTLING_LIMIT_PCT * 1.5, f"{SETTLING_LIMIT_PCT:g} % limit", fontsize=7)
    wave.set_ylabel("VOUT (V)")
    wave.set_title("One period at 321.3 pF: reset, then integration", fontsize=10)
    wave.legend(loc="upper left", bbox_to_anchor=(0.12, 0.98), ncol=3)
    error.set_ylabel("error (% of step)")
    error.set_xlabel("time in the period (us)")
    error.set_ylim(ERROR_FLOOR_PCT / 2, 200)
    finish(figure, note, path, runs)


def draw_noise(data, note, path, runs):
    figure, (axes,) = new_figure()
    for corner, (spectrum, total_mv) in data.items():
        band = f"{spectrum[0][0]:.3g} Hz to {spectrum[-1][0] / 1e3:.3g} kHz"
        axes.loglog([f for f, _ in spectrum], [d * 1e6 for _, d in spectrum], color=COLOURS[corner],
                    label=f"{corner}, {total_mv:.3f} mV rms over {band}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (uV/sqrt(Hz))")
    axes.yaxis.set_major_locator(LogLocator(subs=(1, 2, 5)))
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(NullFormatter())
    axes.set_title("Output noise at 321.3 pF, integrator held in phi2 (.noise estimate)", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    finish(figure, note, path, runs)


def draw_timing(data, note, path, runs):
    figure, (axes,) = new_figure()
    rows = data["tt"]
    times = [row[0] for row in rows]
    for column, (label, offset) in enumerate(TIMING_TRACES, start=1):
        axes.plot(times, [row[column] + offset for row in rows], label=label)
    axes.set_xlabel("time from CLK rising (ns)")
    axes.set_ylabel("V (each trace offset by 2.5 V)")
    axes.set_yticks([])
    axes.set_title("Trim bench at tt: the strobe decides while phi2 still holds VOUT", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper right", fontsize=7)
    finish(figure, note, path, runs)


# PLOTS

PLOTS = (
    ("plot_transfer.png", "transfer", read_transfer, draw_transfer),
    ("plot_inl.png", "transfer", read_transfer, draw_inl),
    ("plot_settling.png", "settling", read_settling, draw_settling),
    ("plot_noise.png", "noise", read_noise, draw_noise),
    ("plot_timing.png", "trim", read_timing, draw_timing),
)


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: datasheet_plots.py OUT_FOLDER [OUT_FOLDER ...] PLOT_FOLDER")
    roots = [Path(arg) for arg in argv[1:-1]]
    target = Path(argv[-1])

    # Everything is read before anything is drawn, so a missing input leaves no plot behind.
    try:
        for root in roots:
            if not root.is_dir():
                raise MissingData(f"{root} is not a folder")
        if not target.is_dir():
            raise MissingData(f"{target} is not a folder")
        jobs = []
        for name, bench, read, draw in PLOTS:
            runs = find_trim_run(roots) if bench == "trim" else find_runs(roots, bench)
            data = {corner: read(run) for corner, run in runs.items()}
            jobs.append((name, draw, data, runs, source_note(runs)))
    except MissingData as error:
        sys.exit(f"datasheet_plots.py: {error}")

    for name, draw, data, runs, note in jobs:
        draw(data, note, target / name, runs)
        print(f"{target / name}: {note}")
        for corner, run in runs.items():
            print(f"    {corner} {run}")


if __name__ == "__main__":
    main(sys.argv)
