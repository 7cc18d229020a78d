import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import figures  # noqa: E402

STEPS = [63.9e-12 + 42.9e-12 * n for n in range(7)]


def log_of(outputs, k_plate=1.0, baseline=0.35, order=range(7)):
    lines = [f"k_plate = {k_plate}", f"vb_level = {baseline}"]
    for n in order:
        lines += [f"csens_{n} = {STEPS[n]:.6e}", f"vout_{n} = {outputs[n]:.9f}"]
    return "\n".join(lines)


def ideal(slope_v_per_f=4e9, offset=0.0):
    return [0.35 + offset + slope_v_per_f * (c - STEPS[0]) for c in STEPS]


# KNOWN ANSWERS

def test_ideal_line():
    found = figures.transfer(figures.read_values(log_of(ideal())))
    assert found["slope_raw_mv_per_pf"] == pytest.approx(4.0, rel=1e-6)
    assert found["slope_mv_per_pf"] == pytest.approx(4.0, rel=1e-6)
    assert found["inl_pct"] == pytest.approx(0.0, abs=1e-6)
    assert found["vout_fs_norm_v"] == pytest.approx(0.35 + 4e9 * 257.4e-12, rel=1e-6)


def test_scale_normalises_slope_and_full_scale():
    # Ci 10% small at a cap corner: the raw slope is 10% high and k = 0.9 takes it out.
    found = figures.transfer(figures.read_values(log_of(ideal(4.4e9), k_plate=0.9)))
    assert found["slope_raw_mv_per_pf"] == pytest.approx(4.4, rel=1e-6)
    assert found["slope_mv_per_pf"] == pytest.approx(3.96, rel=1e-6)
    assert found["vout_fs_norm_v"] == pytest.approx(0.35 + 0.9 * 4.4e9 * 257.4e-12, rel=1e-6)


def test_bow_in_the_middle():
    outputs = ideal()
    outputs[3] += 2.0e-3
    found = figures.transfer(figures.read_values(log_of(outputs)))
    assert found["inl_pct"] == pytest.approx(100 * 2.0e-3 / (4e9 * 257.4e-12), rel=1e-6)


# WORST OF UNEQUAL ERRORS, BOTH ORDERS

@pytest.mark.parametrize("first, second", [(1.0e-3, -1.5e-3), (-1.5e-3, 1.0e-3)])
def test_worst_deviation_either_order(first, second):
    outputs = ideal()
    outputs[2] += first
    outputs[4] += second
    found = figures.transfer(figures.read_values(log_of(outputs)))
    assert found["inl_pct"] == pytest.approx(100 * 1.5e-3 / (4e9 * 257.4e-12), rel=1e-6)


def test_printed_order_does_not_matter():
    outputs = ideal()
    outputs[5] -= 1e-3
    forward = figures.transfer(figures.read_values(log_of(outputs)))
    backward = figures.transfer(figures.read_values(log_of(outputs, order=reversed(range(7)))))
    assert forward == backward


# MISSING OR GARBLED INPUT

def test_missing_step_fails():
    text = log_of(ideal()).replace("vout_4 = ", "vout_x = ")
    with pytest.raises(ValueError, match="vout_4"):
        figures.transfer(figures.read_values(text))


def test_garbled_number_fails():
    text = log_of(ideal()).replace(f"vout_2 = {ideal()[2]:.9f}", "vout_2 = 1.2.3")
    with pytest.raises(ValueError, match="vout_2"):
        figures.transfer(figures.read_values(text))


def test_missing_scale_fails():
    text = "\n".join(line for line in log_of(ideal()).split("\n") if not line.startswith("k_plate"))
    with pytest.raises(ValueError, match="k_plate"):
        figures.transfer(figures.read_values(text))


def test_falling_output_fails():
    with pytest.raises(ValueError):
        figures.transfer(figures.read_values(log_of(ideal(-4e9))))


def test_command_fails_without_a_log(tmp_path):
    done = subprocess.run([sys.executable, str(Path(figures.__file__)), "transfer", str(tmp_path / "run.log")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "transfer" in done.stderr


def test_command_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text("ngspice chatter\n" + log_of(ideal()) + "\nmore = chatter here\n")
    done = subprocess.run([sys.executable, str(Path(figures.__file__)), "transfer"], capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0, done.stderr
    printed = figures.read_values(done.stdout)
    assert printed["slope_mv_per_pf"] == pytest.approx(4.0, rel=1e-5)
    assert math.isfinite(printed["inl_pct"])
