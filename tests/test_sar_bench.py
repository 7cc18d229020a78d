import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("sar_bench", ROOT / "rtl" / "sar_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

OUTPUT = """FAIL target 3, answer: code 00100 done 1 at 1.100 us
cases = 238
wrong_done = 1
failures = 4
x_outputs = 7
"""

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def rtl_with(tmp_path, old, new):
    source = (ROOT / "rtl" / "sar.sv").read_text()
    assert old in source
    path = tmp_path / "sar.sv"
    path.write_text(source.replace(old, new))
    return path


# OUTPUT PARSING

def test_known_output():
    assert bench.read_figures(OUTPUT) == {"cases": 238, "wrong_done": 1, "failures": 4, "x_outputs": 7}


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("x_outputs = 7\n", ""),
    OUTPUT + "failures = 0\n",
    OUTPUT.replace("failures = 4", "failures = 4x"),
    OUTPUT.replace("failures = 4", "failures = -1"),
    OUTPUT.replace("cases = 238", "cases = 0"),
])
def test_bad_output_fails(text):
    with pytest.raises(bench.BenchError):
        bench.read_figures(text)


def test_combine_sums_the_designs():
    rtl = {"cases": 9, "wrong_done": 0, "failures": 1, "x_outputs": 2}
    gates = {"cases": 9, "wrong_done": 3, "failures": 4, "x_outputs": 5}
    assert bench.combine({"rtl": rtl, "gates": gates}) == {
        "cases": 9, "failures": 5, "x_outputs": 7, "wrong_done": 3,
        "rtl_failures": 1, "rtl_x_outputs": 2, "gates_failures": 4, "gates_x_outputs": 5,
    }


def test_combine_fails_on_different_case_counts():
    found = {"wrong_done": 0, "failures": 0, "x_outputs": 0}
    with pytest.raises(bench.BenchError):
        bench.combine({"rtl": {**found, "cases": 9}, "gates": {**found, "cases": 8}})


# RUNS

def test_missing_design_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.run("flow", tmp_path / "6_final.v", tmp_path)


def test_unknown_kind_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.compile_command("spice", tmp_path / "sar.spice", tmp_path / "sar.vvp")


@needs_icarus
def test_rtl_passes(tmp_path):
    found = bench.run("rtl", bench.RTL, tmp_path)
    assert found["failures"] == 0 and found["x_outputs"] == 0 and found["cases"] > 200


@needs_icarus
def test_relative_run_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert bench.run("rtl", bench.RTL, "run")["failures"] == 0
    assert (tmp_path / "run" / "sar_tb_rtl.log").is_file()


@needs_icarus
def test_inverted_decision_is_caught(tmp_path):
    design = rtl_with(tmp_path, "(dec ? result : result & ~probe)", "(!dec ? result : result & ~probe)")
    found = bench.run("rtl", design, tmp_path)
    assert found["failures"] > 0 and found["wrong_done"] > 0


@needs_icarus
def test_late_code_is_caught(tmp_path):
    design = rtl_with(tmp_path, "assign code = trim_on ? result : fuse;",
                      "assign #15 code = trim_on ? result : fuse;")
    design.write_text("`timescale 1ns / 1ps\n" + design.read_text())
    assert bench.run("rtl", design, tmp_path)["failures"] > 0


@needs_icarus
def test_code_following_fuse_during_a_search_is_caught(tmp_path):
    design = rtl_with(tmp_path, "assign code = trim_on ? result : fuse;",
                      "assign code = trim_on && trim ? result : fuse;")
    assert bench.run("rtl", design, tmp_path)["failures"] > 0


@needs_icarus
def test_design_that_does_not_compile_fails(tmp_path):
    design = rtl_with(tmp_path, "endmodule", "")
    with pytest.raises(bench.BenchError):
        bench.run("rtl", design, tmp_path)


def test_main_prints_no_figure_without_the_gate_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(bench, "GATES", tmp_path / "sar_gates.v")
    assert bench.main(["sar_bench.py", str(tmp_path)]) != 0
    assert " = " not in capsys.readouterr().out
