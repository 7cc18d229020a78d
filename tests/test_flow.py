import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sar_flow", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLACK = """slow setup 6.010850654015749
slow hold 0.8949428118552727
fast setup 8.690222121216596
fast hold 0.20645530314140945
fast_cold setup 8.731149383953879
fast_cold hold 0.1937223769564767
"""

PER_CORNER = {
    "setup_slack_slow_ns": "6.0109",
    "hold_slack_slow_ns": "0.8949",
    "setup_slack_fast_ns": "8.6902",
    "hold_slack_fast_ns": "0.2065",
    "setup_slack_fast_cold_ns": "8.7311",
    "hold_slack_fast_cold_ns": "0.1937",
}

BENCH_CLEAN = {"cases": 238, "wrong_done": 0, "failures": 0, "x_outputs": 0}


def write_run(folder, slack=SLACK, violations=0, area=1350.04):
    logs = folder / "logs" / flow.DESIGN_FOLDER
    reports = folder / "reports" / flow.DESIGN_FOLDER
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    if violations is not None:
        (logs / "5_2_route.json").write_text(json.dumps({
            "detailedroute__route__drc_errors__iter:0": 3,
            "detailedroute__route__drc_errors": violations,
        }))
    if area is not None:
        (logs / "6_report.json").write_text(json.dumps({
            "finish__design__instance__area": 804.522,
            "finish__design__core__area": area,
        }))
    if slack is not None:
        (reports / "6_corner_slack.rpt").write_text(slack)
    return folder


def slack_text(slow_setup, slow_hold, fast_setup, fast_hold, cold_setup=9.0, cold_hold=9.0):
    return (f"slow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n"
            f"fast_cold setup {cold_setup}\nfast_cold hold {cold_hold}\n")


def fake_bench(found):
    def run(kind, netlist, folder):
        assert kind == "flow"
        assert netlist.name == "6_final.v"
        return dict(found)
    return run


# KNOWN ANSWER

def test_known_run(tmp_path):
    found = flow.figures(write_run(tmp_path))
    assert found == {
        "route_violations": "0",
        "setup_slack_ns": "6.0109",
        "hold_slack_ns": "0.1937",
        "area_um2": "1350.04",
        **PER_CORNER,
    }


def test_violations_and_negative_slack_pass_through(tmp_path):
    found = flow.figures(write_run(tmp_path, slack_text(-0.25, 0.3, 1.0, 0.4), violations=7))
    assert found["route_violations"] == "7"
    assert found["setup_slack_ns"] == "-0.2500"


# WORST OF THREE CORNERS

@pytest.mark.parametrize("slow, fast, cold", [(1.5, 2.5, 3.5), (2.5, 1.5, 3.5), (3.5, 2.5, 1.5)])
def test_worst_setup_at_any_corner(slow, fast, cold):
    slack = flow.read_corner_slack(slack_text(slow, 9.0, fast, 9.0, cold, 9.0))
    assert flow.worst(slack, "setup") == 1.5
    assert flow.worst(slack, "hold") == 9.0


@pytest.mark.parametrize("slow, fast, cold", [(0.12, 0.34, 0.56), (0.34, 0.12, 0.56), (0.56, 0.34, 0.12)])
def test_worst_hold_at_any_corner(slow, fast, cold):
    slack = flow.read_corner_slack(slack_text(5.0, slow, 5.0, fast, 5.0, cold))
    assert flow.worst(slack, "hold") == 0.12
    assert flow.worst(slack, "setup") == 5.0


def test_cold_fast_corner_is_timed():
    assert "fast_cold" in flow.CORNERS
    config = (flow.ROOT / "flow" / "config.mk").read_text()
    assert "FAST_COLD_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib" in config


def test_lines_in_any_order():
    lines = SLACK.splitlines()
    assert flow.read_corner_slack("\n".join(reversed(lines))) == flow.read_corner_slack(SLACK)


# MISSING OR GARBLED INPUT

COLD = "fast_cold setup 1.0\nfast_cold hold 1.0\n"


@pytest.mark.parametrize("text", [
    "",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\n" + COLD,
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1.0\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1.0\nfast_cold setup 1.0\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold\n" + COLD,
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 0.2x\n" + COLD,
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold nan\n" + COLD,
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1e+30\n" + COLD,
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1.0\nfast_cold setup 1.0\nfast_cold hold -1e+30\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 0.2\nfast hold 0.3\n" + COLD,
    "slow setup 1.0\nslow hold 1.0\ntt setup 1.0\nfast hold 0.2\n" + COLD,
    "worst slack max 6.01\n",
])
def test_bad_slack_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.read_corner_slack(text)


@pytest.mark.parametrize("missing", ["slack", "violations", "area"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(flow.FlowError):
        flow.figures(write_run(tmp_path, **{missing: None}))


@pytest.mark.parametrize("violations", [-1, 2.5, "0", None, True])
def test_bad_violation_count_fails(tmp_path, violations):
    folder = write_run(tmp_path)
    (folder / "logs" / flow.DESIGN_FOLDER / "5_2_route.json").write_text(
        json.dumps({"detailedroute__route__drc_errors": violations}))
    with pytest.raises(flow.FlowError):
        flow.figures(folder)


def test_garbled_metrics_fail(tmp_path):
    folder = write_run(tmp_path)
    (folder / "logs" / flow.DESIGN_FOLDER / "6_report.json").write_text('{"finish__design__core__area": 13')
    with pytest.raises(flow.FlowError):
        flow.figures(folder)


# LOGIC BENCH ON THE FINAL NETLIST

def test_netlist_figures_known_answer(tmp_path, monkeypatch):
    monkeypatch.setattr(flow.bench, "run", fake_bench({**BENCH_CLEAN, "failures": 3, "x_outputs": 12}))
    assert flow.netlist_figures(tmp_path, tmp_path / "tb") == {
        "netlist_failures": "3",
        "netlist_x_outputs": "12",
    }


def test_netlist_bench_without_a_netlist_fails(tmp_path):
    write_run(tmp_path)
    with pytest.raises(flow.FlowError):
        flow.netlist_figures(tmp_path, tmp_path / "tb")


def test_netlist_bench_error_fails(tmp_path, monkeypatch):
    def broken(kind, netlist, folder):
        raise flow.bench.BenchError("flow: iverilog failed")
    monkeypatch.setattr(flow.bench, "run", broken)
    with pytest.raises(flow.FlowError):
        flow.netlist_figures(tmp_path, tmp_path / "tb")


def test_main_prints_no_figure_on_a_missing_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", lambda orfs: write_run(orfs, slack=None))
    monkeypatch.setattr(flow.bench, "run", fake_bench(BENCH_CLEAN))
    assert flow.main(["run.py", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_main_prints_no_figure_when_the_netlist_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", lambda orfs: write_run(orfs))
    assert flow.main(["run.py", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", lambda orfs: write_run(orfs))
    monkeypatch.setattr(flow.bench, "run", fake_bench(BENCH_CLEAN))
    assert flow.main(["run.py", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 6.0109",
        "hold_slack_ns = 0.1937",
        "area_um2 = 1350.04",
        *(f"{name} = {value}" for name, value in PER_CORNER.items()),
        "netlist_failures = 0",
        "netlist_x_outputs = 0",
    ]
