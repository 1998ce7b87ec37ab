"""Tests of the reference settling reader with waveforms of known answer."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import settle  # noqa: E402

RAMP = 1e-6
TIME = np.linspace(0, 13e-6, 13001)


def exponential(final, tau, start=RAMP):
    """A current that starts rising at `start` and approaches `final` with time constant `tau`."""
    return np.where(TIME < start, 0.0, final * (1 - np.exp(-(TIME - start) / tau)))


def test_settling_of_one_exponential():
    tau = 0.4e-6
    expected = tau * np.log(1 / 0.02) * 1e6
    currents = [exponential(2.5e-6, tau)] * 12
    assert settle.settling_us(TIME, currents, RAMP) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("slow", [0, 11])
def test_the_slowest_output_sets_the_figure(slow):
    currents = [exponential(2.5e-6, 0.2e-6) for _ in range(12)]
    currents[slow] = exponential(2.5e-6, 0.5e-6)
    assert settle.settling_us(TIME, currents, RAMP) == pytest.approx(0.5 * np.log(50), abs=0.002)


def test_settled_during_the_ramp_counts_as_zero():
    currents = [exponential(2.5e-6, 0.05e-6, start=0)] * 12
    assert settle.settling_us(TIME, currents, 5e-6) == 0


def test_overshoot_counts_until_it_returns():
    current = exponential(2.5e-6, 0.1e-6)
    current = current + np.where((TIME > 3e-6) & (TIME < 3.5e-6), 0.2e-6, 0.0)
    assert settle.settling_us(TIME, [current] * 12, RAMP) == pytest.approx(2.5, abs=0.002)


def test_a_reference_that_never_starts_fails():
    currents = [exponential(2.5e-6, 0.2e-6)] * 11 + [exponential(1e-9, 0.2e-6)]
    with pytest.raises(measure.MeasureError):
        settle.settling_us(TIME, currents, RAMP)


def test_no_settling_before_the_end_fails():
    with pytest.raises(measure.MeasureError):
        settle.settling_us(TIME, [exponential(2.5e-6, 5e-6)] * 12, RAMP)


def test_script_fails_on_a_garbled_file(tmp_path):
    (tmp_path / "currents.txt").write_text("0 1 0 1\n1 2 1 x\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RAMP_S": "1e-6", "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "start_us" not in done.stdout


def test_script_prints_the_figure(tmp_path):
    currents = [exponential(2.5e-6, 0.4e-6)] * 12
    np.savetxt(tmp_path / "currents.txt", np.column_stack([column for current in currents for column in (TIME, current)]))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "settle.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_RAMP_S": "1e-6", "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert float(done.stdout.split("=")[1]) == pytest.approx(0.4 * np.log(50), abs=0.002)
