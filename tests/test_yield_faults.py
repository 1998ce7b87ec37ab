"""Planted faults of the yield script against its known-answer tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KNOWN_ANSWERS = Path("tests") / "test_yield_statistics.py"
RUNS = Path("tests") / "cases" / "yield_runs"
FAULTS = (
    "yield_inside_share_inverted",
    "yield_cell_sigma_doubled",
    "yield_node_mismatch_dropped",
    "yield_trim_on_nominal_filter",
    "yield_replica_term_on_die_filter",
    "yield_replica_bank_root_two_removed",
)


def copy_model(folder):
    """The model package, the known-answer tests and their sample runs, in a folder of their own."""
    skip = shutil.ignore_patterns("__pycache__", "*.pyc")
    shutil.copytree(ROOT / "model", folder / "model", ignore=skip)
    shutil.copytree(ROOT / RUNS, folder / RUNS, ignore=skip)
    shutil.copy2(ROOT / KNOWN_ANSWERS, folder / KNOWN_ANSWERS)


def known_answer_run(folder):
    """Run the known-answer tests on the copy, stopping at the first failure."""
    environment = dict(os.environ, PYTHONDONTWRITEBYTECODE="1")
    environment.pop("PYTHONPATH", None)
    print(f"yield faults: known-answer tests in {folder}", file=sys.stderr)
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", str(KNOWN_ANSWERS)],
                          cwd=folder, capture_output=True, text=True)


def test_known_answers_pass_on_a_clean_copy(tmp_path):
    copy_model(tmp_path)
    result = known_answer_run(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    assert " passed" in result.stdout and "failed" not in result.stdout


@pytest.mark.parametrize("fault", FAULTS)
def test_each_planted_fault_fails_the_known_answers(tmp_path, fault):
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    assert patch.read_text().startswith("Deliberate test bug:"), patch
    copy_model(tmp_path)
    clean = (tmp_path / "model" / "trim_yield.py").read_text()

    # Plant the fault as signoff plants its own
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    assert (tmp_path / "model" / "trim_yield.py").read_text() != clean

    # A crash or an import error is no catch: pytest must report a failed test.
    result = known_answer_run(tmp_path)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "1 failed" in result.stdout, result.stdout
