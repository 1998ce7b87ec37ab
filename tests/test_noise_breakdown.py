"""Tests of the noise breakdown with spectra of known integral."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import noise_breakdown  # noqa: E402

FREQUENCY = np.logspace(5, 7, 101)


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage^2-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, name in enumerate(names):
            prefix = f" {point}" if index == 0 else ""
            lines.append(f"{prefix}\t{vectors[name][point]:.15e}")
    path.write_text("\n".join(lines) + "\n")


# integration
def test_flat_density_integrates_to_its_width():
    assert noise_breakdown.interval_integrals(FREQUENCY, np.full(101, 2e-18)).sum() == pytest.approx(2e-18 * 9.9e6)


def test_flicker_density_integrates_to_a_logarithm():
    density = 1e-12 / FREQUENCY
    assert noise_breakdown.interval_integrals(FREQUENCY, density).sum() == pytest.approx(1e-12 * math.log(100))


def test_falling_density_integrates_exactly():
    density = 1e-4 / FREQUENCY ** 2
    assert noise_breakdown.interval_integrals(FREQUENCY, density).sum() == pytest.approx(1e-4 * (1e-5 - 1e-7))


def test_input_referring_takes_the_gain_at_the_upper_end():
    frequency = np.array([1e5, 2e5, 3e5])
    inverse_gain = np.array([100.0, 4.0, 1.0])
    assert noise_breakdown.input_referred(frequency, np.full(3, 1.0), inverse_gain) == pytest.approx(4e5 + 1e5)


@pytest.mark.parametrize("frequency", [[1e5], [2e5, 1e5, 3e5], [0, 1e5, 2e5]])
def test_integration_fails_on_a_bad_sweep(frequency):
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.interval_integrals(np.array(frequency), np.ones(len(frequency)))


# names
def test_generators_leave_out_sums():
    names = ["frequency", "onoise_spectrum", "onoise.m.x1.msky130_fd_pr__nfet_01v8",
             "onoise.m.x1.msky130_fd_pr__nfet_01v8.id", "onoise.m.x1.msky130_fd_pr__nfet_01v8.1overf",
             "onoise_rinp", "onoise_rinp_thermal", "onoise_rinp_1overf"]
    found = noise_breakdown.generators({name: None for name in names})
    assert sorted(found) == ["onoise.m.x1.msky130_fd_pr__nfet_01v8.1overf", "onoise.m.x1.msky130_fd_pr__nfet_01v8.id",
                             "onoise_rinp_1overf", "onoise_rinp_thermal"]


@pytest.mark.parametrize("device, role", [("xm2p", "feedback devices"), ("xrs9n_2", "output copies"),
                                          ("xipn", "follower sources"), ("xrsib_3", "follower sources"), ("xmbk", "follower sources"), ("xmb6", "bias and switches"), ("xrdp1", "degeneration"),
                                          ("xclp", "lead and bypass"), ("xcls", "cmfb"), ("xcb1", "cmfb"),
                                          ("xcbn", "lead and bypass"), ("xcnp", "cascodes"), ("x89", None)])
def test_roles_by_instance_name(device, role):
    assert noise_breakdown.role_of(device) == role


def test_places_cells_and_blocks():
    assert noise_breakdown.place("onoise.m.xcore.xfilt.xbq2.xgm3.xm9p.msky130_fd_pr__nfet_01v8_lvt.id") == \
        ("bq2.gm3", "output copies")
    assert noise_breakdown.place("onoise_r.xcore.xfilt.xbq1.xgm1.xrdn2.rbody_thermal") == ("bq1.gm1", "degeneration")
    assert noise_breakdown.place("onoise_r.xcore.xfilt.xbq2.xrdp_1.rbody_thermal") == \
        ("damping resistors", "damping resistors")
    assert noise_breakdown.place("onoise.m.xcore.xbuf.xm1.msky130_fd_pr__nfet_01v8.id") == ("buffer", "buffer")
    assert noise_breakdown.place("onoise_rinp_thermal") == ("mixer source", "mixer source")


# whole breakdown
def spectra(first, second):
    gain_sq = np.full(101, 4.0)
    return {"frequency": FREQUENCY, "inoise_spectrum": (first + second) / gain_sq, "onoise_spectrum": first + second,
            "onoise.m.xcore.xfilt.xbq1.xgm1.xm2p.msky130_fd_pr__nfet_01v8_lvt.id": first,
            "onoise.m.xcore.xfilt.xbq2.xgm4.xm9n.msky130_fd_pr__nfet_01v8_lvt.1overf": second}


@pytest.mark.parametrize("order", [1, -1])
def test_breakdown_shares_in_both_orders(order):
    first, second = np.full(101, 3e-16), np.full(101, 1e-16)
    if order < 0:
        first, second = second, first
    result = noise_breakdown.breakdown(spectra(first, second))
    total = result["total"]
    assert total == pytest.approx(4e-16 * 9.9e6 / 4)
    feedback = result["roles"]["feedback devices"] / total
    assert feedback == pytest.approx(0.75 if order > 0 else 0.25)
    assert result["positions"]["bq1.gm1"] / total == pytest.approx(feedback)
    assert result["flicker"] / total == pytest.approx(1 - feedback)


def test_breakdown_fails_without_the_spectra():
    vectors = spectra(np.ones(101), np.ones(101))
    del vectors["inoise_spectrum"]
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.breakdown(vectors)


# raw reader and the script
def test_raw_round_trip(tmp_path):
    vectors = spectra(np.full(101, 3e-16), np.full(101, 1e-16))
    write_raw(tmp_path / "noise1.raw", vectors)
    read = noise_breakdown.read_raw(tmp_path / "noise1.raw")
    assert list(read) == list(vectors)
    assert np.allclose(read["onoise_spectrum"], vectors["onoise_spectrum"])


def test_raw_reader_fails_on_a_short_file(tmp_path):
    write_raw(tmp_path / "noise1.raw", spectra(np.ones(101), np.ones(101)))
    text = (tmp_path / "noise1.raw").read_text().splitlines()
    (tmp_path / "noise1.raw").write_text("\n".join(text[:-3]) + "\n")
    with pytest.raises(noise_breakdown.BreakdownError):
        noise_breakdown.read_raw(tmp_path / "noise1.raw")


def run_script(folder, nodes, reported):
    vectors = spectra(np.full(101, 3e-16), np.full(101, 1e-16))
    write_raw(folder / "noise1.raw", vectors)
    (folder / "nodes.txt").write_text("".join(f"{name} = {value}\n" for name, value in nodes.items()))
    (folder / "total.txt").write_text(f"noise_uv = {reported}\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "noise_breakdown.py")], env=environment,
                          capture_output=True, text=True)


GOOD_NODES = {"vcm_end": 1.1, "cm1a": 1.105, "cm2a": 1.098, "cm1b": 1.102, "cm2b": 1.101}
SUMMED_UV = math.sqrt(4e-16 * 9.9e6 / 4) * 1e6


def test_script_prints_the_node_check_and_flicker(tmp_path):
    result = run_script(tmp_path, GOOD_NODES, SUMMED_UV)
    assert result.returncode == 0, result.stderr
    assert "noise_node_cm_err_mv = 5.0000" in result.stdout
    assert "noise_flicker_pct = 25.000" in result.stdout


def test_script_fails_on_a_wrong_operating_point(tmp_path):
    result = run_script(tmp_path, dict(GOOD_NODES, cm2b=0.3), SUMMED_UV)
    assert result.returncode != 0 and "operating point" in result.stderr


def test_script_fails_when_the_sum_misses_the_total(tmp_path):
    result = run_script(tmp_path, GOOD_NODES, SUMMED_UV * 1.01)
    assert result.returncode != 0 and "sum" in result.stderr


def test_script_fails_without_the_record(tmp_path):
    result = run_script(tmp_path, GOOD_NODES, SUMMED_UV)
    (tmp_path / "noise1.raw").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "noise_breakdown.py")],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0


def test_a_spectrum_near_the_density_floor_integrates_without_overflow():
    density = np.full(101, 1e-38)
    density[1::2] = 1e-37
    assert noise_breakdown.interval_integrals(FREQUENCY, density).sum() < 1e-29
