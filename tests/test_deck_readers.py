"""Tests of the comparator and node-check readers with waveforms of known answer."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import node_check  # noqa: E402
import threshold  # noqa: E402

VDD = 1.8
TIME = np.arange(0, 3.33e-6, 0.5e-9)


# value reader
def test_read_values(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("vcm_end = 1.100000e+00\nCM1A = 1.105e+00\n")
    assert measure.read_values(path, ["vcm_end", "cm1a"]) == {"vcm_end": 1.1, "cm1a": 1.105}


@pytest.mark.parametrize("text", ["vcm_end = 1.1\n", "vcm_end = 1.1\ncm1a = abc\n", "vcm_end 1.1\ncm1a = 1\n",
                                  "vcm_end = nan\ncm1a = 1\n"])
def test_read_values_fails_on_missing_or_garbled_lines(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_values(path, ["vcm_end", "cm1a"])


# crossings
def test_crossing_interpolates_and_counts():
    time = np.linspace(0, 4, 401)
    value = np.sin(2 * np.pi * time)
    assert measure.crossing(time, value, 0.5) == pytest.approx(1 / 12, abs=1e-3)
    assert measure.crossing(time, value, 0.5, count=2) == pytest.approx(1 + 1 / 12, abs=1e-3)
    assert measure.crossing(time, value, 0.5, rising=False) == pytest.approx(5 / 12, abs=1e-3)
    assert measure.crossing(time, value, 0.5, after=1.5) == pytest.approx(2 + 1 / 12, abs=1e-3)


def test_crossing_fails_when_too_few():
    time = np.linspace(0, 1, 101)
    with pytest.raises(measure.MeasureError):
        measure.crossing(time, time, 0.5, count=2)


# node check
@pytest.mark.parametrize("node", node_check.NODES)
def test_worst_node_sets_the_error(node):
    values = {"vcm_end": 1.1, "cm1a": 1.101, "cm2a": 1.098, "cm1b": 1.1005, "cm2b": 1.1}
    values[node] = 1.1 - 0.0123
    error, worst = node_check.node_error_mv(values)
    assert worst == node
    assert error == pytest.approx(12.3)


def test_node_check_fails_without_its_file(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "node_check.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "node_cm_err_mv" not in done.stdout


# comparator
def comparator_waves(offset=0.8e-3, highs_late=(8, 10, 12, 14), decide=2.5e-9):
    """A search that ends at the offset, late decisions high at the given strobes, a probe decision after 3.3 us."""
    strobe = np.zeros_like(TIME)
    outp = np.zeros_like(TIME)
    for k in range(17):
        start = 100e-9 + k * 200e-9
        strobe[(TIME >= start) & (TIME < start + 50e-9)] = VDD
        if k in highs_late:
            outp[(TIME >= start + 2e-9) & (TIME < start + 100e-9)] = VDD
    probe = 100e-9 + 16 * 200e-9
    outp[TIME >= probe + decide] = VDD
    return {
        "vdd": np.full_like(TIME, VDD),
        "strobe": strobe,
        "outp": outp,
        "acc": np.full_like(TIME, offset),
        "refp": np.full_like(TIME, 1.17 + 20e-6),
        "refn": np.full_like(TIME, 0.63),
        "tapp": np.full_like(TIME, 1.17),
        "tapn": np.full_like(TIME, 0.63),
    }


def test_comparator_offset_tap_error_and_decision():
    waves = comparator_waves()
    assert threshold.offset_mv(TIME, waves) == pytest.approx(0.8)
    assert threshold.tap_error_uv(TIME, waves) == pytest.approx(20, abs=1e-6)
    assert threshold.decide_ns(TIME, waves) == pytest.approx(2.5, abs=0.6)


def test_comparator_offset_keeps_its_sign():
    assert threshold.offset_mv(TIME, comparator_waves(offset=-1.3e-3)) == pytest.approx(-1.3)


@pytest.mark.parametrize("highs", [(), tuple(range(7, 15))])
def test_comparator_search_must_bracket(highs):
    with pytest.raises(measure.MeasureError):
        threshold.offset_mv(TIME, comparator_waves(highs_late=highs))


def test_comparator_probe_must_decide_low_first():
    waves = comparator_waves()
    waves["outp"][TIME >= 3.2e-6] = VDD
    with pytest.raises(measure.MeasureError):
        threshold.decide_ns(TIME, waves)


def test_comparator_script_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "comparator.txt").write_text("0 1.8 0 0\n1e-9 1.8 0 0\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "threshold.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout
