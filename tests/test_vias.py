import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as klayout_db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "vias.py"
TECH_LEF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"

LEF = """LAYER mcon
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.36 ;
END mcon
LAYER via
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.29 ;
END via
LAYER via2
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via2
LAYER via3
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 0.48 ;
END via3
LAYER via4
  TYPE CUT ;
  DCCURRENTDENSITY AVERAGE 2.49 ;
END via4
"""


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def write_block(folder, cuts, rows):
    """A GDS with `cuts` via2 cuts in a row from x = 0, and a junction table of `rows`."""
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    via2 = layout.layer(69, 44)
    for index in range(cuts):
        x = 0.2 + 0.4 * index
        top.shapes(via2).insert(klayout_db.DBox(x - 0.1, 0.1, x + 0.1, 0.3))
    layout.write(str(folder / "block.gds"))
    (folder / "block.vias").write_text("".join("\t".join(map(str, row)) + "\n" for row in rows))
    (folder / "tech.lef").write_text(LEF)
    return folder / "tech.lef", folder / "block.gds"


def junction(count, current, box=(0, 0, 4, 0.4)):
    return ["out", "via2", *box, count, current, count * 0.48]


# KNOWN ANSWER
# Ten via2 cuts carry 4.8 mA, so they hold 2.4 mA and no more.

def test_twice_the_current_holds(tmp_path):
    lef, gds = write_block(tmp_path, 10, [junction(10, 2.4)])
    result = run(lef, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "cuts=10" in result.stdout
    assert "0 junctions short" in result.stdout


def test_over_half_the_capacity_is_short(tmp_path):
    lef, gds = write_block(tmp_path, 10, [junction(10, 2.41)])
    result = run(lef, gds)
    assert result.returncode == 1
    assert "1 junctions short" in result.stdout


def test_cuts_outside_the_box_do_not_count(tmp_path):
    lef, gds = write_block(tmp_path, 10, [junction(5, 1.2, box=(0, 0, 2, 0.4))])
    result = run(lef, gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "cuts=5" in result.stdout


def test_fewer_cuts_than_the_table_fail(tmp_path):
    lef, gds = write_block(tmp_path, 4, [junction(10, 0.1)])
    result = run(lef, gds)
    assert result.returncode == 1
    assert "10 cuts in the table, 4 in the GDS" in result.stdout


@pytest.mark.parametrize("currents", [(2.4, 2.5), (2.5, 2.4)])
def test_a_short_junction_fails_in_either_place(tmp_path, currents):
    lef, gds = write_block(tmp_path, 10, [junction(10, current) for current in currents])
    result = run(lef, gds)
    assert result.returncode == 1
    assert "1 junctions short" in result.stdout


# BAD INPUT

def test_missing_table_fails(tmp_path):
    lef, gds = write_block(tmp_path, 10, [junction(10, 1.0)])
    (tmp_path / "block.vias").unlink()
    assert run(lef, gds).returncode == 2


def test_garbled_table_fails(tmp_path):
    lef, gds = write_block(tmp_path, 10, [junction(10, 1.0)])
    (tmp_path / "block.vias").write_text("out\tvia2\t0\t0\t4\n")
    assert run(lef, gds).returncode == 2


def test_empty_table_fails(tmp_path):
    lef, gds = write_block(tmp_path, 10, [])
    assert run(lef, gds).returncode == 2


def test_lef_without_limits_fails(tmp_path):
    lef, gds = write_block(tmp_path, 10, [junction(10, 1.0)])
    lef.write_text("LAYER via2\n  TYPE CUT ;\nEND via2\n")
    assert run(lef, gds).returncode == 2


def test_missing_gds_fails(tmp_path):
    lef, gds = write_block(tmp_path, 10, [junction(10, 1.0)])
    gds.unlink()
    assert run(lef, gds).returncode == 2


# THE DRAWN BLOCKS
# Every block that the Makefile draws, as built by make layout.

def drawn_cells():
    text = (ROOT / "Makefile").read_text()
    return re.search(r"^LAYOUT_CELLS := (.+)$", text, re.M).group(1).split()


@pytest.mark.parametrize("cell", drawn_cells())
def test_drawn_block_carries_twice_its_current(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    result = run(TECH_LEF, gds)
    assert result.returncode == 0, result.stdout + result.stderr
