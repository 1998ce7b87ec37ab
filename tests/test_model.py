"""Tests of the filter model and its bench with cases of known answer."""

import copy
import dataclasses
import importlib.util
import json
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
from model import distortion, linearity, network, noise, parameters, trim_yield  # noqa: E402
from model import replica as replicas  # noqa: E402

# The bench shares the package's name, so it is loaded under another.
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


# prototype
def test_ideal_prototype_is_10_mhz():
    assert network.ideal_filter().f3db(0) == pytest.approx(10e6, rel=1e-3)


def test_ideal_prototype_delay_is_36_ns():
    delay = network.ideal_filter().group_delay([1e3], 0)[0]
    assert delay == pytest.approx(36.0e-9, abs=0.1e-9)


def test_ideal_prototype_scales_with_gm():
    assert network.ideal_filter(gm=500e-6).f3db(0) == pytest.approx(10e6, rel=1e-3)
    doubled = network.ideal_filter().with_cells({name: 2.0 for name in network.CELL_NAMES})
    assert doubled.f3db(0) == pytest.approx(20e6, rel=1e-3)


def test_ideal_prototype_node_values():
    ideal = network.ideal_filter()
    omega = 1.0752 * 2 * math.pi * 10e6
    assert ideal.node_capacitance("c1a", 0) == pytest.approx(250e-6 * 0.5573 / omega, rel=1e-9)
    assert ideal.node_capacitance("c2a", 0) == pytest.approx(250e-6 / (omega * 0.5573), rel=1e-9)


def test_node_capacitance_counts_the_cells_on_it():
    ideal = network.ideal_filter()
    loaded = network.Filter({name: cells.Cell(250e-6, cin=1e-15, cout=10e-15) for name in network.CELL_NAMES},
                            ideal.nodes)
    # node 1: three outputs and two inputs; node 2 of biquad 1: one output and two inputs
    assert loaded.node_capacitance("c1a", 0) - ideal.node_capacitance("c1a", 0) == pytest.approx(32e-15, rel=1e-9, abs=0)
    assert loaded.node_capacitance("c2a", 0) - ideal.node_capacitance("c2a", 0) == pytest.approx(12e-15, rel=1e-9, abs=0)


def test_every_node_two_percent_larger_lowers_the_corner_by_as_much():
    scaled = network.ideal_filter().with_node_scales({name: 1.02 for name in network.NODES[1:]})
    assert scaled.f3db(0) == pytest.approx(network.ideal_filter().f3db(0) / 1.02, rel=1e-6)


# integrator zero
def test_integrator_with_a_known_zero_gives_its_phase():
    tau = 1e-9
    frequency = 10e6
    cell = cells.Cell(250e-6, tau_zero=tau)
    s = 2j * math.pi * frequency
    integrator = cell.transconductance(s) / (s * 2e-12)
    expected = -90 - math.degrees(math.atan(2 * math.pi * frequency * tau))
    assert math.degrees(np.angle(integrator)) == pytest.approx(expected, abs=1e-9)
    assert expected == pytest.approx(-93.595, abs=1e-3)


def test_zero_meets_the_excess_phase_with_and_without_the_loop():
    for phase in (0.2, -0.1):
        tau = cells.zero_time_constant(phase, 10e6)
        assert (tau > 0) == (phase > 0)
        assert cells.Cell(1e-4, tau_zero=tau).excess_phase_deg(10e6) == pytest.approx(phase, abs=1e-9)
        tau = cells.zero_time_constant(phase, 10e6, 90e6, 0.6)
        loaded = cells.Cell(1e-4, tau_zero=tau, follower_hz=90e6, follower_q=0.6)
        assert loaded.excess_phase_deg(10e6) == pytest.approx(phase, abs=1e-9)


def test_transconductance_fit_recovers_a_known_cell():
    frequency = np.geomspace(1e5, 1e8, 61)
    tau = cells.zero_time_constant(0.07, 10e6, 89e6, 0.6)
    known = cells.Cell(255e-6, tau_zero=tau, follower_hz=89e6, follower_q=0.6)
    gm, excess, hz, quality, error = cells.fit_transconductance(
        frequency, known.transconductance(2j * math.pi * frequency), 10e6, 30e6)
    assert gm == pytest.approx(255e-6, rel=1e-5)
    assert excess == pytest.approx(0.07, abs=1e-3)
    assert hz == pytest.approx(89e6, rel=0.02)
    assert quality == pytest.approx(0.6, rel=0.02)
    assert error < 1e-3


def test_finite_gain_shows_at_dc():
    lossy = cells.Cell(250e-6, go=250e-6 / 100)
    assert lossy.dc_gain() == pytest.approx(100)
    ideal = network.ideal_filter()
    leaky = network.Filter({name: lossy for name in network.CELL_NAMES}, ideal.nodes)
    assert abs(leaky.response([1e3], 0)[0]) < 0.999 * abs(ideal.response([1e3], 0)[0])


# distortion
def _tone_amplitude(wave, harmonic, samples):
    turn = np.exp(-2j * np.pi * harmonic * np.arange(samples) / samples)
    return 2 * abs(np.mean(wave * turn))


def test_cubic_third_harmonic_matches_a_waveform():
    g1, g3, amplitude = 250e-6, -20e-6, 0.3
    samples = 4096
    voltage = amplitude * np.cos(2 * np.pi * np.arange(samples) / samples)
    current = g1 * voltage + g3 * voltage ** 3
    third = _tone_amplitude(current, 3, samples)
    assert abs(distortion.third_harmonic_current(g3, amplitude)) == pytest.approx(third, rel=1e-9)
    assert third / (g1 * amplitude) == pytest.approx(abs(g3) * amplitude ** 2 / (4 * g1), rel=1e-9)


def test_cubic_intermodulation_is_three_quarters():
    g1, g3, amplitude = 250e-6, -20e-6, 0.2
    samples = 8192
    phase = 2 * np.pi * np.arange(samples) / samples
    voltage = amplitude * (np.cos(9 * phase) + np.cos(11 * phase))
    current = g1 * voltage + g3 * voltage ** 3
    product = _tone_amplitude(current, 7, samples)
    assert product / (g1 * amplitude) == pytest.approx(0.75 * abs(g3) * amplitude ** 2 / g1, rel=1e-9)
    assert abs(distortion.intermodulation_current(g3, amplitude, amplitude)) == pytest.approx(product, rel=1e-9)


def test_fifth_order_terms_match_a_waveform():
    g1, g3, g5, amplitude = 250e-6, -7e-6, -60e-6, 0.3
    samples = 8192
    phase = 2 * np.pi * np.arange(samples) / samples
    voltage = amplitude * np.cos(phase)
    current = g1 * voltage + g3 * voltage ** 3 + g5 * voltage ** 5
    third = distortion.third_harmonic_current(g3, amplitude, g5)
    assert abs(third) == pytest.approx(_tone_amplitude(current, 3, samples), rel=1e-9)
    near, far = 0.2, 0.1
    voltage = near * np.cos(9 * phase) + far * np.cos(11 * phase)
    current = g1 * voltage + g3 * voltage ** 3 + g5 * voltage ** 5
    product = distortion.intermodulation_current(g3, near, far, g5)
    assert abs(product) == pytest.approx(_tone_amplitude(current, 7, samples), rel=1e-9)


def _cubic_filter(ratio, fifth=0.0):
    ideal = network.ideal_filter()
    return network.Filter({name: cells.Cell(250e-6, g3=250e-6 * ratio, g5=250e-6 * fifth)
                           for name in network.CELL_NAMES}, ideal.nodes)


def _simulate(filter_model, source, period, periods, samples):
    """Output of the filter with ideal cubic cells, by integrating its node equations in time."""
    nodes = network.NODES[1:]
    capacitance = np.array([filter_model.nodes[name].capacitance(0) for name in nodes])
    index = {name: k for k, name in enumerate(nodes)}

    def slope(time, state):
        voltage = {name: state[index[name]] for name in nodes}
        voltage["in"] = source(time)
        current = np.zeros(len(nodes))
        for name, node_in, sign_in, sink, sign_out in network.TOPOLOGY:
            cell = filter_model.cells[name]
            drive = sign_in * voltage[node_in]
            current[index[sink]] += sign_out * (cell.gm * drive + cell.g3 * drive ** 3 + cell.g5 * drive ** 5)
        return current / capacitance

    times = periods * period + period * np.arange(samples) / samples
    result = solve_ivp(slope, (0, times[-1]), np.zeros(len(nodes)), method="DOP853", t_eval=times,
                       rtol=1e-10, atol=1e-13, max_step=period / 200)
    assert result.success
    return result.y[index["c2b"]]


def _simulated_hd3(filter_model, amplitude, frequency):
    samples = 2048
    output = _simulate(filter_model, lambda time: amplitude * math.cos(2 * math.pi * frequency * time),
                       1 / frequency, 10, samples)
    return _tone_amplitude(output, 3, samples) / _tone_amplitude(output, 1, samples)


def _simulated_products(filter_model, amplitude, low_hz, high_hz):
    # 0.5 MHz is the common period of both tones and both products.
    base = 0.5e6
    samples = 4096

    def source(time):
        return amplitude * (math.cos(2 * math.pi * low_hz * time) + math.cos(2 * math.pi * high_hz * time))

    output = _simulate(filter_model, source, 1 / base, 3, samples)
    tones = [_tone_amplitude(output, round(hz / base), samples) for hz in (low_hz, high_hz)]
    products = [_tone_amplitude(output, round(hz / base), samples) for hz in (2 * low_hz - high_hz,
                                                                              2 * high_hz - low_hz)]
    return max(products) / min(tones)


def test_filter_hd3_matches_a_time_simulation():
    for filter_model in (_cubic_filter(-2.0), _cubic_filter(-1.0, -20.0)):
        simulated = _simulated_hd3(filter_model, 0.1, 3e6)
        predicted = distortion.hd3(filter_model, 0, 0.1, 3e6)
        assert distortion.dbc(predicted) == pytest.approx(distortion.dbc(simulated), abs=0.2)


def test_filter_hd3_rises_with_the_square_of_amplitude():
    filter_model = _cubic_filter(-2.0)
    low = distortion.hd3(filter_model, 0, 0.05, 1e6)
    high = distortion.hd3(filter_model, 0, 0.1, 1e6)
    assert high / low == pytest.approx(4.0, rel=1e-9)
    assert distortion.hd3(_cubic_filter(0.0), 0, 0.1, 1e6) == 0


def test_filter_im3_matches_a_time_simulation():
    filter_model = _cubic_filter(-2.0)
    simulated = _simulated_products(filter_model, 0.05, 2.5e6, 3.0e6)
    predicted = distortion.im3(filter_model, 0, 0.05, 2.5e6, 3.0e6)
    assert distortion.dbc(predicted) == pytest.approx(distortion.dbc(simulated), abs=0.2)


# noise
def test_eight_cells_reach_the_input_with_unit_gain():
    ideal = network.ideal_filter()
    density = 10e-9
    noisy = cells.Cell(250e-6, noise_frequency=(1e3, 1e9), noise_density=(density, density))
    filter_model = network.Filter({name: noisy for name in network.CELL_NAMES}, ideal.nodes)
    assert noise.input_density(filter_model, 0, [1e3])[0] == pytest.approx(8 * density ** 2, rel=1e-3)
    with_source = network.Filter(filter_model.cells, ideal.nodes, source_ohm=200)
    thermal = 4 * 1.380649e-23 * 300.15 * 400
    assert noise.input_density(with_source, 0, [1e3])[0] == pytest.approx(8 * density ** 2 + thermal, rel=1e-3)


def test_integrated_noise_of_a_flat_density():
    ideal = network.ideal_filter()
    noisy = cells.Cell(250e-6, noise_frequency=(1e3, 1e9), noise_density=(10e-9, 10e-9))
    filter_model = network.Filter({name: noisy for name in network.CELL_NAMES}, ideal.nodes)
    # Below the corner the density is flat, so the total is the density times the root of the band.
    total = noise.integrated(filter_model, 0, 1e4, 1e5)
    assert total == pytest.approx(math.sqrt(8) * 10e-9 * math.sqrt(9e4), rel=2e-3)


# replica and SAR
def _replica(**changes):
    bank = tuple(2.6e-12 + 0.05e-12 * code for code in range(32))
    values = dict(gm=250e-6, go=0.0, bank=bank, window=50e-9, vin=0.18, extra_c=0.1e-12)
    values.update(changes)
    return replicas.Replica(**values)


def test_replica_swing_is_gm_t_over_c():
    replica = _replica()
    capacitance = 2 * 2.6e-12 + 0.1e-12
    assert replica.swing(0) == pytest.approx(250e-6 * 50e-9 * 0.18 / capacitance, rel=1e-12)
    assert replica.swing(31) < replica.swing(30) < replica.swing(0)


def test_replica_droop_and_window_loss():
    leaky = _replica(go=1e-5)
    capacitance = leaky.capacitance(0)
    settled = 250e-6 * 0.18 / 1e-5
    assert leaky.swing(0) == pytest.approx(settled * (1 - math.exp(-1e-5 * 50e-9 / capacitance)), rel=1e-9)
    assert _replica(loss=5e-9).swing(3) == pytest.approx(0.9 * _replica().swing(3), rel=1e-12)


def test_replica_fit_recovers_its_parts():
    known = _replica(extra_c=0.25e-12, loss=0.4e-9)
    codes = [0, 8, 16, 24, 31]
    fitted, error = replicas.fit(codes, [known.swing(code) for code in codes], 250e-6, 0.0, known.bank,
                                 50e-9, 0.18)
    assert fitted.extra_c == pytest.approx(0.25e-12, rel=1e-4)
    assert fitted.loss == pytest.approx(0.4e-9, rel=1e-3)
    assert error < 1e-8


def _threshold_at(replica, crossing):
    """The threshold that the replica's swing meets at a fractional code."""
    return replica.swing(crossing)


def test_half_unit_is_half_a_step_of_the_two_banks():
    replica = _replica()
    assert replica.half_unit == pytest.approx(0.05e-12, rel=1e-12)
    assert replica.capacitance(12, half=True) == pytest.approx(replica.capacitance(12.5), rel=1e-12)
    assert _replica(bank_scale=1.1).half_unit == pytest.approx(0.055e-12, rel=1e-12)


@pytest.mark.parametrize("crossing, code", [(12.3, 12), (12.7, 13), (30.9, 31), (-0.2, 0), (12.45, 12),
                                            (12.55, 13), (0.7, 1), (31.6, 31), (33.0, 31)])
def test_search_rounds_to_the_nearest_code(crossing, code):
    replica = _replica()
    threshold = _threshold_at(replica, crossing)
    assert replicas.continuous_code(replica, threshold) == pytest.approx(crossing, abs=1e-5)
    assert replicas.trim_code(replica, threshold) == code


def test_sar_search_steps_and_rounding():
    for found in range(32):
        for above in (False, True):
            trials = []

            def decide(code, half):
                trials.append((code, half))
                return above if half else code <= found

            expected = min(found + 1, 31) if above else found
            assert replicas.sar_search(decide) == expected
            assert len(trials) == 6 and trials[-1] == (found, True)
            assert not any(half for _, half in trials[:5])


def test_comparator_offset_moves_the_code_down():
    replica = _replica()
    threshold = _threshold_at(replica, 12.2)
    step = replica.swing(12) - replica.swing(13)
    assert replicas.trim_code(replica, threshold) == 12
    assert replicas.trim_code(replica, threshold, comparator_offset=step) == 11
    assert replicas.trim_code(replica, threshold, comparator_offset=-step) == 13


# parameter file
def _parameters():
    bank = [1.2e-12 + 0.035e-12 * code for code in range(32)]
    node = {"bank_f": bank, "bank_loss_s": [1e-7] * 32, "extra_f": 0.2e-12, "extra_s": 0.0}
    return {
        "corner": {"name": "tt", "vdd_v": 1.8, "temp_c": 27},
        "source_ohm": 200, "reference_hz": 10e6,
        "cell": {"gm_s": 255e-6, "go_s": 1.6e-7, "excess_phase_deg": 0.07, "follower_hz": 89e6, "follower_q": 0.6,
                 "cin_f": 7e-15, "gin_s": -4e-8, "cout_f": 46e-15, "g3_a_per_v3": -7e-6, "g5_a_per_v5": -6e-5,
                 "noise": {"frequency_hz": [1e5, 1e6, 1e7], "density_v_per_rthz": [4e-8, 3.6e-8, 3.6e-8]}},
        "nodes": {name: copy.deepcopy(node) for name in parameters.NODES},
        "buffer": {"gain": 0.876, "pole_hz": 91e6},
        "replica": {"window_s": 50e-9, "codes": [0, 8, 16, 24, 31], "swing_v": [0.74, 0.6, 0.5, 0.42, 0.38],
                    "offset_swing_v": 1e-4, "bank_f": list(bank)},
        "divider": {"vinp_v": 1.19, "vinn_v": 1.01, "vthp_v": 1.17, "vthn_v": 0.63, "vcm_v": 1.1, "vcmr_v": 0.9},
    }


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.json"
    parameters.save(_parameters(), path)
    design = model.load(path)
    assert design.threshold_ratio == pytest.approx(3.0, rel=1e-9)
    assert 0 <= design.trim().code <= 31


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="params.json"):
        parameters.load(tmp_path / "params.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text(json.dumps(_parameters())[:-40])
    with pytest.raises(model.ParameterError, match="not JSON"):
        parameters.load(path)


@pytest.mark.parametrize("section, key", [("cell", "gm_s"), ("cell", "g5_a_per_v5"), ("buffer", "pole_hz"),
                                          ("divider", "vthn_v"),
                                          ("replica", "swing_v"), ("corner", "temp_c")])
def test_missing_key_fails(tmp_path, section, key):
    data = _parameters()
    del data[section][key]
    with pytest.raises(model.ParameterError, match=f"{section}.{key} is missing"):
        parameters.validate(data)
    del data[section]
    with pytest.raises(model.ParameterError, match=f"{section} is missing"):
        parameters.validate(data)


@pytest.mark.parametrize("change, message", [
    (lambda data: data["cell"].update(gm_s="255u"), "not a number"),
    (lambda data: data["cell"].update(gm_s=True), "not a number"),
    (lambda data: data["cell"].update(cout_f=float("nan")), "not finite"),
    (lambda data: data["cell"].update(gm_s=-255e-6), "must be positive"),
    (lambda data: data["cell"].update(cin_f=-1e-15), "must not be negative"),
    (lambda data: data["cell"].update(excess_phase_deg=60), "no parasitic zero"),
    (lambda data: data["nodes"]["c2a"]["bank_f"].reverse(), "must rise"),
    (lambda data: data["nodes"]["c1b"].update(bank_f=[1e-12] * 31), "expected 32"),
    (lambda data: data["divider"].update(vthp_v=0.5), "vthp_v must lie above"),
    (lambda data: data["replica"].update(codes=[0, 8, 8, 24, 40]), "distinct codes"),
    (lambda data: data["buffer"].update(gain=3.0), "no follower"),
    (lambda data: data["corner"].update(temp_c=-300), "absolute zero"),
])
def test_non_physical_parameters_fail(change, message):
    data = _parameters()
    change(data)
    with pytest.raises(model.ParameterError, match=message):
        parameters.validate(data)


# bench helpers
def test_worst_error_is_picked_in_both_orders():
    assert bench.worst_error_pct([10.2e6, 9.0e6], [10e6, 10e6]) == pytest.approx(-10.0)
    assert bench.worst_error_pct([9.0e6, 10.2e6], [10e6, 10e6]) == pytest.approx(-10.0)
    assert bench.worst_error_pct([10.5e6, 9.9e6], [10e6, 10e6]) == pytest.approx(5.0)
    assert bench.worst_error_pct([9.9e6, 10.5e6], [10e6, 10e6]) == pytest.approx(5.0)
    # in percent of the transistor figure, not the model's
    assert bench.worst_error_pct([12e6], [10e6]) == pytest.approx(20.0)


def test_worst_error_needs_pairs():
    with pytest.raises(ValueError):
        bench.worst_error_pct([], [])
    with pytest.raises(ValueError):
        bench.worst_error_pct([1e6, 2e6], [1e6])


def test_spice_numbers():
    assert bench.spice_number("2.648p") == pytest.approx(2.648e-12, rel=1e-9, abs=0)
    assert bench.spice_number("101f") == pytest.approx(101e-15, rel=1e-9, abs=0)
    assert bench.spice_number("1meg") == pytest.approx(1e6)
    assert bench.spice_number("1m") == pytest.approx(1e-3)
    assert bench.spice_number("200") == 200
    with pytest.raises(bench.BenchError):
        bench.spice_number("p2")


def test_bank_sizes_follow_the_filter_netlist():
    text = (ROOT / "spice" / "filter.spice").read_text()
    sizes = bench.bank_sizes(text)
    assert set(sizes) == set(parameters.NODES)
    assert sizes["c1a"][0] == pytest.approx(2.662e-12, rel=1e-9, abs=0)
    assert sizes["c2b"][1] == pytest.approx(116.2e-15, rel=1e-9, abs=0)
    with pytest.raises(bench.BenchError):
        bench.bank_sizes(text.replace("c2unit=116.2f", ""))
    with pytest.raises(bench.BenchError):
        bench.bank_sizes("* no biquads\n")


def test_passive_biquad_keeps_the_passives_and_probes_both_nodes():
    text = bench.passive_biquad((ROOT / "spice" / "biquad.spice").read_text())
    assert "gm_cell" not in text
    assert "xc1 n1p n1n d0 d1 d2 d3 d4 vdd vss cap_bank" in text
    assert "vprobe1p n1p vcm dc 0 ac 0.5" in text
    assert "vprobe2n outn vcm dc 0 ac -0.5" in text
    with pytest.raises(bench.BenchError):
        bench.passive_biquad(".subckt biquad a b\n.ends biquad\n")


def test_source_resistance_comes_from_the_fixture():
    assert bench.source_ohm(bench.calibrate.core_fixture(0, 1.8, 0, "")) == 200
    with pytest.raises(bench.BenchError):
        bench.source_ohm("vinp inp 0 1\n")


def test_replica_schedule_is_one_period_windows_chopped_at_the_middle():
    schedule, reads, stop = bench.replica_schedule([0, 31])
    period = bench.PERIOD
    opens = [time for time, level in schedule["int"][1:] if level == 1]
    closes = [time for time, level in schedule["int"][1:] if level == 0]
    assert [close - start for start, close in zip(opens, closes)] == pytest.approx([period, period])
    chops = [time for time, level in schedule["chop"] if level == 1]
    assert [chop - start for chop, start in zip(chops, opens)] == pytest.approx([period / 2, period / 2])
    # the code is set while the bank is in reset, before its window
    changes = [time for time, level in schedule["bits"][0][1:]]
    assert all(any(start - period <= change < start for start in opens) for change in changes)
    assert reads == pytest.approx([close + bench.READ_DELAY for close in closes])
    assert stop > reads[-1]


def test_logic_lines_start_from_a_level():
    assert bench.pulses([(0, 1), (1e-6, 0)], 1.8) == "0.000n 1.8 1000.000n 1.8 1001.000n 0"
    with pytest.raises(bench.BenchError):
        bench.pulses([(1e-6, 1)], 1.8)


def test_odd_coefficients_of_a_known_sweep():
    voltage = np.linspace(-0.4, 0.4, 161)
    current = 1e-6 + 255e-6 * voltage + 3e-6 * voltage ** 2 - 7e-6 * voltage ** 3 - 58e-6 * voltage ** 5
    g1, g3, g5 = bench.odd_coefficients(voltage, current, 0.3)
    assert g1 == pytest.approx(255e-6, rel=1e-6)
    assert g3 == pytest.approx(-7e-6, rel=1e-4)
    assert g5 == pytest.approx(-58e-6, rel=1e-4)
    with pytest.raises(bench.BenchError):
        bench.odd_coefficients(voltage[:3], current[:3], 0.3)


def test_single_pole_of_a_known_follower():
    frequency = np.geomspace(1e5, 1e8, 61)
    gain, pole = bench.single_pole(frequency, 0.87 / (1 + 1j * frequency / 91e6), 30e6)
    assert gain == pytest.approx(0.87, rel=1e-4)
    assert pole == pytest.approx(91e6, rel=1e-3)
    with pytest.raises(bench.BenchError):
        bench.single_pole(frequency, np.full(61, 0.87 + 0j), 30e6)


def test_printed_values_real_and_complex(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("swing_0             =  7.445e-01\nnode_c1a_0 = 9.63e-11,9.78e-05\nnoise here\n")
    values = bench.printed(log)
    assert values["swing_0"] == pytest.approx(0.7445)
    assert values["node_c1a_0"] == pytest.approx(complex(9.63e-11, 9.78e-05))
    with pytest.raises(bench.BenchError):
        bench.needed(values, ["swing_1"], "replica")
    with pytest.raises(OSError):
        bench.printed(tmp_path / "absent.log")


# replica fit range
def _consistent_parameters():
    data = _parameters()
    known = replicas.Replica(gm=255e-6, go=1.6e-7, bank=tuple(data["nodes"]["c1a"]["bank_f"]), window=50e-9,
                             vin=0.18, extra_c=0.25e-12, loss=0.4e-9)
    data["replica"]["swing_v"] = [known.swing(code) for code in data["replica"]["codes"]]
    return data, known


def test_replica_fit_leaves_out_a_compressed_swing():
    data, known = _consistent_parameters()
    clean = model.build(parameters.validate(data))
    assert clean.replica.extra_c == pytest.approx(0.25e-12, rel=1e-4)
    # Code 0 swings near 0.85 V, beyond 1.5 times the 0.54 V threshold, so compressing it changes nothing.
    assert data["replica"]["swing_v"][0] > 1.5 * 0.54
    data["replica"]["swing_v"][0] *= 0.97
    compressed = model.build(parameters.validate(data))
    assert compressed.replica.extra_c == pytest.approx(clean.replica.extra_c, rel=1e-9)
    assert compressed.trim() == clean.trim()


def test_replica_fit_needs_three_swings_in_range():
    data, _ = _consistent_parameters()
    data["replica"]["swing_v"] = [swing * 1.6 for swing in data["replica"]["swing_v"]]
    with pytest.raises(model.ModelError):
        model.build(parameters.validate(data))


# yield
def _design():
    return model.build(parameters.validate(_consistent_parameters()[0]))


def _spreads(**changes):
    values = dict(cell_gm=0.0, node={name: 0.0 for name in parameters.NODES}, replica_bank=0.0, divider_ratio=0.0,
                  comparator_offset_v=0.0, comparator_mean_v=0.0, replica_offset_v=0.0, counts={})
    values.update(changes)
    return trim_yield.Spreads(**values)


def test_relative_sigma_pools_groups_about_their_own_means():
    assert trim_yield.relative_sigma([[1, 3], [11, 13]]) == pytest.approx(math.sqrt(2) / 7)
    with pytest.raises(trim_yield.YieldError):
        trim_yield.relative_sigma([[1.0]])


def test_a_die_without_mismatch_trims_as_the_nominal_die():
    design = _design()
    generator = np.random.default_rng(1)
    code, f3db, terms = trim_yield.trim_die(design, trim_yield.draw(_spreads(), generator))
    assert (code, f3db) == (design.trim().code, design.trim().f3db_hz)
    assert all(terms[name] == pytest.approx(0, abs=1e-9) for name in trim_yield.TERMS if name != "quantisation")
    assert abs(terms["quantisation"]) < 0.025


def test_terms_carry_the_sign_of_their_cause():
    design = _design()
    still = trim_yield.draw(_spreads(), np.random.default_rng(1))
    # A comparator that needs more swing stops on a lower code: less capacitance, a higher corner.
    _, _, terms = trim_yield.trim_die(design, dataclasses.replace(still, comparator_offset=5e-3))
    assert terms["comparator"] > 0
    _, _, terms = trim_yield.trim_die(design, dataclasses.replace(still, comparator_offset=-5e-3))
    assert terms["comparator"] < 0
    # A faster replica cell trims to more capacitance, which slows the filter.
    _, _, terms = trim_yield.trim_die(design, dataclasses.replace(still, replica_gm=1.02))
    assert terms["replica_cell"] == pytest.approx(1 / 1.02 - 1, abs=2e-3)
    assert terms["filter_cells"] == pytest.approx(0, abs=1e-12)
    # Faster filter cells raise the corner at the same code, and the replica does not see them.
    faster = {name: 1.02 for name in still.cell_gm}
    _, _, terms = trim_yield.trim_die(design, dataclasses.replace(still, cell_gm=faster))
    assert terms["filter_cells"] == pytest.approx(0.02, rel=0.25)
    assert terms["replica_cell"] == pytest.approx(0, abs=1e-12)
    # A larger divider ratio needs more swing, so the search stops on less capacitance.
    _, _, terms = trim_yield.trim_die(design, dataclasses.replace(still, divider_ratio=1.01))
    assert terms["divider"] > 0


def test_corner_run_counts_its_dies():
    result = trim_yield.corner_run(_design(), _spreads(cell_gm=0.01, comparator_offset_v=2e-3), dies=6, seed=3)
    assert len(result["f3db_hz"]) == len(result["codes"]) == 6
    assert 0 <= result["inside_pct"] <= 100
    again = trim_yield.corner_run(_design(), _spreads(cell_gm=0.01, comparator_offset_v=2e-3), dies=6, seed=3)
    assert again["f3db_hz"] == result["f3db_hz"]


def test_yield_tables_name_every_term():
    spec = importlib.util.spec_from_file_location("model_tables", ROOT / "doc" / "model_tables.py")
    tables = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tables)
    assert list(tables.TERM_NAMES) == list(trim_yield.TERMS)


def test_rounding_centres_the_quantisation_of_a_corner():
    design = _design()
    result = trim_yield.corner_run(design, _spreads(cell_gm=0.01, comparator_offset_v=2e-3), dies=100, seed=3)
    code = result["nominal_code"]
    step_pct = (design.filter.f3db(code) / design.filter.f3db(code + 1) - 1) * 100

    # A search that ends below the crossing gives half a step of mean and up to a whole step.
    assert abs(result["terms_mean_pct"]["quantisation"]) < 0.1 * step_pct
    assert result["terms_worst_pct"]["quantisation"] < 0.55 * step_pct


def _sample_runs(root, gm_figure="gm_replica_us"):
    for sample in (1, 2):
        folder = root / "cell_gm" / "spec" / "cell_gm" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        lines = [f"gm_bq{biquad}_{cell}_us = {250 + sample + cell}" for biquad in (1, 2) for cell in (1, 2, 3, 4)]
        lines.append(f"{gm_figure} = {252 + sample}")
        (folder / "command.log").write_text("\n".join(lines) + "\n")
        folder = root / "comparator" / "spec" / "comparator" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_mv = {(-1) ** sample * 1.5}\n")
        folder = root / "model_samples" / "spec" / "model" / f"tt_sample_{sample}"
        folder.mkdir(parents=True)
        data = _consistent_parameters()[0]
        data["divider"]["vthp_v"] += 0.001 * sample
        data["replica"]["offset_swing_v"] = 1e-4 * sample
        parameters.save(data, folder / "params.json")


def test_spreads_come_from_the_sample_folders(tmp_path):
    _sample_runs(tmp_path)
    spreads = trim_yield.spreads_from_runs(tmp_path / "cell_gm", tmp_path / "comparator", tmp_path / "model_samples")
    assert spreads.comparator_offset_v == pytest.approx(math.sqrt(2) * 1.5e-3)
    assert spreads.comparator_mean_v == pytest.approx(0)
    assert spreads.replica_offset_v == pytest.approx(1e-4 / math.sqrt(2))
    assert spreads.cell_gm == pytest.approx(math.sqrt(0.5) / (2285.5 / 9), rel=1e-9)
    assert spreads.counts == {"cell_gm": 2, "comparator": 2, "model": 2}


def test_spreads_fail_on_a_missing_run_or_figure(tmp_path):
    with pytest.raises(trim_yield.YieldError):
        trim_yield.spreads_from_runs(tmp_path / "cell_gm", tmp_path / "comparator", tmp_path / "model_samples")
    _sample_runs(tmp_path, gm_figure="gm_other_us")
    with pytest.raises(trim_yield.YieldError, match="gm_replica_us"):
        trim_yield.spreads_from_runs(tmp_path / "cell_gm", tmp_path / "comparator", tmp_path / "model_samples")


# linearity figures
def test_transistor_figures_are_read_from_the_run(tmp_path):
    folder = tmp_path / "spec" / "hd3" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("hd3_dbc = -59.29\n")
    assert linearity.transistor_figure(tmp_path, "hd3", "hd3_dbc") == pytest.approx(-59.29)
    with pytest.raises(linearity.LinearityError):
        linearity.transistor_figure(tmp_path, "im3", "im3_dbc")


# damping by a resistor
def damped_ideal(damped=("bq1", "bq2"), gm=250e-6, resistor_s=None):
    """The ideal prototype with a resistor of conductance resistor_s across node 1 of each damped biquad."""
    ideal = network.ideal_filter(gm=gm)
    topology = network.damped_topology(damped)
    nodes = {name: dataclasses.replace(node, damping_s=gm if resistor_s is None else resistor_s)
             if name in [parameters.DAMPED_NODES[biquad] for biquad in damped] else node
             for name, node in ideal.nodes.items()}
    return network.Filter({entry[0]: cells.ideal(gm) for entry in topology}, nodes, topology=topology)


def test_damped_topology_leaves_out_the_second_cell():
    names = [entry[0] for entry in network.damped_topology(["bq2"])]
    assert names == ["bq1_1", "bq1_2", "bq1_3", "bq1_4", "bq2_1", "bq2_3", "bq2_4"]
    with pytest.raises(network.ModelError):
        network.damped_topology(["bq3"])


def test_a_resistor_of_1_over_gm_damps_as_the_cell_did():
    frequency = np.geomspace(1e5, 1e8, 40)
    ideal = network.ideal_filter().response(frequency, 0)
    for damped in (["bq1"], ["bq2"], ["bq1", "bq2"]):
        assert np.allclose(damped_ideal(damped).response(frequency, 0), ideal, rtol=1e-9)


def test_a_larger_damping_resistor_raises_q():
    # Q follows Gm R_d: 2% more resistance in the high-Q section peaks the response near its w0.
    frequency = [1.5865 * 10e6 / (2 * math.pi) * 2 * math.pi]
    nominal = abs(damped_ideal(["bq2"]).response(frequency, 0)[0])
    weaker = abs(damped_ideal(["bq2"], resistor_s=250e-6 / 1.02).response(frequency, 0)[0])
    assert weaker > nominal * 1.005


def test_the_damping_resistor_adds_its_thermal_noise():
    # A noiseless cell with a resistor of 1/Gm gives the same noise as a cell 2 whose
    # input-referred density is 4kT/Gm, since both put 4kT Gm of current on node 1.
    kt4 = 4 * 1.380649e-23 * 300.15
    density = math.sqrt(kt4 / 250e-6)
    quiet = cells.Cell(250e-6, noise_frequency=(1e3, 1e9), noise_density=(1e-30, 1e-30))
    loud = cells.Cell(250e-6, noise_frequency=(1e3, 1e9), noise_density=(density, density))
    ideal = network.ideal_filter()
    with_cell = network.Filter({name: loud if name == "bq2_2" else quiet for name in network.CELL_NAMES},
                               ideal.nodes)
    damped = damped_ideal(["bq2"])
    damped = network.Filter({name: quiet for name in damped.cells}, damped.nodes, topology=damped.topology)
    frequency = [1e5, 5e6, 12e6]
    assert noise.input_density(damped, 0, frequency) == pytest.approx(noise.input_density(with_cell, 0, frequency),
                                                                      rel=1e-6)


def test_parameters_tie_the_damped_biquads_to_their_resistors():
    data = _parameters()
    data["damped"] = ["bq2"]
    with pytest.raises(parameters.ParameterError):
        parameters.validate(data)
    data["nodes"]["c1b"]["damping_s"] = 250e-6
    assert parameters.validate(data)["damped"] == ["bq2"]
    data["damped"] = ["bq3"]
    with pytest.raises(parameters.ParameterError):
        parameters.validate(data)
    data["damped"] = []
    with pytest.raises(parameters.ParameterError):
        parameters.validate(data)


def test_the_bench_reads_the_damped_biquads_and_cells_from_the_filter():
    text = (ROOT / "spice" / "filter.spice").read_text()
    assert bench.cell_gm.damped_biquads(text) == []
    assert len(bench.cell_gm.filter_cells(text)) == 8
    damped = re.sub(r"\bbiquad$", "biquad_rd", text, count=1, flags=re.M)
    assert bench.cell_gm.damped_biquads(damped) == ["bq1"]
    assert bench.cell_gm.filter_cells(damped) == [(1, 1), (1, 3), (1, 4), (2, 1), (2, 2), (2, 3), (2, 4)]
    with pytest.raises(bench.BenchError):
        bench.cell_gm.damped_biquads(re.sub(r"\bbiquad$", "biquad_xx", text, count=1, flags=re.M))


def test_the_replica_bank_comes_from_its_subcircuit():
    assert bench.replica_bank_sizes((ROOT / "spice" / "replica.spice").read_text()) == \
        pytest.approx((2.648e-12, 101e-15), rel=1e-9, abs=0)
    with pytest.raises(bench.BenchError):
        bench.replica_bank_sizes(".subckt replica p n cunit=1f\n.ends replica\n")
    with pytest.raises(bench.BenchError):
        bench.replica_bank_sizes("xca p n cap_bank cfix=1p cunit=1f\n")


DAMPED_BIQUAD = """.subckt biquad_rd inp inn outp outn vcm ib1 ib3 ib4 vdd vss
xgm1 inp inn n1p n1n vcm ib1 vss vdd vss gm_cell
xrd n1p n1n vss sky130_fd_pr__res_high_po_2p85 l=30
xgm3 n1p n1n outp outn vcm ib3 vss vdd vss gm_cell
xgm4 outp outn n1n n1p vcm ib4 vss vdd vss gm_cell
.ends biquad_rd
"""


def test_passive_biquads_probe_every_section():
    text = (ROOT / "spice" / "biquad.spice").read_text()
    assert bench.passive_biquad(text).count("vprobe1p n1p vcm dc 0 ac 0.5") == 1
    both = bench.passive_biquad(text + DAMPED_BIQUAD)
    assert both.count("vprobe1p n1p vcm dc 0 ac 0.5") == 2
    assert "xrd n1p n1n vss" in both and "gm_cell" not in both
    with pytest.raises(bench.BenchError):
        bench.passive_biquad(text + DAMPED_BIQUAD.replace("xgm4 outp", "* xgm4 outp"))
