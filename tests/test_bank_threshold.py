"""Tests of the comparator_bank reader with waveforms of known answer."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import bank_threshold  # noqa: E402
import measure  # noqa: E402

VDD = 1.8
TIME = np.arange(0, 14.55e-6, 0.5e-9)
TESTS_MV = tuple(-6 + 0.75 * k for k in range(12))


def bank_waves(trips_mv=(0.4, -1.1, 1.6), flip=None):
    """Each code's near-threshold strobes decided high above its own trip point."""
    strobe = np.zeros_like(TIME)
    comp = np.zeros_like(TIME)
    difference = np.zeros_like(TIME)
    for block, trip in enumerate(trips_mv):
        for index in range(bank_threshold.STROBES_PER_CODE):
            number = block * bank_threshold.STROBES_PER_CODE + index
            start = 200e-9 + number * 200e-9
            strobe[(TIME >= start) & (TIME < start + 100e-9)] = VDD
            value = TESTS_MV[index // 2] if index % 2 else (-150, 150, -63)[index // 2 % 3]
            difference[(TIME >= start - 90e-9) & (TIME < start + 110e-9)] = value * 1e-3
            high = value > trip
            if flip == (block, index):
                high = not high
            if high:
                comp[(TIME >= start + 5e-9) & (TIME < start + 200e-9)] = VDD
    return {
        "strobe": strobe,
        "comp": comp,
        "p": 0.89 + (0.54 + difference) / 2,
        "n": 0.89 - (0.54 + difference) / 2,
        "refp": np.full_like(TIME, 1.17),
        "refn": np.full_like(TIME, 0.63),
    }


def test_bank_trip_at_each_code():
    waves = bank_waves()
    trips = [bank_threshold.trip_mv(bank_threshold.decisions(TIME, waves, block)) for block in range(3)]
    assert [trip for trip, _ in trips] == pytest.approx([0.375, -1.125, 1.875])
    assert [bracket for _, bracket in trips] == pytest.approx([0.75, 0.75, 0.75])


def test_bank_trip_reads_the_threshold_taps():
    waves = bank_waves(trips_mv=(0.4, 0.4, 0.4))
    waves["refp"] = waves["refp"] + 2e-3
    trip, _ = bank_threshold.trip_mv(bank_threshold.decisions(TIME, waves, 0))
    assert trip == pytest.approx(0.375 - 2.0)


@pytest.mark.parametrize("trip", [-7.0, 3.0])
def test_bank_trip_fails_outside_the_scan(trip):
    waves = bank_waves(trips_mv=(trip, 0, 0))
    with pytest.raises(measure.MeasureError):
        bank_threshold.trip_mv(bank_threshold.decisions(TIME, waves, 0))


def test_bank_trip_fails_when_not_monotonic():
    waves = bank_waves(flip=(1, 3))
    with pytest.raises(measure.MeasureError):
        bank_threshold.trip_mv(bank_threshold.decisions(TIME, waves, 1))


def test_bank_trip_fails_on_a_short_record():
    waves = bank_waves()
    short = TIME < 12e-6
    with pytest.raises(measure.MeasureError):
        bank_threshold.decisions(TIME[short], {name: wave[short] for name, wave in waves.items()}, 2)


def test_bank_script_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "comparator_bank.txt").write_text("0 0 0 0\n1 1 x 1\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "bank_threshold.py")],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "trip_worst_mv" not in done.stdout
