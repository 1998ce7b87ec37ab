"""Tests of the loop-gain reader with loops of known phase margin."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loopgain  # noqa: E402
import measure  # noqa: E402

FREQUENCY = np.logspace(3, 9.5, 1301)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def exact_margin(gain, first, second):
    """Phase margin of gain/((1+s/p1)(1+s/p2)) by bisection on |T| = 1."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.hypot(1, middle / first) / math.hypot(1, middle / second)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def injections(loop, ratio):
    """Voltage and current injection results for a break with source-to-load impedance ratio `ratio`."""
    return loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio


@pytest.mark.parametrize("second", [20e6, 60e6, 200e6])
def test_margin_of_a_two_pole_loop(second):
    loop = two_pole(1000, 1e4, second)
    assert loopgain.phase_margin(FREQUENCY, loop) == pytest.approx(exact_margin(1000, 1e4, second), abs=0.2)


def test_combination_recovers_the_loop_for_any_break():
    loop = two_pole(300, 2e4, 50e6)
    ratio = 0.3 * (1 + 1j * FREQUENCY / 30e6)
    voltage, current = injections(loop, ratio)
    assert loopgain.combine(voltage, current) == pytest.approx(loop, rel=1e-9)
    single = loopgain.phase_margin(FREQUENCY, voltage)
    combined = loopgain.phase_margin(FREQUENCY, loopgain.combine(voltage, current))
    assert combined == pytest.approx(exact_margin(300, 2e4, 50e6), abs=0.2)
    assert abs(single - combined) > 1


def test_margin_catches_a_factor_of_two_in_gain():
    assert loopgain.phase_margin(FREQUENCY, two_pole(2000, 1e4, 20e6)) < loopgain.phase_margin(FREQUENCY, two_pole(1000, 1e4, 20e6)) - 5


def test_margin_sign_of_an_unstable_loop():
    s = 1j * FREQUENCY
    loop = 1e6 / ((1 + s / 1e3) * (1 + s / 1e5) * (1 + s / 1e6))
    assert loopgain.phase_margin(FREQUENCY, loop) < 0


def test_margin_fails_without_a_crossing():
    with pytest.raises(measure.MeasureError):
        loopgain.phase_margin(FREQUENCY, two_pole(0.5, 1e4, 20e6))
    with pytest.raises(measure.MeasureError):
        loopgain.phase_margin(FREQUENCY[:300], two_pole(1e6, 1e2, 1e12, FREQUENCY[:300]))


def test_margin_fails_on_garbled_input():
    loop = two_pole(1000, 1e4, 20e6)
    loop[10] = np.nan
    with pytest.raises(measure.MeasureError):
        loopgain.phase_margin(FREQUENCY, loop)


def write_loop(path, loop, ratio=0.5):
    voltage, current = injections(loop, ratio)
    columns = [FREQUENCY, voltage.real, FREQUENCY, voltage.imag, FREQUENCY, current.real, FREQUENCY, current.imag]
    np.savetxt(path, np.column_stack(columns))


@pytest.mark.parametrize("order", [(20e6, 60e6), (60e6, 20e6)])
def test_script_reports_the_worse_common_mode_loop(tmp_path, order):
    write_loop(tmp_path / "loop1.txt", two_pole(1000, 1e4, order[0]))
    write_loop(tmp_path / "loop2.txt", two_pole(1000, 1e4, order[1]))
    write_loop(tmp_path / "loop3.txt", two_pole(100, 1e5, 200e6))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    values = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(values["cmfb_pm_deg"]) == pytest.approx(exact_margin(1000, 1e4, 20e6), abs=0.2)
    assert float(values["follower_pm_deg"]) == pytest.approx(exact_margin(100, 1e5, 200e6), abs=0.2)


def test_script_fails_on_a_missing_loop(tmp_path):
    write_loop(tmp_path / "loop1.txt", two_pole(1000, 1e4, 20e6))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "cmfb_pm_deg" not in done.stdout
