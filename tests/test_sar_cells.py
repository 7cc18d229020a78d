import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "sar" / "sar.spice"
CONFIGS = [ROOT / "signoff" / "channel.toml", ROOT / "crossings" / "crossings.toml"]


def netlist_cells(text):
    """Cell types of the instances in a Yosys SPICE netlist, by each X line's last field."""
    cells = set()
    for line in text.splitlines():
        if re.match(r"^[Xx]", line):
            cells.add(line.split()[-1])
    if not cells:
        raise ValueError("the netlist has no instances")
    return cells


def test_netlist_cells_reads_instances():
    text = ".SUBCKT sar A Y VDD VSS\nX0 A VSS VSS VDD VDD n1 sky130_fd_sc_hd__inv_1\n" \
           "X1 n1 VSS VSS VDD VDD Y sky130_fd_sc_hd__buf_1\n.ENDS sar\n"
    assert netlist_cells(text) == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"}


def test_netlist_cells_fails_on_an_empty_netlist():
    with pytest.raises(ValueError):
        netlist_cells(".SUBCKT sar A Y\n.ENDS sar\n")


@pytest.mark.parametrize("config", CONFIGS, ids=lambda path: path.parent.name + "/" + path.name)
def test_library_names_every_sar_cell(config):
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make sar first"
    listed = set(tomllib.loads(config.read_text())["library"]["cells"])
    used = netlist_cells(NETLIST.read_text())
    assert used - listed == set(), f"{config.name} leaves out {sorted(used - listed)}"
    assert listed - used == set(), f"{config.name} lists cells the SAR does not use: {sorted(listed - used)}"


def test_model_bench_carries_every_library_cell():
    config = tomllib.loads(CONFIGS[0].read_text())
    model = next(bench for bench in config["bench"] if bench["name"] == "model")
    assert set(config["library"]["cells"]) <= set(model["cell"])
