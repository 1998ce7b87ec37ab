"""Tests of the model's common-mode path with cases of known answer."""

import copy
import dataclasses
import importlib.util
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import cell as cells  # noqa: E402
from model import distortion, network, parameters  # noqa: E402

_spec = importlib.util.spec_from_file_location("model_bench_common_mode", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

GM = 250e-6
GRID = tuple(np.round(np.linspace(-0.45, 0.45, 19), 6))


def _common_mode(output_gain=0.1, input_gain=0.0, loop_s=200e-6, slope_in=-40e-6, slope_out=0.0,
                 forward_s=0.0, input_f=0.0, steering=0.0, g3_slope=0.0):
    """A cell whose free outputs sit output_gain vo^2 + input_gain vi^2 above rest.

    Its CMFB loop is flat in frequency, and its conductance falls as loop_s (1 - steering vo^2).
    """
    frequency = (1e3, 1e9)
    level = tuple(tuple(output_gain * vo ** 2 + input_gain * vi ** 2 for vo in GRID) for vi in GRID)
    return cells.CommonMode(
        frequency=frequency,
        output_admittance=tuple(loop_s + 0j for _ in frequency),
        input_admittance=tuple(2j * math.pi * hz * input_f for hz in frequency),
        transconductance=tuple(forward_s + 0j for _ in frequency),
        gm_slope_input=slope_in, gm_slope_output=slope_out,
        swing_input=GRID, swing_output=GRID, free_level=level,
        loop_conductance=tuple(loop_s * (1 - steering * vo ** 2) for vo in GRID), g3_slope_input=g3_slope)


def _filter(common_mode, g3=0.0):
    ideal = network.ideal_filter(gm=GM)
    return network.Filter({name: cells.Cell(GM, g3=g3, common_mode=common_mode) for name in network.CELL_NAMES},
                          ideal.nodes)


# cell tables
def test_free_level_of_a_quadratic_is_exact_between_points():
    common_mode = _common_mode(output_gain=0.12, input_gain=-0.05)
    print("free level at (0.13, -0.21) V")
    assert common_mode.level(0.13, -0.21) == pytest.approx(0.12 * 0.21 ** 2 - 0.05 * 0.13 ** 2, rel=1e-9)
    assert common_mode.source(0.0, 0.3) == pytest.approx(200e-6 * 0.12 * 0.09, rel=1e-9)


def test_free_level_beyond_the_table_fails():
    with pytest.raises(ValueError, match="beyond"):
        _common_mode().level(0.0, 0.5)


def test_loop_conductance_scales_the_pushed_current():
    common_mode = _common_mode(output_gain=0.12, steering=2.0)
    assert common_mode.conductance(0.3) == pytest.approx(200e-6 * (1 - 2.0 * 0.09), rel=1e-9)
    assert common_mode.source(0.0, 0.3) == pytest.approx(200e-6 * 0.82 * 0.12 * 0.09, rel=1e-9)


def test_input_sensitivity_holds_the_odd_slopes():
    common_mode = dataclasses.replace(_common_mode(slope_in=-40e-6, g3_slope=-1e-4), g5_slope_input=-2e-3)
    assert common_mode.input_sensitivity(0.2) == pytest.approx(-40e-6 * 0.2 - 1e-4 * 0.008 - 2e-3 * 0.00032,
                                                               rel=1e-12)


def test_admittance_table_is_log_interpolated_held_and_conjugated():
    common_mode = dataclasses.replace(_common_mode(), frequency=(1e5, 1e7),
                                      output_admittance=(100e-6 + 2e-6j, 100e-6 + 20e-6j))
    middle = common_mode.output_admittance_at(2j * math.pi * 1e6)
    assert middle == pytest.approx(100e-6 + 11e-6j, rel=1e-9)
    assert common_mode.output_admittance_at(-2j * math.pi * 1e6) == pytest.approx(np.conj(middle), rel=1e-9)
    assert common_mode.output_admittance_at(2j * math.pi * 1e9) == pytest.approx(100e-6 + 20e-6j, rel=1e-9)
    # Below the table the conductance is held and the susceptance falls with frequency.
    assert common_mode.output_admittance_at(2j * math.pi * 1e4) == pytest.approx(100e-6 + 0.2e-6j, rel=1e-9)
    assert common_mode.output_admittance_at(0) == pytest.approx(100e-6, rel=1e-9)


def test_mismatch_scales_the_gm_slopes_with_gm():
    cell = cells.Cell(GM, common_mode=_common_mode(slope_in=-40e-6, slope_out=2e-6, g3_slope=-1e-4)).scaled(1.1)
    assert cell.common_mode.gm_slope_input == pytest.approx(-44e-6, rel=1e-12)
    assert cell.common_mode.g3_slope_input == pytest.approx(-1.1e-4, rel=1e-12)
    assert cell.common_mode.gm_slope_output == pytest.approx(2.2e-6, rel=1e-12)


# filter at low frequency, where node 1 of each biquad is at rest and node 2 follows the input
def test_node_common_mode_at_low_frequency_is_the_free_level():
    print("node common modes at 2 kHz for 0.25 V at 1 kHz")
    levels = distortion.node_common_mode(_filter(_common_mode(output_gain=0.1)), 0, 0.25, 1e3)
    for node in ("c2a", "c2b"):
        assert abs(levels[node]) == pytest.approx(0.1 * 0.25 ** 2 / 2, rel=1e-3)
    assert abs(levels["c1a"]) < 1e-3 * abs(levels["c2a"])


def test_hd3_of_a_known_cmfb_gain_and_gm_slope():
    # Node 2 of each biquad carries k V^2 / 2 at 2f, and the cells that read it turn that into
    # g' k V^3 / 4 at 3f. Biquad 1's feedback cell and biquad 2's input cell cancel at the
    # output, so biquad 2's feedback cell alone is left: HD3 = |g'| k V^2 / (4 gm).
    # The loop's conductance sets how fast node 2 follows, not where, so steering changes nothing here.
    gain, slope, amplitude = 0.1, -40e-6, 0.25
    expected = abs(slope) * gain * amplitude ** 2 / (4 * GM)
    print(f"hd3 by hand {distortion.dbc(expected):.2f} dBc")
    for steering in (0.0, 3.0):
        filter_model = _filter(_common_mode(output_gain=gain, slope_in=slope, steering=steering))
        assert distortion.hd3(filter_model, 0, amplitude, 1e3) == pytest.approx(expected, rel=2e-3)


def test_hd3_of_a_known_cmfb_gain_and_g3_slope():
    # Node 2 sits at (k V^2 / 2)(1 + cos 2wt), and g3' v^3 holds V^3 (3/4 cos wt + 1/4 cos 3wt).
    # Their product at 3w is (k V^2 / 2) g3' V^3 (3/8 + 1/4), since the DC part now counts too.
    gain, g3_slope, amplitude = 0.1, -1e-4, 0.25
    filter_model = _filter(_common_mode(output_gain=gain, slope_in=0.0, g3_slope=g3_slope))
    expected = abs(g3_slope) * 5 / 16 * gain * amplitude ** 4 / GM
    assert distortion.hd3(filter_model, 0, amplitude, 1e3) == pytest.approx(expected, rel=2e-3)


def test_im3_of_a_known_cmfb_gain_and_gm_slope_is_three_times_hd3():
    # Two tones of V raise k V^2 / 2 at 2 f1 and k V^2 at f1 - f2, so the product is 3 g' k V^3 / 4.
    gain, slope, amplitude = 0.1, -40e-6, 0.1
    filter_model = _filter(_common_mode(output_gain=gain, slope_in=slope))
    expected = 3 * abs(slope) * gain * amplitude ** 2 / (4 * GM)
    assert distortion.im3(filter_model, 0, amplitude, 1e3, 1.2e3) == pytest.approx(expected, rel=2e-3)


def test_no_gm_slope_leaves_the_odd_terms_alone():
    with_path = _filter(_common_mode(slope_in=0.0), g3=-5e-6)
    without = _filter(None, g3=-5e-6)
    assert distortion.hd3(with_path, 0, 0.2, 2e6) == pytest.approx(distortion.hd3(without, 0, 0.2, 2e6), rel=1e-9)


def test_only_some_cells_with_a_common_mode_fail():
    filter_model = _filter(_common_mode())
    filter_model = network.Filter({**filter_model.cells, "bq1_2": cells.Cell(GM)}, filter_model.nodes)
    with pytest.raises(model.ModelError, match="only some"):
        distortion.hd3(filter_model, 0, 0.1, 1e6)


def test_a_swing_beyond_the_table_fails():
    with pytest.raises(model.ModelError, match="beyond"):
        distortion.hd3(_filter(_common_mode()), 0, 0.6, 1e3)


# against a time simulation with the common modes as states
def _simulate(filter_model, amplitude, frequency, periods=12, samples=1024):
    nodes = network.NODES[1:]
    index = {name: k for k, name in enumerate(nodes)}
    size = len(nodes)
    capacitance = np.array([filter_model.nodes[name].capacitance(0) for name in nodes])

    def slope(time, state):
        voltage = dict(zip(nodes, state[:size]), **{"in": amplitude * math.cos(2 * math.pi * frequency * time)})
        level = dict(zip(nodes, state[size:]), **{"in": 0.0})
        current = np.zeros(size)
        pushed = np.zeros(size)
        loop = np.zeros(size)
        for name, source, sign_in, sink, sign_out in network.TOPOLOGY:
            cell = filter_model.cells[name]
            common_mode = cell.common_mode
            drive = sign_in * voltage[source]
            moved = (common_mode.gm_slope_input * drive + common_mode.g3_slope_input * drive ** 3) * level[source]
            moved += common_mode.gm_slope_output * drive * level[sink]
            current[index[sink]] += sign_out * (cell.gm * drive + cell.g3 * drive ** 3 + moved)
            conductance = float(common_mode.conductance(sign_out * voltage[sink]))
            pushed[index[sink]] += conductance * float(common_mode.level(drive, sign_out * voltage[sink]))
            loop[index[sink]] += conductance
        return np.concatenate([current / capacitance, (pushed - loop * state[size:]) / (2 * capacitance)])

    period = 1 / frequency
    times = periods * period + period * np.arange(samples) / samples
    result = solve_ivp(slope, (0, times[-1]), np.zeros(2 * size), method="DOP853", t_eval=times, rtol=1e-9,
                       atol=1e-12, max_step=period / 100, first_step=period / 1e4)
    assert result.success
    output = result.y[index["c2b"]]
    turn = np.exp(-2j * np.pi * np.arange(samples) / samples)
    return abs(np.mean(output * turn ** 3)) / abs(np.mean(output * turn))


def test_filter_hd3_with_the_common_mode_path_matches_a_time_simulation():
    # The CMFB loop's pole on node 2 (near 7 MHz at rest), its steering over the period and the
    # cells' odd terms all take part at 2 MHz.
    filter_model = _filter(_common_mode(output_gain=0.3, input_gain=-0.1, slope_in=-40e-6, slope_out=5e-6,
                                        steering=15.0, g3_slope=-2e-4), g3=-4e-6)
    print("integrating the filter with its node common modes")
    simulated = _simulate(filter_model, 0.15, 2e6)
    predicted = distortion.hd3(filter_model, 0, 0.15, 2e6)
    print(f"hd3 {distortion.dbc(predicted):.2f} dBc, time simulation {distortion.dbc(simulated):.2f} dBc")
    assert distortion.dbc(predicted) == pytest.approx(distortion.dbc(simulated), abs=0.2)


# parameter file
def _common_mode_values():
    grid = list(GRID)
    return {
        "frequency_hz": [1e5, 1e6, 1e7],
        "output_admittance_real_s": [186e-6, 186e-6, 175e-6], "output_admittance_imag_s": [0.4e-6, 4e-6, 39e-6],
        "input_admittance_real_s": [0.0] * 3, "input_admittance_imag_s": [7e-9, 7e-8, 7e-7],
        "transconductance_real_s": [12.8e-6] * 3, "transconductance_imag_s": [0.0] * 3,
        "gm_slope_input_s_per_v": -37.6e-6, "gm_slope_output_s_per_v": 0.6e-6,
        "g3_slope_input_a_per_v4": -1.0e-4, "g5_slope_input_a_per_v6": -1.3e-3,
        "swing_input_v": grid, "swing_output_v": grid,
        "free_level_v": [[0.12 * vo ** 2 for vo in grid] for _ in grid],
        "loop_conductance_s": [186e-6 * (1 - 4 * vo ** 2) for vo in grid],
    }


def _parameters():
    bank = [1.2e-12 + 0.035e-12 * code for code in range(32)]
    node = {"bank_f": bank, "bank_loss_s": [1e-7] * 32, "extra_f": 0.2e-12, "extra_s": 0.0}
    return {
        "corner": {"name": "tt", "vdd_v": 1.8, "temp_c": 27},
        "source_ohm": 200, "reference_hz": 10e6,
        "cell": {"gm_s": 255e-6, "go_s": 1.6e-7, "excess_phase_deg": 0.07, "follower_hz": 89e6, "follower_q": 0.6,
                 "cin_f": 7e-15, "gin_s": -4e-8, "cout_f": 46e-15, "g3_a_per_v3": -7e-6, "g5_a_per_v5": -6e-5,
                 "noise": {"frequency_hz": [1e5, 1e6, 1e7], "density_v_per_rthz": [4e-8, 3.6e-8, 3.6e-8]},
                 "common_mode": _common_mode_values()},
        "nodes": {name: copy.deepcopy(node) for name in parameters.NODES},
        "buffer": {"gain": 0.876, "pole_hz": 91e6},
        "replica": {"window_s": 50e-9, "codes": [0, 8, 16, 24, 31], "swing_v": [0.74, 0.6, 0.5, 0.42, 0.38],
                    "offset_swing_v": 1e-4, "bank_f": list(bank)},
        "divider": {"vinp_v": 1.19, "vinn_v": 1.01, "vthp_v": 1.17, "vthn_v": 0.63, "vcm_v": 1.1, "vcmr_v": 0.9},
    }


def test_parameter_file_carries_the_common_mode(tmp_path):
    path = tmp_path / "params.json"
    parameters.save(_parameters(), path)
    filter_model = model.load(path).filter
    common_mode = filter_model.cells["bq2_4"].common_mode
    assert common_mode.gm_slope_input == pytest.approx(-37.6e-6)
    assert common_mode.g5_slope_input == pytest.approx(-1.3e-3)
    assert common_mode.conductance(0.2) == pytest.approx(186e-6 * 0.84, rel=1e-6)
    assert common_mode.level(0.0, 0.2) == pytest.approx(0.12 * 0.04, rel=1e-9)
    assert filter_model.has_common_mode


def test_a_parameter_file_without_the_common_mode_has_no_path():
    data = _parameters()
    del data["cell"]["common_mode"]
    filter_model = model.build(parameters.validate(data)).filter
    assert not filter_model.has_common_mode
    with pytest.raises(model.ModelError):
        distortion.node_common_mode(filter_model, 12, 0.25, 1e6)


@pytest.mark.parametrize("change, message", [
    (lambda values: values.update(output_admittance_real_s=[-1e-6, 1e-6, 1e-6]), "working common-mode loop"),
    (lambda values: values.update(transconductance_imag_s=[0.0]), "expected 3"),
    (lambda values: values.pop("gm_slope_input_s_per_v"), "gm_slope_input_s_per_v is missing"),
    (lambda values: values["swing_output_v"].reverse(), "must rise"),
    (lambda values: values.update(swing_input_v=[0.1, 0.2, 0.3, 0.4]), "both sides of zero"),
    (lambda values: values["free_level_v"].pop(), "one row for each input"),
    (lambda values: values["free_level_v"][3].append(0.0), "expected 19"),
    (lambda values: values["loop_conductance_s"].pop(), "expected 19"),
    (lambda values: values["loop_conductance_s"].__setitem__(0, 0.0), "must be positive"),
    (lambda values: values.pop("g3_slope_input_a_per_v4"), "g3_slope_input_a_per_v4 is missing"),
])
def test_bad_common_mode_parameters_fail(change, message):
    data = _parameters()
    change(data["cell"]["common_mode"])
    with pytest.raises(model.ParameterError, match=message):
        parameters.validate(data)


# bench helpers
def test_gm_slope_of_a_known_quadratic():
    offsets = (-0.04, -0.02, 0.0, 0.02, 0.04)
    gm = [255e-6 - 37e-6 * offset + 90e-6 * offset ** 2 for offset in offsets]
    assert bench.gm_slope(offsets, gm) == pytest.approx(-37e-6, rel=1e-9)


def test_odd_sensitivity_of_known_sweeps(tmp_path):
    offsets = (-0.04, -0.02, 0.0, 0.02, 0.04)
    voltage = np.round(np.arange(-0.4, 0.4001, 0.01), 6)
    rows = []
    for offset in offsets:
        g1, g3, g5 = 255e-6 - 37e-6 * offset, -7e-6 - 1e-4 * offset, -6e-5 - 1.3e-3 * offset
        rows += [f"{v:.6e} {g1 * v + g3 * v ** 3 + g5 * v ** 5:.12e}" for v in voltage]
    path = tmp_path / "sensitivity.txt"
    path.write_text("\n".join(rows) + "\n")
    g3_slope, g5_slope = bench.odd_sensitivity(path, offsets)
    assert g3_slope == pytest.approx(-1e-4, rel=1e-4)
    assert g5_slope == pytest.approx(-1.3e-3, rel=1e-4)
    path.write_text("\n".join(rows[:-3]) + "\n")
    with pytest.raises(bench.BenchError):
        bench.odd_sensitivity(path, offsets)


def test_free_level_is_read_from_the_sweep_about_rest(tmp_path):
    grid = bench.sweep_grid()
    assert grid[len(grid) // 2] == pytest.approx(0.0, abs=1e-12)
    rows = [f"{vo:.6e} {1.1 + 0.12 * vo ** 2 - 0.05 * vi ** 2:.9e}" for vi in grid for vo in grid]
    path = tmp_path / "free.txt"
    path.write_text("\n".join(rows) + "\n")
    level = bench.free_level(path, grid)
    assert level[len(grid) // 2, len(grid) // 2] == 0
    assert level[0, -1] == pytest.approx(0.12 * grid[-1] ** 2 - 0.05 * grid[0] ** 2, rel=1e-6)
    path.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(bench.BenchError, match="points"):
        bench.free_level(path, grid)


def test_free_outputs_deck_leaves_the_common_mode_to_the_cmfb():
    deck = bench.free_outputs_deck(Path("header.spice"), Path("cells.spice"), 1.1)
    assert re.search(r"^vfloat outp outn dc 0$", deck, re.M)
    assert not re.search(r"^v\w* outp (?!outn)", deck, re.M)
    assert "dc vfloat -0.45 0.45 0.05 vdrive -0.45 0.45 0.05" in deck
    held = bench.cell_common_mode_deck(Path("header.spice"), Path("cells.spice"), 1.1)
    assert re.search(r"^vsp outp hold_p 0$", held, re.M) and re.search(r"^vsn outn hold_n 0$", held, re.M)
    assert held.count("ac lin 1 100000 100000") == 2 * len(bench.COMMON_MODE_OFFSETS_V) + len(bench.sweep_grid())
    assert "dc vdrive -0.4 0.4 0.01 vicm -0.04 0.04 0.02" in held
