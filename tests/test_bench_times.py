import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import bench_times  # noqa: E402


def make_run(root, bench, run, start, end, name="run"):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / f"{name}.log").write_text("log\n")
    os.utime(folder / f"{name}.log.cmd", (start, start))
    os.utime(folder / f"{name}.log", (end, end))


# KNOWN ANSWERS

def test_totals_and_longest(tmp_path):
    make_run(tmp_path, "transfer", "tt", 1000, 1150)
    make_run(tmp_path, "transfer", "ss", 1000, 1240)
    make_run(tmp_path, "loop", "tt", 2000, 2012)
    times = bench_times.bench_times(tmp_path)
    assert times["transfer"] == (2, pytest.approx(390), pytest.approx(240))
    assert times["loop"] == (1, pytest.approx(12), pytest.approx(12))


def test_command_bench_and_post_script(tmp_path):
    make_run(tmp_path, "sar_tb", "tt", 500, 501, name="command")
    make_run(tmp_path, "transfer", "tt", 1000, 1200)
    make_run(tmp_path, "transfer", "tt", 1200, 1203, name="post")
    times = bench_times.bench_times(tmp_path)
    assert times["sar_tb"] == (1, pytest.approx(1), pytest.approx(1))
    assert times["transfer"] == (1, pytest.approx(203), pytest.approx(203))


@pytest.mark.parametrize("first, second", [(30, 70), (70, 30)])
def test_longest_either_order(tmp_path, first, second):
    make_run(tmp_path, "trim", "a", 0, first)
    make_run(tmp_path, "trim", "b", 0, second)
    assert bench_times.bench_times(tmp_path)["trim"][2] == pytest.approx(70)


# MISSING OR GARBLED INPUT

def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="not a folder"):
        bench_times.bench_times(tmp_path / "nothing")


def test_empty_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError, match="no runs"):
        bench_times.bench_times(tmp_path)


def test_run_without_log_fails(tmp_path):
    make_run(tmp_path, "noise", "tt", 0, 5)
    (tmp_path / "spec" / "noise" / "tt" / "run.log").unlink()
    with pytest.raises(ValueError, match="run.log is missing"):
        bench_times.bench_times(tmp_path)


def test_run_without_command_file_fails(tmp_path):
    make_run(tmp_path, "noise", "tt", 0, 5)
    (tmp_path / "spec" / "noise" / "tt" / "run.log.cmd").unlink()
    with pytest.raises(ValueError, match="no command file"):
        bench_times.bench_times(tmp_path)


def test_log_older_than_deck_fails(tmp_path):
    make_run(tmp_path, "noise", "tt", 100, 50)
    with pytest.raises(ValueError, match="older"):
        bench_times.bench_times(tmp_path)


def test_command_fails_on_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, str(Path(bench_times.__file__)), str(tmp_path / "nothing")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "bench_times.py" in done.stderr
