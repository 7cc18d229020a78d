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
"""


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


def slack_text(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"slow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n")


# KNOWN ANSWER

def test_known_run(tmp_path):
    found = flow.figures(write_run(tmp_path))
    assert found == {
        "route_violations": "0",
        "setup_slack_ns": "6.0109",
        "hold_slack_ns": "0.2065",
        "area_um2": "1350.04",
    }


def test_violations_and_negative_slack_pass_through(tmp_path):
    found = flow.figures(write_run(tmp_path, slack_text(-0.25, 0.3, 1.0, 0.4), violations=7))
    assert found["route_violations"] == "7"
    assert found["setup_slack_ns"] == "-0.2500"


# WORST OF TWO CORNERS

@pytest.mark.parametrize("slow, fast", [(1.5, 2.5), (2.5, 1.5)])
def test_worst_setup_in_either_order(slow, fast):
    slack = flow.read_corner_slack(slack_text(slow, 9.0, fast, 9.0))
    assert flow.worst(slack, "setup") == 1.5
    assert flow.worst(slack, "hold") == 9.0


@pytest.mark.parametrize("slow, fast", [(0.12, 0.34), (0.34, 0.12)])
def test_worst_hold_in_either_order(slow, fast):
    slack = flow.read_corner_slack(slack_text(5.0, slow, 5.0, fast))
    assert flow.worst(slack, "hold") == 0.12
    assert flow.worst(slack, "setup") == 5.0


def test_lines_in_any_order():
    lines = SLACK.splitlines()
    assert flow.read_corner_slack("\n".join(reversed(lines))) == flow.read_corner_slack(SLACK)


# MISSING OR GARBLED INPUT

@pytest.mark.parametrize("text", [
    "",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 0.2x\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold nan\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 1e+30\n",
    "slow setup 1.0\nslow hold 1.0\nfast setup 1.0\nfast hold 0.2\nfast hold 0.3\n",
    "slow setup 1.0\nslow hold 1.0\ntt setup 1.0\nfast hold 0.2\n",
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


def test_main_prints_no_figure_on_a_missing_report(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", lambda orfs: write_run(orfs, slack=None))
    assert flow.main(["run.py", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "run_flow", lambda orfs: write_run(orfs))
    assert flow.main(["run.py", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_ns = 6.0109",
        "hold_slack_ns = 0.2065",
        "area_um2 = 1350.04",
    ]
