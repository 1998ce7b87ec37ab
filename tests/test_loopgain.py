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


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loopgain.py")],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def write_every_loop(folder, seconds):
    """Write the common-mode loops with the given second poles, in table order, and the follower loop."""
    assert len(seconds) == len(loopgain.COMMON_MODE)
    for index, (name, second) in enumerate(zip(loopgain.COMMON_MODE.values(), seconds)):
        write_loop(folder / name, two_pole(1000, 1e4, second), ratio=0.2 * (index + 1))
    write_loop(folder / loopgain.FOLLOWER, two_pole(100, 1e5, 200e6))


SECONDS = [20e6, 35e6, 60e6, 90e6, 150e6, 220e6, 300e6]


@pytest.mark.parametrize("shift", range(len(SECONDS)))
def test_script_reports_every_loop_and_the_worst(tmp_path, shift):
    seconds = SECONDS[shift:] + SECONDS[:shift]
    write_every_loop(tmp_path, seconds)
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    values = {name: float(value) for name, value in (line.split(" = ") for line in done.stdout.splitlines())}
    for figure, second in zip(loopgain.COMMON_MODE, seconds):
        assert values[figure] == pytest.approx(exact_margin(1000, 1e4, second), abs=0.2)
    assert values["cmfb_pm_deg"] == pytest.approx(exact_margin(1000, 1e4, 20e6), abs=0.2)
    assert values["follower_pm_deg"] == pytest.approx(exact_margin(100, 1e5, 200e6), abs=0.2)
    worst_figure = list(loopgain.COMMON_MODE)[seconds.index(20e6)]
    assert f"worst common-mode loop: {worst_figure}" in done.stderr


def test_single_cell_break_combines_like_a_shared_node():
    # One cell broken alone (node 2, replica) has the injection ratio of its own
    # stopper, unlike the three cells of node 1. The combination must not care.
    loop = two_pole(300, 2e4, 30e6)
    for ratio in (0.05, 1.0, 20.0):
        voltage, current = injections(loop, ratio * (1 + 1j * FREQUENCY / 50e6))
        assert loopgain.phase_margin(FREQUENCY, loopgain.combine(voltage, current)) == pytest.approx(
            exact_margin(300, 2e4, 30e6), abs=0.2)


def test_worst_picks_the_smallest_in_either_order():
    assert loopgain.worst({"a": 50.0, "b": 70.0}) == ("a", 50.0)
    assert loopgain.worst({"b": 70.0, "a": 50.0}) == ("a", 50.0)
    assert loopgain.worst({"a": -10.0, "b": 5.0}) == ("a", -10.0)
    with pytest.raises(measure.MeasureError):
        loopgain.worst({})


@pytest.mark.parametrize("missing", list(loopgain.COMMON_MODE.values()) + [loopgain.FOLLOWER])
def test_script_fails_on_a_missing_loop(tmp_path, missing):
    write_every_loop(tmp_path, SECONDS)
    (tmp_path / missing).unlink()
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "cmfb_pm_deg" not in done.stdout


def test_script_fails_on_a_garbled_loop(tmp_path):
    write_every_loop(tmp_path, SECONDS)
    (tmp_path / loopgain.COMMON_MODE["cmfb_replica_pm_deg"]).write_text("1e4 0.5 1e4\nnot a number\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "cmfb_pm_deg" not in done.stdout
