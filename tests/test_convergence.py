import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import convergence  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "convergence.py"

RC_DECK = """RC step, 1 us time constant
vin in 0 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n
.control
tran 10n 5u 0 {step}
meas tran v_end find v(out) at=3u
.endc
.end
"""


def run_folder(tmp_path, deck=RC_DECK.format(step="50n"), printed=True):
    folder = tmp_path / "spec" / "rc" / "tt"
    folder.mkdir(parents=True)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True).stdout
    (folder / "run.log").write_text(log if printed else "no figures here\n")
    return folder


# KNOWN ANSWER

def test_halved_step_and_tighter_reltol_are_written():
    deck = "title\n.control\ntran 10n 20.02u 0 20n\n  tran 10n $t 0 100n\n.endc\n"
    halved = convergence.halve_steps(deck)
    assert "tran 10n 20.02u 0 1e-08" in halved
    assert "tran 10n $t 0 5e-08" in halved
    assert convergence.tighten_reltol(deck).splitlines()[:2] == ["title", ".option reltol=1e-4"]


def test_rc_step_holds_under_tighter_settings(tmp_path):
    folder = run_folder(tmp_path)
    rows = convergence.compare(folder)
    assert [row[2] for row in rows] == ["v_end"]
    assert rows[0][0] == "rc/tt"
    value, halved, tight, moved = rows[0][3:]
    assert value == pytest.approx(1 - 2.718281828 ** -3, abs=2e-3)
    assert moved < 2e-3
    assert halved == pytest.approx(value, abs=2e-3)
    assert tight == pytest.approx(value, abs=2e-3)


def test_script_writes_its_table(tmp_path):
    folder = run_folder(tmp_path)
    out = tmp_path / "table.md"
    done = subprocess.run([sys.executable, str(SCRIPT), str(out), str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "| v_end |" in out.read_text()


def test_included_transient_is_halved_too(tmp_path):
    (tmp_path / "lib").mkdir()
    (tmp_path / "lib" / "board.spice").write_text("r1 a 0 1k\n")
    (tmp_path / "lib" / "steps.spice").write_text('.include ../lib/board.spice\n.control\ntran 1n 1u 0 40n\n.endc\n')
    deck = f'title\n.include "{tmp_path / "lib" / "steps.spice"}"\n.end\n'
    halved = convergence.halve_steps(convergence.inline(deck, tmp_path))
    assert "tran 1n 1u 0 2e-08" in halved
    assert f'.include "{(tmp_path / "lib" / "board.spice").resolve()}"' in halved


# BAD INPUT

def test_transient_without_a_step_fails():
    with pytest.raises(ValueError):
        convergence.halve_steps("title\n.control\ntran 1n 1u\n.endc\n")
    with pytest.raises(ValueError):
        convergence.halve_steps("title\n.control\ntran 1n 1u 0 fast\n.endc\n")


def test_deck_without_a_transient_has_no_step_to_halve():
    assert convergence.halve_steps("title\n.control\nop\n.endc\n") is None


def test_log_without_figures_fails(tmp_path):
    folder = run_folder(tmp_path, printed=False)
    with pytest.raises(ValueError, match="no figure"):
        convergence.compare(folder)


def test_deck_that_fails_on_rerun_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "run.sp").write_text(RC_DECK.format(step="50n").replace("c1 out 0 1n", "c1 out 0 1n\nx1 out 0 nosuch"))
    with pytest.raises((RuntimeError, ValueError)):
        convergence.compare(folder)


def test_folder_without_start_up_file_fails(tmp_path):
    folder = run_folder(tmp_path)
    (tmp_path / "spice" / ".spiceinit").unlink()
    with pytest.raises(ValueError, match="start-up"):
        convergence.compare(folder)


def test_script_without_folders_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "t.md")], capture_output=True, text=True)
    assert done.returncode == 2
