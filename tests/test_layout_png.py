import subprocess
import sys
from pathlib import Path

import klayout.db as klayout_db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "layout_png.py"


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def write_gds(path, width_um, height_um):
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    metal1 = layout.layer(68, 20)
    top.shapes(metal1).insert(klayout_db.DBox(0, 0, width_um, height_um))
    layout.write(str(path))


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")


# KNOWN ANSWER

@pytest.mark.parametrize("width_um, height_um, width_px, height_px", [(100, 25, 900, 225), (25, 100, 225, 900)])
def test_longest_side_and_aspect(tmp_path, width_um, height_um, width_px, height_px):
    write_gds(tmp_path / "block.gds", width_um, height_um)
    assert run(tmp_path / "block.gds", tmp_path / "block.png").returncode == 0
    width, height = png_size(tmp_path / "block.png")
    assert width == pytest.approx(width_px, abs=2)
    assert height == pytest.approx(height_px, abs=2)


# BAD INPUT

def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds", tmp_path / "none.png")
    assert result.returncode != 0
    assert not (tmp_path / "none.png").exists()


def test_garbled_gds_fails(tmp_path):
    (tmp_path / "bad.gds").write_bytes(b"not a layout")
    result = run(tmp_path / "bad.gds", tmp_path / "bad.png")
    assert result.returncode != 0
    assert not (tmp_path / "bad.png").exists()


def test_wrong_arguments_fail():
    assert run().returncode != 0
