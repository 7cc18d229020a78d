import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_plots  # noqa: E402
import figures  # noqa: E402

SCRIPT = Path(datasheet_plots.__file__)
STEPS = [63.9e-12 + 42.9e-12 * n for n in range(7)]
PLOTS = ["plot_transfer.png", "plot_inl.png", "plot_settling.png", "plot_noise.png", "plot_timing.png"]

RESET_LEVEL = 0.35
FULL_SCALE = 1.38
STEP = FULL_SCALE - RESET_LEVEL


def transfer_log(outputs):
    lines = ["k_plate = 1.0", "vb_level = 0.35"]
    for n, (c, v) in enumerate(zip(STEPS, outputs)):
        lines += [f"csens_{n} = {c:.6e}", f"vout_{n} = {v:.9f}"]
    return "\n".join(lines) + "\n"


def straight(slope_v_per_f=4e9):
    return [0.35 + slope_v_per_f * (c - STEPS[0]) for c in STEPS]


def settling_table(end_error=0.0):
    # Two periods at 0.4 us steps, reset in the first half of each. The last sample of the
    # second integration sits end_error (a share of the step) above the settled level.
    rows = [" time            v(vout)         "]
    for i in range(101):
        v = RESET_LEVEL if i % 50 < 25 else FULL_SCALE
        if i == 99:
            v += end_error * STEP
        rows.append(f" {0.2e-6 + 0.4e-6 * i:.8e}  {v:.8e} ")
    return "\n".join(rows) + "\n"


def noise_table():
    rows = [" frequency       onoise_spectrum"]
    for i in range(8):
        rows.append(f" {10 * 2500 ** (i / 7):.8e}  {1e-6 / (1 + i):.8e} ")
    return "\n".join(rows) + "\n"


def timing_log(points=40):
    # CLK rises at 5 ns into the window, phi2 falls 20 ns later and phi1 rises 10 ns after that.
    lines = ["decision 0: vout 0.354 V, comparator 1.8 V"]
    for i in range(points):
        t = 60e-6 - 5e-9 + i * 1e-9
        after = t - 60e-6
        clk = 1.8 if after > 0 else 0.0
        phi2 = 1.8 if after < 20e-9 else 0.0
        phi1 = 1.8 if after > 30e-9 else 0.0
        lines.append(f"timing {t:.9e} {clk} {clk} {phi1} {phi2}")
    return "\n".join(lines) + "\n"


def out_folder(root, corners=("tt",), transfer=None):
    for corner in corners:
        run = root / "spec" / "transfer" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(transfer or transfer_log(straight()))

        run = root / "spec" / "settling" / corner
        run.mkdir(parents=True)
        (run / "run.log").write_text(f"rst_settled = {RESET_LEVEL}\nint_settled = {FULL_SCALE}\nstep = {STEP}\n")
        (run / "settling_vout.txt").write_text(settling_table())

    run = root / "spec" / "trim" / "tt_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text(timing_log())

    run = root / "spec" / "noise" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("vout_mv = 0.126\n")
    (run / "noise_spectrum.txt").write_text(noise_table())

    (root / "netlists").mkdir()
    (root / "netlists" / "opamp.spice").write_text("* extracted\n")
    (root / "netlists" / "sar.schematic.spice").write_text("* schematic\n")
    return root


def fails(*folders):
    with pytest.raises(SystemExit) as stop:
        datasheet_plots.main(["datasheet_plots.py", *map(str, folders)])
    return str(stop.value.code)


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


# KNOWN ANSWERS

def test_straight_transfer_has_no_inl():
    points, worst = datasheet_plots.transfer_points(figures.read_values(transfer_log(straight())))
    assert [c for c, _, _ in points] == pytest.approx(STEPS)
    assert all(inl == pytest.approx(0, abs=1e-6) for _, _, inl in points)
    assert worst == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("bump", [2.0e-3, -2.0e-3])
def test_bump_gives_inl_with_its_sign(bump):
    outputs = straight()
    outputs[3] += bump
    points, worst = datasheet_plots.transfer_points(figures.read_values(transfer_log(outputs)))
    span = 4e9 * 257.4e-12
    assert points[3][2] == pytest.approx(100 * bump / span, rel=1e-6)
    assert [inl for _, _, inl in points[:3] + points[4:]] == pytest.approx([0] * 6, abs=1e-6)
    assert worst == pytest.approx(abs(points[3][2]), rel=1e-9)


@pytest.mark.parametrize("first, second", [(1.0e-3, -1.5e-3), (-1.5e-3, 1.0e-3)])
def test_worst_follows_the_larger_error_either_order(first, second):
    outputs = straight()
    outputs[2] += first
    outputs[4] += second
    points, worst = datasheet_plots.transfer_points(figures.read_values(transfer_log(outputs)))
    assert worst == pytest.approx(max(abs(inl) for _, _, inl in points), rel=1e-9)
    assert worst == pytest.approx(100 * 1.5e-3 / (4e9 * 257.4e-12), rel=1e-6)


@pytest.mark.parametrize("end_error", [0.001, 0.002])
def test_settling_error_at_the_end_of_integration(tmp_path, end_error):
    run = out_folder(tmp_path) / "spec" / "settling" / "tt"
    (run / "settling_vout.txt").write_text(settling_table(end_error))
    window, errors = datasheet_plots.read_settling(run)
    assert window[0] == (pytest.approx(0.2e-6), pytest.approx(RESET_LEVEL))
    assert errors[-1][0] == pytest.approx(19.8e-6)
    assert errors[-1][1] == pytest.approx(100 * end_error, rel=1e-6)
    assert max(e for _, e in errors[:-1]) == pytest.approx(0, abs=1e-9)


def test_whole_set_is_drawn(tmp_path):
    root = out_folder(tmp_path / "run", corners=("tt", "ff"))
    (tmp_path / "doc").mkdir()
    done = subprocess.run([sys.executable, str(SCRIPT), str(root), str(tmp_path / "doc")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for name in PLOTS:
        assert png_size(tmp_path / "doc" / name) == (640, 400)
        assert b"Generated by tools/datasheet_plots.py" in (tmp_path / "doc" / name).read_bytes()
        assert name in done.stdout
    assert str(root / "spec" / "transfer" / "ff") in done.stdout
    assert "extracted opamp; schematic sar" in done.stdout


# MISSING OR GARBLED INPUT

def test_missing_spectrum_fails_and_draws_nothing(tmp_path):
    root = out_folder(tmp_path / "run")
    (root / "spec" / "noise" / "tt" / "noise_spectrum.txt").unlink()
    (tmp_path / "doc").mkdir()
    assert "noise_spectrum.txt" in fails(root, tmp_path / "doc")
    assert list((tmp_path / "doc").iterdir()) == []


def test_missing_typical_run_fails(tmp_path):
    root = out_folder(tmp_path / "run", corners=("ss",))
    assert "transfer run at tt" in fails(root, tmp_path)


def test_garbled_waveform_column_fails(tmp_path):
    root = out_folder(tmp_path / "run")
    path = root / "spec" / "settling" / "tt" / "settling_vout.txt"
    path.write_text(path.read_text().replace(f"{FULL_SCALE:.8e}", "1.38e+0x", 1))
    message = fails(root, tmp_path)
    assert "settling_vout.txt" in message and "v(vout)" in message


def test_renamed_column_fails(tmp_path):
    root = out_folder(tmp_path / "run")
    path = root / "spec" / "settling" / "tt" / "settling_vout.txt"
    path.write_text(path.read_text().replace("v(vout)", "v(vin)"))
    assert "no column v(vout)" in fails(root, tmp_path)


def test_short_waveform_fails(tmp_path):
    root = out_folder(tmp_path / "run")
    path = root / "spec" / "settling" / "tt" / "settling_vout.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:60]) + "\n")
    assert "does not cover" in fails(root, tmp_path)


def test_garbled_transfer_step_fails(tmp_path):
    text = transfer_log(straight()).replace(f"vout_2 = {straight()[2]:.9f}", "vout_2 = 0.6.9")
    root = out_folder(tmp_path / "run", transfer=text)
    assert "vout_2" in fails(root, tmp_path)


def test_transfer_cut_short_fails(tmp_path):
    text = transfer_log(straight()).split("csens_5")[0]
    root = out_folder(tmp_path / "run", transfer=text)
    assert "7 are needed" in fails(root, tmp_path)


def test_short_spectrum_fails(tmp_path):
    root = out_folder(tmp_path / "run")
    path = root / "spec" / "noise" / "tt" / "noise_spectrum.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:6]) + "\n")
    assert "does not cover 10 Hz to 25000 Hz" in fails(root, tmp_path)


def test_missing_noise_total_fails(tmp_path):
    root = out_folder(tmp_path / "run")
    (root / "spec" / "noise" / "tt" / "run.log").write_text("ngspice stopped\n")
    assert "vout_mv" in fails(root, tmp_path)


def test_same_run_in_two_folders_fails(tmp_path):
    first = out_folder(tmp_path / "first")
    second = out_folder(tmp_path / "second")
    assert "found twice" in fails(first, second, tmp_path)


def test_timing_starts_at_the_clock_edge(tmp_path):
    run = tmp_path / "trim"
    run.mkdir()
    (run / "run.log").write_text(timing_log())
    rows = datasheet_plots.read_timing(run)
    assert rows[0][0] == pytest.approx(-5.0)
    assert rows[5][0] == pytest.approx(0.0, abs=1e-6)
    assert rows[30][4] == 0.0 and rows[10][4] == 1.8


def test_missing_timing_lines_fail(tmp_path):
    root = out_folder(tmp_path / "run")
    (root / "spec" / "trim" / "tt_sample_1" / "run.log").write_text("residual_mv = 4.1\n")
    assert "timing lines" in fails(root, tmp_path)


def test_garbled_timing_line_fails(tmp_path):
    root = out_folder(tmp_path / "run")
    path = root / "spec" / "trim" / "tt_sample_1" / "run.log"
    path.write_text(path.read_text() + "timing 6.1e-05 1.8 nan 0 0\n")
    assert "unreadable timing line" in fails(root, tmp_path)


def test_missing_trim_run_fails(tmp_path):
    root = out_folder(tmp_path / "run")
    (root / "spec" / "trim" / "tt_sample_1" / "run.log").unlink()
    (root / "spec" / "trim" / "tt_sample_1").rmdir()
    assert "no trim run at tt" in fails(root, tmp_path)
