"""Tests of the SAR testbench runner."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sar_run"
sys.path.insert(0, str(ROOT / "tests" / "sar"))
import run as sar_run  # noqa: E402


# Figure line
def test_figure_reads_the_count_under_failure_lines():
    output = "FAIL crossing 3: final code 00010, not 00011\nFAIL crossing 3: 4 strobes, not 5\nerrors = 2\n"
    assert sar_run.figure(output, "errors") == 2


def test_figure_takes_its_own_name_in_either_order():
    assert sar_run.figure("unknowns = 7\nerrors = 0\n", "errors") == 0
    assert sar_run.figure("errors = 0\nunknowns = 7\n", "unknowns") == 7


def test_figure_ignores_progress_lines():
    output = "sar_reset: 206 clock edges checked\nunknowns = 12\nsar_reset.sv:103: $finish called\n"
    assert sar_run.figure(output, "unknowns") == 12


def test_missing_figure_fails():
    with pytest.raises(sar_run.RunError, match="no line"):
        sar_run.figure("crossing 0: code 00000, done on edge 84\n", "errors")


def test_empty_output_fails():
    with pytest.raises(sar_run.RunError):
        sar_run.figure("", "errors")


@pytest.mark.parametrize("line", ["errors = many", "errors = 2.5", "errors = -1", "errors =", "errors = 3 4"])
def test_garbled_figure_fails(line):
    with pytest.raises(sar_run.RunError, match="unreadable"):
        sar_run.figure(f"{line}\n", "errors")


def test_two_figure_lines_fail():
    with pytest.raises(sar_run.RunError, match="2 lines"):
        sar_run.figure("errors = 0\nerrors = 1\n", "errors")


# Compile and run
def test_run_returns_the_printed_count(tmp_path):
    assert sar_run.run("figure", [CASES / "figure.sv"], "errors", tmp_path) == 2


def test_run_without_figure_fails(tmp_path):
    with pytest.raises(sar_run.RunError, match="no line"):
        sar_run.run("silent", [CASES / "silent.sv"], "errors", tmp_path)


def test_failed_compile_fails(tmp_path):
    with pytest.raises(sar_run.RunError, match="iverilog failed"):
        sar_run.run("broken", [CASES / "broken.sv"], "errors", tmp_path)
    assert not (tmp_path / "broken.vvp").exists()


def test_missing_source_fails(tmp_path):
    with pytest.raises(sar_run.RunError, match="iverilog failed"):
        sar_run.run("figure", [CASES / "absent.sv"], "errors", tmp_path)


def test_failed_run_fails_despite_its_figure(tmp_path):
    with pytest.raises(sar_run.RunError, match="vvp failed"):
        sar_run.run("fatal", [CASES / "fatal.sv"], "errors", tmp_path)


# Exit status
def test_main_exits_non_zero_on_a_failed_compile(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(sar_run.BENCHES, "bench", ("broken", [CASES / "broken.sv"], "errors"))
    assert sar_run.main(["bench"]) == 1


def test_main_exits_non_zero_without_figure(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(sar_run.BENCHES, "reset", ("silent", [CASES / "silent.sv"], "unknowns"))
    assert sar_run.main(["reset"]) == 1


def test_main_exits_zero_with_failures_counted(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(sar_run.BENCHES, "bench", ("figure", [CASES / "figure.sv"], "errors"))
    assert sar_run.main(["bench"]) == 0
    assert "errors = 2" in capsys.readouterr().out


def test_main_rejects_an_unknown_bench():
    with pytest.raises(SystemExit) as stop:
        sar_run.main(["calibrate"])
    assert stop.value.code == 2
