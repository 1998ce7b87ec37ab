"""Known-answer tests of the trim yield statistics and the model's design figures."""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.linalg import solve_continuous_lyapunov

# The tests import the model beside them, so a copy of the package can be tested in its own folder.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import cell as cells  # noqa: E402
from model import design_figures, network, noise, parameters, trim_yield  # noqa: E402
from model import replica as replicas  # noqa: E402
from model.design import Design  # noqa: E402

RUNS = ROOT / "tests" / "cases" / "yield_runs"
STEP = 0.0225
CENTRE_CODE = 12


# designs of known answer
def ideal_design(f3db_hz=10e6, gm=250e-6):
    """Ideal cells, every bank the same shape about code 12, and a replica crossing exactly at code 12.

    With no parasitics the -3 dB frequency goes as 1/C of the code, and the replica's
    crossing capacitance as its Gm over the threshold, so each replica term is known.
    """
    prototype = network.ideal_filter(f3db_hz, gm)
    shape = [1 + STEP * (code - CENTRE_CODE) for code in range(32)]
    nodes = {name: network.Node(network.Bank(tuple(node.bank.capacitance[0] * factor for factor in shape)))
             for name, node in prototype.nodes.items()}
    filter_model = network.Filter(cells=prototype.cells, nodes=nodes)
    replica = replicas.Replica(gm=gm, go=0.0, bank=nodes["c1a"].bank.capacitance, window=50e-9, vin=0.18)
    return Design({"name": "ideal"}, filter_model, replica, replica.swing(CENTRE_CODE), 0.0)


@dataclasses.dataclass(frozen=True)
class OneCellFilter:
    """A filter whose -3 dB frequency is f3db_hz times the Gm factor of cell bq1_1, at every code."""
    f3db_hz: float
    factor: float = 1.0

    def with_cells(self, factors):
        return dataclasses.replace(self, factor=self.factor * factors["bq1_1"])

    def with_node_scales(self, scales):
        return self

    def f3db(self, code):
        return self.f3db_hz * self.factor


def one_cell_design(f3db_hz):
    design = ideal_design()
    return dataclasses.replace(design, filter=OneCellFilter(f3db_hz))


def spreads(**changes):
    values = dict(cell_gm=0.0, node={name: 0.0 for name in parameters.NODES}, replica_bank=0.0, divider_ratio=0.0,
                  comparator_offset_v=0.0, comparator_mean_v=0.0, replica_offset_v=0.0, counts={})
    values.update(changes)
    return trim_yield.Spreads(**values)


def still_die():
    return trim_yield.draw(spreads(), np.random.default_rng(1))


def normal_share(low, high, mean, sigma):
    """Share of a normal distribution between low and high."""
    def cdf(value):
        return 0.5 * (1 + math.erf((value - mean) / (sigma * math.sqrt(2))))
    return cdf(high) - cdf(low)


def relative_error(design, die):
    code, f3db, terms = trim_yield.trim_die(design, die)
    return f3db / design.filter.f3db(replicas.continuous_code(design.replica, design.threshold)) - 1, code, terms


# spreads from the sample runs
def test_spreads_of_runs_of_known_sigma():
    found = trim_yield.spreads_from_runs(RUNS / "cell_gm", RUNS / "comparator", RUNS / "model_samples")
    # nine cells about their own means, 2.5 uS about a grand mean of 250 uS
    assert found.cell_gm == pytest.approx(0.01, rel=1e-9)
    assert found.comparator_offset_v == pytest.approx(2.0e-3, rel=1e-9)
    assert found.comparator_mean_v == pytest.approx(0.5e-3, rel=1e-9)
    # one bank of 1% sigma, two of them in the replica
    assert found.replica_bank == pytest.approx(0.01 / math.sqrt(2), rel=1e-9)
    assert found.node == pytest.approx({"c1a": 0.001, "c2a": 0.002, "c1b": 0.003, "c2b": 0.004}, rel=1e-9)
    assert found.divider_ratio == pytest.approx(0.003, rel=1e-9)
    assert found.replica_offset_v == pytest.approx(1e-4, rel=1e-9)
    assert found.counts == {"cell_gm": 3, "comparator": 3, "model": 3}


def test_sample_runs_match_their_generator():
    sys.path.insert(0, str(RUNS))
    try:
        import generate
    finally:
        sys.path.remove(str(RUNS))
    for name, text in generate.files().items():
        assert (RUNS / name).read_text() == text, name


# draws
def test_draws_have_the_spreads_asked_for():
    asked = spreads(cell_gm=0.02, node={"c1a": 0.001, "c2a": 0.002, "c1b": 0.003, "c2b": 0.004}, replica_bank=0.005,
                    divider_ratio=0.003, comparator_offset_v=2e-3, comparator_mean_v=0.5e-3, replica_offset_v=1e-4)
    generator = np.random.default_rng(7)
    dies = [trim_yield.draw(asked, generator) for _ in range(4000)]

    def sigma(values):
        return float(np.std(values, ddof=1))

    # 4000 draws give each sigma to about 1.1%.
    filter_cells = [die.cell_gm[name] for die in dies for name in network.CELL_NAMES]
    assert sigma(filter_cells) == pytest.approx(0.02, rel=0.03)
    assert np.mean(filter_cells) == pytest.approx(1.0, abs=1e-3)
    assert sigma([die.replica_gm for die in dies]) == pytest.approx(0.02, rel=0.05)
    for name, value in asked.node.items():
        assert sigma([die.node[name] for die in dies]) == pytest.approx(value, rel=0.05)
    assert sigma([die.replica_bank for die in dies]) == pytest.approx(0.005, rel=0.05)
    assert sigma([die.divider_ratio for die in dies]) == pytest.approx(0.003, rel=0.05)
    offsets = [die.comparator_offset for die in dies]
    assert sigma(offsets) == pytest.approx(2e-3, rel=0.05)
    assert np.mean(offsets) == pytest.approx(0.5e-3, abs=1e-4)
    assert sigma([die.replica_offset for die in dies]) == pytest.approx(1e-4, rel=0.05)


# share inside the limits
def test_no_spread_puts_every_die_where_the_nominal_die_is():
    design = ideal_design()
    result = trim_yield.corner_run(design, spreads(), dies=5, seed=1)
    assert result["inside_pct"] == 100.0
    assert result["codes"] == [CENTRE_CODE] * 5
    assert result["sigma_hz"] == pytest.approx(0, abs=1e-6)
    assert result["systematic_pct"] == pytest.approx((design.filter.f3db(CENTRE_CODE) / 10e6 - 1) * 100, abs=1e-4)

    outside = trim_yield.corner_run(ideal_design(10.6e6), spreads(), dies=5, seed=1)
    assert outside["inside_pct"] == 0.0
    assert outside["systematic_pct"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("f3db_hz, sigma", [(10.1e6, 0.03), (10.0e6, 0.02)])
def test_a_gaussian_of_known_sigma_puts_its_share_inside(f3db_hz, sigma):
    dies = 2000
    result = trim_yield.corner_run(one_cell_design(f3db_hz), spreads(cell_gm=sigma), dies=dies, seed=5)
    expected = normal_share(*trim_yield.LIMITS_HZ, f3db_hz, sigma * f3db_hz)
    binomial = math.sqrt(expected * (1 - expected) / dies)
    assert result["inside_pct"] / 100 == pytest.approx(expected, abs=3 * binomial)
    assert result["sigma_hz"] == pytest.approx(sigma * f3db_hz, rel=0.04)
    assert result["mean_hz"] == pytest.approx(f3db_hz, rel=3 * sigma / math.sqrt(dies))
    assert result["terms_sigma_pct"]["filter_cells"] == pytest.approx(sigma * 100, rel=0.04)
    assert result["total_sigma_pct"] == pytest.approx(sigma * f3db_hz / 10e6 * 100, rel=0.04)


# one die at a time
@pytest.mark.parametrize("name", ["bq1_2", "bq1_3", "bq2_2", "bq2_4"])
def test_one_cell_one_percent_fast_gives_its_printed_sensitivity(name, capsys):
    design = ideal_design()
    design_figures.report(design, CENTRE_CODE, 27.0)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    sensitivity = float(printed[f"f3db_sens_{name}"])

    die = dataclasses.replace(still_die(), cell_gm={**still_die().cell_gm, name: 1.01})
    error, code, terms = relative_error(design, die)
    assert code == CENTRE_CODE
    # At 1% the second-order part stays below 0.01% of frequency.
    assert error * 100 == pytest.approx(sensitivity, abs=0.01)
    assert terms["filter_cells"] == pytest.approx(error, rel=1e-6)
    assert all(terms[term] == pytest.approx(0, abs=1e-7) for term in ("replica_cell", "divider", "comparator"))


def test_node_capacitances_move_the_die():
    design = ideal_design()
    larger = {name: 1.02 for name in parameters.NODES}
    error, code, terms = relative_error(design, dataclasses.replace(still_die(), node=larger))
    assert code == CENTRE_CODE
    assert error == pytest.approx(1 / 1.02 - 1, rel=1e-5)
    assert terms["filter_cells"] == pytest.approx(1 / 1.02 - 1, rel=1e-5)

    sensitivity = design_figures.f3db_sensitivities(design.filter, CENTRE_CODE)["c2a"]
    one = {name: 1.01 if name == "c2a" else 1.0 for name in parameters.NODES}
    error, _, _ = relative_error(design, dataclasses.replace(still_die(), node=one))
    assert error * 100 == pytest.approx(sensitivity, abs=0.01)


@pytest.mark.parametrize("change, expected", [
    (dict(replica_gm=1.02), 1 / 1.02 - 1),
    (dict(replica_bank=1.01), 0.01),
    (dict(divider_ratio=1.01), 0.01),
    (dict(comparator_offset=2e-3), "comparator"),
    (dict(replica_offset=1e-3), "replica"),
])
def test_replica_side_terms_of_known_size(change, expected):
    design = ideal_design()
    if expected == "comparator":
        expected = change["comparator_offset"] / design.threshold
    elif expected == "replica":
        expected = -change["replica_offset"] / design.threshold
    term = {"replica_gm": "replica_cell", "replica_bank": "replica_cell", "replica_offset": "replica_cell",
            "divider_ratio": "divider", "comparator_offset": "comparator"}[next(iter(change))]
    _, _, terms = trim_yield.trim_die(design, dataclasses.replace(still_die(), **change))
    assert terms[term] == pytest.approx(expected, rel=1e-4)
    assert terms["filter_cells"] == pytest.approx(0, abs=1e-9)


def test_each_term_stays_with_its_own_cause():
    design = ideal_design()
    both = dataclasses.replace(still_die(), replica_gm=1.02, cell_gm={**still_die().cell_gm, "bq1_3": 1.01})
    _, _, terms = trim_yield.trim_die(design, both)
    _, _, cells_alone = trim_yield.trim_die(design, dataclasses.replace(both, replica_gm=1.0))
    assert terms["replica_cell"] == pytest.approx(1 / 1.02 - 1, rel=1e-4)
    assert terms["filter_cells"] == pytest.approx(cells_alone["filter_cells"], rel=1e-6)


def test_terms_multiply_to_the_die_error():
    design = ideal_design()
    asked = spreads(cell_gm=0.02, node={name: 0.005 for name in parameters.NODES}, replica_bank=0.005,
                    divider_ratio=0.004, comparator_offset_v=2e-3, replica_offset_v=2e-4)
    generator = np.random.default_rng(11)
    for _ in range(12):
        error, _, terms = relative_error(design, trim_yield.draw(asked, generator))
        product = math.prod(1 + terms[name] for name in trim_yield.TERMS) - 1
        # The replica-side terms combine to first order only: each is a few thousandths.
        assert error == pytest.approx(product, abs=1e-4)


# biquad poles
def test_ideal_biquads_give_the_prototype():
    poles = design_figures.biquad_poles(network.ideal_filter(), 0)
    for (w0, quality), name in zip(network.PROTOTYPE, ("bq1", "bq2")):
        assert poles[name][0] == pytest.approx(w0 * 2 * math.pi * 10e6, rel=1e-9)
        assert poles[name][1] == pytest.approx(quality, rel=1e-9)


@pytest.mark.parametrize("tau", [0.5e-9, -0.3e-9])
def test_a_biquad_with_a_zero_gives_the_roots_of_its_determinant(tau):
    gm = 250e-6
    ideal = network.ideal_filter(gm=gm)
    filter_model = network.Filter({name: cells.Cell(gm, tau_zero=tau) for name in network.CELL_NAMES}, ideal.nodes)
    first, second = (ideal.node_capacitance(name, 0) for name in ("c1a", "c2a"))
    # (s C1 + gm (1 - s tau)) s C2 + gm^2 (1 - s tau)^2
    polynomial = [first * second - gm * tau * second + gm ** 2 * tau ** 2, gm * second - 2 * gm ** 2 * tau, gm ** 2]
    root = np.roots(polynomial)[0]
    w0, quality = design_figures.biquad_pole(filter_model, "bq1", 0)
    assert w0 == pytest.approx(abs(root), rel=1e-7)
    assert quality == pytest.approx(abs(root) / (-2 * root.real), rel=1e-6)


def test_a_biquad_with_a_follower_loop_gives_the_root_of_its_polynomial():
    gm, loop_hz, loop_q = 250e-6, 300e6, 0.6
    ideal = network.ideal_filter(gm=gm)
    cell = cells.Cell(gm, follower_hz=loop_hz, follower_q=loop_q)
    filter_model = network.Filter({name: cell for name in network.CELL_NAMES}, ideal.nodes)
    first, second = (ideal.node_capacitance(name, 0) for name in ("c1a", "c2a"))
    # Gm / den(s) in every cell; the determinant times den^2 is a polynomial of degree 6.
    polynomial = np.polynomial.polynomial
    loop = [1, 1 / (loop_q * 2 * math.pi * loop_hz), 1 / (2 * math.pi * loop_hz) ** 2]
    node_1 = polynomial.polyadd(polynomial.polymul([0, first], loop), [gm])
    node_2 = polynomial.polymul([0, second], loop)
    roots = polynomial.polyroots(polynomial.polyadd(polynomial.polymul(node_1, node_2), [gm ** 2]))
    prototype = network.PROTOTYPE[0][0] * 2 * math.pi * 10e6
    root = min((value for value in roots if value.imag > 0), key=lambda value: abs(abs(value) - prototype))
    w0, quality = design_figures.biquad_pole(filter_model, "bq1", 0)
    assert w0 == pytest.approx(abs(root), rel=1e-9)
    assert quality == pytest.approx(abs(root) / (-2 * root.real), rel=1e-9)
    # The axis estimate is not exact here, since the determinant is no quadratic.
    assert design_figures.axis_estimate(filter_model, "bq1", 0)[0] != pytest.approx(w0, rel=1e-4)


def test_the_section_determinant_on_the_axis_is_the_nodal_one():
    design = model.load(RUNS / "model_samples" / "spec" / "model" / "tt_sample_2" / "params.json")
    omega = 2 * math.pi * np.array([1e6, 10e6, 30e6])
    matrix = design.filter.matrix(1j * omega, CENTRE_CODE)
    for biquad, (first, second) in design_figures.BIQUAD_NODES.items():
        i, j = network.INDEX[first], network.INDEX[second]
        expected = matrix[:, i, i] * matrix[:, j, j] - matrix[:, i, j] * matrix[:, j, i]
        found = design_figures.section_determinant(design.filter, biquad, CENTRE_CODE, 1j * omega)
        assert found == pytest.approx(expected, rel=1e-12)


def test_a_damping_resistor_sets_q_as_the_damping_cell_did():
    gm = 250e-6
    ideal = network.ideal_filter(gm=gm)
    topology = network.damped_topology(["bq2"])
    nodes = {**ideal.nodes, "c1b": dataclasses.replace(ideal.nodes["c1b"], damping_s=gm / 1.02)}
    damped = network.Filter({entry[0]: cells.ideal(gm) for entry in topology}, nodes, topology=topology)
    _, quality = design_figures.biquad_pole(damped, "bq2", 0)
    assert quality == pytest.approx(network.PROTOTYPE[1][1] * 1.02, rel=1e-9)


# sensitivities
def test_ideal_sensitivities_add_up():
    found = design_figures.f3db_sensitivities(network.ideal_filter(), 0)
    # Every Gm 1% up scales the frequency by 1%, every node 1% up by -1%; the reference
    # gain at 10 kHz leaves about 1e-6.
    assert sum(found[name] for name in network.CELL_NAMES) == pytest.approx(1, abs=1e-5)
    assert sum(found[name] for name in parameters.NODES) == pytest.approx(-1, abs=1e-5)
    # The input cells set the gain alone.
    assert found["bq1_1"] == pytest.approx(0, abs=1e-9)
    assert found["bq2_1"] == pytest.approx(0, abs=1e-9)
    assert found["bq1_3"] == pytest.approx(found["bq1_4"], rel=1e-9)
    assert "source" not in found


def _finite_difference(filter_model, name, code, step=1e-4):
    def moved(factor):
        if name in filter_model.cells:
            return filter_model.with_cells({name: factor})
        if name in filter_model.nodes:
            return filter_model.with_node_scales({name: factor})
        if name == "source":
            return dataclasses.replace(filter_model, source_ohm=filter_model.source_ohm * factor)
        node = name.removeprefix("rd_")
        nodes = {**filter_model.nodes, node: dataclasses.replace(filter_model.nodes[node],
                                                                  damping_s=filter_model.nodes[node].damping_s / factor)}
        return dataclasses.replace(filter_model, nodes=nodes)
    return (moved(1 + step).f3db(code) - moved(1 - step).f3db(code)) / (2 * step * filter_model.f3db(code))


def test_sensitivities_match_a_finite_difference():
    design = model.load(RUNS / "model_samples" / "spec" / "model" / "tt_sample_2" / "params.json")
    ideal = network.ideal_filter()
    damped = network.Filter({name: design.filter.cells["bq1_1"] for name in network.CELL_NAMES if name != "bq2_2"},
                            {**design.filter.nodes, "c1b": dataclasses.replace(design.filter.nodes["c1b"],
                                                                               damping_s=255e-6)},
                            buffer=design.filter.buffer, source_ohm=200, topology=network.damped_topology(["bq2"]))
    for filter_model in (design.filter, damped):
        found = design_figures.f3db_sensitivities(filter_model, CENTRE_CODE)
        assert "source" in found
        for name, value in found.items():
            assert value == pytest.approx(_finite_difference(filter_model, name, CENTRE_CODE), abs=2e-4), name
    assert "rd_c1b" in design_figures.f3db_sensitivities(damped, CENTRE_CODE)
    assert ideal.source_ohm == 0


def test_a_damping_resistor_has_the_damping_cell_sensitivity_with_its_sign_turned():
    gm = 250e-6
    ideal = network.ideal_filter(gm=gm)
    topology = network.damped_topology(["bq1"])
    nodes = {**ideal.nodes, "c1a": dataclasses.replace(ideal.nodes["c1a"], damping_s=gm)}
    damped = network.Filter({entry[0]: cells.ideal(gm) for entry in topology}, nodes, topology=topology)
    cell = design_figures.f3db_sensitivities(ideal, 0)["bq1_2"]
    assert design_figures.f3db_sensitivities(damped, 0)["rd_c1a"] == pytest.approx(-cell, rel=1e-6)
    assert cell == pytest.approx(-1.361, abs=1e-3)


# noise factor and kT/C
def test_noise_factor_of_a_known_density():
    gm = 255e-6
    density = math.sqrt(20 * 4 * 1.380649e-23 * 300.15 / gm)
    cell = cells.Cell(gm, noise_frequency=(1e3, 1e9), noise_density=(density, density))
    assert design_figures.noise_factor(cell, 1e6, 27.0) == pytest.approx(20, rel=1e-9)
    hot = math.sqrt(20 * 4 * 1.380649e-23 * 358.15 / gm)
    cell = cells.Cell(gm, noise_frequency=(1e3, 1e9), noise_density=(hot, hot))
    assert design_figures.noise_factor(cell, 1e6, 85.0) == pytest.approx(20, rel=1e-9)


def test_unit_noise_cells_reach_the_input_at_4kt_over_gm():
    ideal = dataclasses.replace(network.ideal_filter(), source_ohm=200)
    unit = design_figures.with_noise_factor(ideal, 1.0)
    thermal = 4 * 1.380649e-23 * 300.15
    assert noise.input_density(unit, 0, [1e3])[0] == pytest.approx(8 * thermal / 250e-6 + thermal * 400, rel=1e-3)
    quiet = design_figures.with_noise_factor(ideal, 0.0)
    assert noise.input_density(quiet, 0, [1e3])[0] == pytest.approx(thermal * 400, rel=1e-9)


def _lyapunov_output_noise(filter_model, temp_c=27.0):
    """Output noise of ideal cells of noise factor 1 from the state equations, over every frequency."""
    nodes = network.NODES[1:]
    conductance = filter_model.matrix(np.array([0j]), 0)[0][1:, 1:].real
    capacitance = np.array([filter_model.node_capacitance(name, 0) for name in nodes])
    state = -conductance / capacitance[:, None]
    # one-sided current density 4kT Gm a cell, so half of it in the two-sided equation
    forcing = np.zeros((len(nodes), len(nodes)))
    for name, _, _, sink, sign in filter_model.topology:
        column = np.zeros(len(nodes))
        column[nodes.index(sink)] = sign / capacitance[nodes.index(sink)]
        forcing += np.outer(column, column) * 2 * 1.380649e-23 * (temp_c + 273.15) * filter_model.cells[name].gm
    covariance = solve_continuous_lyapunov(state, -forcing)
    return math.sqrt(covariance[nodes.index("c2b"), nodes.index("c2b")])


def test_unit_noise_output_matches_the_state_equations():
    unit = design_figures.with_noise_factor(network.ideal_filter(), 1.0)
    expected = _lyapunov_output_noise(unit)
    assert design_figures.output_noise(unit, 0, 1.0, 1e11, points=2401) == pytest.approx(expected, rel=1e-4)
    # The budget's band stops at 1 GHz, which leaves out about 0.1% of the power.
    budget = design_figures.ktc_budget(network.ideal_filter(), 0)
    assert budget["output_v"] == pytest.approx(expected, rel=2e-3)


def test_unit_noise_output_goes_as_kt_over_c():
    base = design_figures.with_noise_factor(network.ideal_filter(gm=250e-6), 1.0)
    faster = design_figures.with_noise_factor(network.ideal_filter(f3db_hz=20e6, gm=500e-6), 1.0)
    larger = design_figures.with_noise_factor(network.ideal_filter(gm=500e-6), 1.0)
    reference = design_figures.output_noise(base, 0, 1.0, 1e11)
    # Gm doubled at the same capacitors, then both doubled
    assert design_figures.output_noise(faster, 0, 1.0, 1e11) == pytest.approx(reference, rel=1e-3)
    assert design_figures.output_noise(larger, 0, 1.0, 1e11) == pytest.approx(reference / math.sqrt(2), rel=1e-3)


def test_the_allowed_noise_factor_fills_the_limit():
    ideal = network.ideal_filter()
    budget = design_figures.ktc_budget(ideal, 0)
    assert budget["fixed_input_v"] == 0
    limit = budget["input_v"] * math.sqrt(3)
    assert design_figures.ktc_budget(ideal, 0, limit_v=limit)["allowed_factor"] == pytest.approx(3, rel=1e-9)
    # With a source, the factor allowed is what fills the limit with the source's noise in.
    sourced = dataclasses.replace(ideal, source_ohm=200)
    budget = design_figures.ktc_budget(sourced, 0)
    filled = noise.integrated(design_figures.with_noise_factor(sourced, budget["allowed_factor"]), 0,
                              *design_figures.NOISE_BAND_HZ)
    assert filled == pytest.approx(design_figures.NOISE_LIMIT_V, rel=1e-9)
