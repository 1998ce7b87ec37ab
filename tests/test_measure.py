"""Tests of the measurement code with signals of known answer."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402


def lowpass(frequency, corner, gain=1.0):
    return gain / (1 + 1j * frequency / corner)


FREQUENCY = np.logspace(4, 8.3, 861)


# -3 dB finder
def test_f3db_first_order():
    assert measure.f3db(FREQUENCY, lowpass(FREQUENCY, 10e6)) == pytest.approx(10e6, rel=2e-3)


def test_f3db_is_relative_to_the_low_frequency_gain():
    assert measure.f3db(FREQUENCY, lowpass(FREQUENCY, 4e6, gain=0.4)) == pytest.approx(4e6, rel=2e-3)


def test_f3db_second_order_butterworth():
    s = 1j * FREQUENCY / 10e6
    response = 1 / (s * s + math.sqrt(2) * s + 1)
    assert measure.f3db(FREQUENCY, response) == pytest.approx(10e6, rel=2e-3)


def test_f3db_fails_when_it_never_falls():
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQUENCY, lowpass(FREQUENCY, 1e12))


def test_f3db_fails_on_garbled_input():
    response = lowpass(FREQUENCY, 10e6)
    response[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQUENCY, response)
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQUENCY[::-1], lowpass(FREQUENCY[::-1], 10e6))
    with pytest.raises(measure.MeasureError):
        measure.f3db(FREQUENCY[:10], lowpass(FREQUENCY, 10e6))


# group delay
def test_group_delay_of_a_pure_delay():
    delay = 36e-9
    frequency = np.linspace(1e4, 20e6, 2000)
    response = np.exp(-2j * np.pi * frequency * delay)
    assert measure.group_delay(frequency, response) == pytest.approx(np.full(2000, delay), rel=1e-6)
    assert measure.group_delay_deviation_pct(frequency, response, 7e6) == pytest.approx(0, abs=1e-6)


def test_group_delay_deviation_of_a_first_order_lowpass():
    frequency = np.linspace(1e4, 20e6, 4000)
    expected = (1 - 1 / (1 + 0.49)) * 100
    assert measure.group_delay_deviation_pct(frequency, lowpass(frequency, 10e6), 7e6) == pytest.approx(expected, rel=5e-3)


def test_group_delay_sign():
    frequency = np.linspace(1e4, 20e6, 2000)
    advance = np.exp(2j * np.pi * frequency * 10e-9)
    assert measure.group_delay(frequency, advance)[0] == pytest.approx(-10e-9, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.group_delay_deviation_pct(frequency, advance, 7e6)


def test_group_delay_band_outside_the_sweep_fails():
    with pytest.raises(measure.MeasureError):
        measure.group_delay_deviation_pct(FREQUENCY, lowpass(FREQUENCY, 10e6), 1e9)


# tones
def wave(components, stop=3e-6, step=0.5e-9):
    time = np.arange(0, stop + step / 2, step)
    value = sum(amplitude * np.sin(2 * np.pi * frequency * time + phase) for frequency, amplitude, phase in components)
    return time, value


def test_hd3_known_answer():
    time, value = wave([(1e6, 0.5, 0.3), (3e6, 0.005, 1.1), (2e6, 0.05, 0)])
    assert measure.hd3_dbc(time, value, 1e6, 2e-6) == pytest.approx(-40, abs=0.01)


def test_hd3_is_not_inverted():
    time, value = wave([(1e6, 0.005, 0), (3e6, 0.5, 0)])
    assert measure.hd3_dbc(time, value, 1e6, 2e-6) == pytest.approx(40, abs=0.01)


def test_hd3_catches_a_factor_of_two():
    time, value = wave([(1e6, 0.5, 0), (3e6, 0.01, 0)])
    assert measure.hd3_dbc(time, value, 1e6, 2e-6) == pytest.approx(-33.98, abs=0.01)


@pytest.mark.parametrize("low, high", [(0.004, 0.001), (0.001, 0.004)])
def test_im3_takes_the_larger_product(low, high):
    time, value = wave([(4.5e6, 0.125, 0), (5.5e6, 0.125, 0.4), (3.5e6, low, 0), (6.5e6, high, 0.2)])
    assert measure.im3_dbc(time, value, 4.5e6, 5.5e6, 2e-6) == pytest.approx(20 * math.log10(0.004 / 0.125), abs=0.01)


@pytest.mark.parametrize("first, second", [(0.125, 0.0625), (0.0625, 0.125)])
def test_im3_is_against_the_smaller_tone(first, second):
    time, value = wave([(4.5e6, first, 0), (5.5e6, second, 0), (6.5e6, 0.001, 0)])
    assert measure.im3_dbc(time, value, 4.5e6, 5.5e6, 2e-6) == pytest.approx(20 * math.log10(0.001 / 0.0625), abs=0.01)


def test_tones_fail_on_a_bad_window():
    time, value = wave([(1e6, 0.5, 0)], stop=1.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, value, 1e6, 2e-6)
    time, value = wave([(1e6, 0.5, 0)])
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, value, 1e6, 1.5e-6)


def test_tones_fail_on_garbled_input():
    time, value = wave([(1e6, 0.5, 0)])
    value[5] = np.inf
    with pytest.raises(measure.MeasureError):
        measure.hd3_dbc(time, value, 1e6, 2e-6)


# files
def test_read_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" 0.0  1.0\n 1e-9 2.0\n\n 2e-9 3.5\n")
    assert measure.read_columns(path, 2).tolist() == [[0, 1], [1e-9, 2], [2e-9, 3.5]]


@pytest.mark.parametrize("text", ["0 1\n1 2 3\n", "0 1\n1 x\n", "0 1\n", "0 1\n1 nan\n", ""])
def test_read_columns_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_columns(path, 2)


def test_read_columns_fails_on_a_missing_file(tmp_path):
    with pytest.raises(OSError):
        measure.read_columns(tmp_path / "none.txt", 2)


def test_harmonics_script_fails_without_its_waveform(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "harmonics.py"), "hd3"],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "hd3_dbc" not in done.stdout


def test_harmonics_script_prints_the_gain(tmp_path):
    for name, third in (("cell.txt", 0.0005), ("plain.txt", 0.005)):
        time, value = wave([(5e6, 0.3, 0), (15e6, third, 0)], stop=2e-6, step=0.25e-9)
        np.savetxt(tmp_path / name, np.column_stack([time, value]))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "harmonics.py"), "cell_vs_plain"],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "hd3_gain_db = 20.00" in done.stdout


# calibration bench helpers
import calibrate  # noqa: E402


def test_logic_levels():
    assert calibrate.logic_level(1.75, 1.8, "code0") == 1
    assert calibrate.logic_level(0.02, 1.8, "code0") == 0
    with pytest.raises(calibrate.BenchError):
        calibrate.logic_level(0.9, 1.8, "code0")


RUNNING = {"op_vcm": 1.1, "op_n1p_a": 1.1, "op_n1n_a": 1.1, "op_n1p_b": 1.1, "op_n1n_b": 1.1, "op_fp": 1.1, "op_fn": 1.1}


@pytest.mark.parametrize("node, volts", [("op_n1p_a", 0.2), ("op_n1n_b", 1.5), ("op_fn", 0.5)])
def test_operating_point_check_refuses_a_latched_filter(node, volts):
    calibrate.check_operating_point(RUNNING)
    with pytest.raises(calibrate.BenchError):
        calibrate.check_operating_point(RUNNING | {node: volts})


# Times of the calibrate run at tt, in seconds
ROUNDING = {"t_strobe": 4.1622e-6, "t_half_on": 4.2622e-6, "t_rounding": 4.3622e-6, "t_half_off": 4.4622e-6,
            "t_done": 4.4622e-6}


@pytest.mark.parametrize("changes", [{"t_half_on": 4.0e-6}, {"t_half_off": 4.3e-6}, {"t_half_on": 4.4e-6},
                                     {"t_done": 4.4e-6}])
def test_rounding_check_refuses_a_misplaced_half_unit(changes):
    calibrate.check_rounding_step(ROUNDING)
    with pytest.raises(calibrate.BenchError):
        calibrate.check_rounding_step(ROUNDING | changes)


def test_calibrate_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(calibrate.BenchError):
        calibrate.environment()


def test_harmonics_script_reads_the_band_edge_tone(tmp_path):
    time, value = wave([(8e6, 0.25, 0), (24e6, 0.0025, 0)], stop=4e-6, step=0.25e-9)
    np.savetxt(tmp_path / "hd3_8m.txt", np.column_stack([time, value]))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "harmonics.py"), "hd3_8m"],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "hd3_8m_dbc = -40.00" in done.stdout
