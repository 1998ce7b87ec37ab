"""Design figures of the model filter."""

import math
from dataclasses import replace

import numpy as np
from scipy.constants import Boltzmann

from . import noise
from .network import INDEX, NODES, ModelError

BIQUAD_NODES = {"bq1": ("c1a", "c2a"), "bq2": ("c1b", "c2b")}
NOISE_BAND_HZ = (100e3, 10e6)
OUTPUT_BAND_HZ = (1e3, 1e9)
NOISE_LIMIT_V = 200e-6
NOISE_FACTOR_HZ = 1e6


# poles of each biquad
def section_determinant(filter_model, biquad, code, s):
    """Determinant of one biquad's two-node admittance matrix at complex s.

    The node losses rise as (f / f_ref)^2 on the axis, as in a series RC, and are
    continued off it as -(s / w_ref)^2, so the determinant is analytic in s.
    """
    s = np.atleast_1d(np.asarray(s, dtype=complex))
    matrix = filter_model.matrix(s, code)
    for name in BIQUAD_NODES[biquad]:
        node = filter_model.nodes[name]
        ratio = s / (2 * math.pi * node.bank.reference_hz)
        loss = node.bank.loss_at(code) + node.extra_g
        matrix[:, INDEX[name], INDEX[name]] -= loss * (ratio ** 2 + np.abs(ratio) ** 2)
    first, second = (INDEX[name] for name in BIQUAD_NODES[biquad])
    return (matrix[:, first, first] * matrix[:, second, second]
            - matrix[:, first, second] * matrix[:, second, first])


def axis_estimate(filter_model, biquad, code, iterations=50):
    """w0 and Q from a quadratic in s matched to the determinant on the axis at w0."""
    omega = 2 * math.pi * filter_model.f3db(code)
    for _ in range(iterations):
        step = 1e-4 * omega
        low, middle, high = section_determinant(filter_model, biquad, code,
                                                1j * np.array([omega - step, omega, omega + step]))
        curvature = -(high.real - low.real) / ((omega + step) ** 2 - (omega - step) ** 2)
        constant = middle.real + omega ** 2 * curvature
        damping = middle.imag / omega
        if curvature <= 0 or constant <= 0 or damping <= 0:
            raise ModelError(f"{biquad} has no damped pole pair near {omega / (2 * math.pi):.4g} Hz")
        updated = math.sqrt(constant / curvature)
        settled = abs(updated / omega - 1) < 1e-9
        omega = updated
        if settled:
            return omega, math.sqrt(constant * curvature) / damping
    raise ModelError(f"the axis estimate of {biquad} did not settle in {iterations} steps")


def biquad_pole(filter_model, biquad, code, iterations=100, tolerance=1e-12):
    """w0 (rad/s) and Q of one biquad's pole pair, the root of its section determinant.

    The secant search starts from the axis estimate, which is exact where the
    determinant is a quadratic in s (ideal cells, or cells with the zero alone).
    """
    omega, quality = axis_estimate(filter_model, biquad, code)
    if quality <= 0.5:
        raise ModelError(f"{biquad} has real poles (Q {quality:.3f} on the axis)")
    root = omega * complex(-1 / (2 * quality), math.sqrt(1 - 1 / (4 * quality ** 2)))
    previous = root * (1 + 1e-4)
    value, value_before = (section_determinant(filter_model, biquad, code, point)[0] for point in (root, previous))
    for _ in range(iterations):
        if value == 0:
            break
        if value == value_before:
            raise ModelError(f"the pole search of {biquad} stalled near {abs(root) / (2 * math.pi):.4g} Hz")
        root, previous = root - value * (root - previous) / (value - value_before), root
        value, value_before = section_determinant(filter_model, biquad, code, root)[0], value
        if abs(root - previous) < tolerance * abs(root):
            break
    else:
        raise ModelError(f"the pole search of {biquad} did not settle in {iterations} steps")
    if root.imag <= 0 or root.real >= 0:
        raise ModelError(f"{biquad} has no stable complex pole pair")
    return abs(root), abs(root) / (-2 * root.real)


def biquad_poles(filter_model, code):
    return {name: biquad_pole(filter_model, name, code) for name in BIQUAD_NODES}


# sensitivity of the -3 dB frequency
def parameter_changes(filter_model, s, code):
    """Change of the nodal matrix and the drive for one relative step of each element, by name.

    Cells are keyed by their names, node capacitances by the node, damping resistors
    as rd_NODE and the source resistor as source.
    """
    size = len(NODES)
    changes = {}
    for name, source, sign_in, sink, sign_out in filter_model.topology:
        matrix = np.zeros((len(s), size, size), dtype=complex)
        matrix[:, INDEX[sink], INDEX[source]] = -sign_in * sign_out * filter_model.cells[name].transconductance(s)
        changes[name] = (matrix, 0.0)
    for name in NODES[1:]:
        node = filter_model.nodes[name]
        matrix = np.zeros((len(s), size, size), dtype=complex)
        matrix[:, INDEX[name], INDEX[name]] = s * node.capacitance(code)
        changes[name] = (matrix, 0.0)
        if node.damping_s > 0:
            matrix = np.zeros((len(s), size, size), dtype=complex)
            matrix[:, INDEX[name], INDEX[name]] = -node.damping_s
            changes[f"rd_{name}"] = (matrix, 0.0)
    if filter_model.source_ohm > 0:
        matrix = np.zeros((len(s), size, size), dtype=complex)
        conductance = 1 / (2 * filter_model.source_ohm)
        matrix[:, 0, 0] = -conductance
        changes["source"] = (matrix, -conductance)
    return changes


def response_derivatives(filter_model, frequency, code):
    """Response at each frequency, and its derivative in the log of each element."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * math.pi * frequency
    voltages = filter_model.node_voltages(frequency, code)
    response = filter_model.output(frequency, voltages)
    matrix = filter_model.matrix(s, code)
    derivatives = {}
    for name, (change, drive) in parameter_changes(filter_model, s, code).items():
        right = -np.einsum("fij,fj->fi", change, voltages)
        right[:, 0] += drive
        derivatives[name] = filter_model.output(frequency, np.linalg.solve(matrix, right[..., None])[..., 0])
    return response, derivatives


def f3db_sensitivities(filter_model, code, low_hz=1e4):
    """Percent change of the -3 dB frequency for one percent of each element.

    The element derivatives come from the nodal equations; only the slope of the
    response in frequency is taken by a difference.
    """
    f3db = filter_model.f3db(code, low_hz=low_hz)
    step = 1e-5
    frequency = [low_hz, f3db, f3db * (1 - step), f3db * (1 + step)]
    response, derivatives = response_derivatives(filter_model, frequency, code)
    power = np.log(np.abs(response) ** 2)
    slope = (power[3] - power[2]) / (math.log(1 + step) - math.log(1 - step))
    result = {}
    for name, derivative in derivatives.items():
        moved = 2 * (derivative / response).real
        result[name] = -(moved[1] - moved[0]) / slope
    return result


# noise factor and kT/C budget
def thermal(temp_c):
    return 4 * Boltzmann * (temp_c + 273.15)


def noise_factor(cell, frequency=NOISE_FACTOR_HZ, temp_c=27.0):
    """Input-referred noise density squared times Gm over 4kT."""
    return float(cell.noise(np.array([frequency]))[0]) ** 2 * cell.gm / thermal(temp_c)


def with_noise_factor(filter_model, factor, temp_c=27.0):
    """A copy whose cells have a flat noise of the given factor at their own Gm."""
    cells = {}
    for name, cell in filter_model.cells.items():
        if factor == 0:
            cells[name] = replace(cell, noise_frequency=(), noise_density=())
        else:
            density = math.sqrt(factor * thermal(temp_c) / cell.gm)
            cells[name] = replace(cell, noise_frequency=(1.0, 1e12), noise_density=(density, density))
    return replace(filter_model, cells=cells)


def output_noise(filter_model, code, low_hz, high_hz, temp_c=27.0, points=1201):
    """Output noise of the cells and damping resistors from low_hz to high_hz, in V rms, the source left out."""
    frequency = np.geomspace(low_hz, high_hz, points)
    source = thermal(temp_c) * 2 * filter_model.source_ohm
    density = (noise.input_density(filter_model, code, frequency, temp_c) - source) \
        * np.abs(filter_model.response(frequency, code)) ** 2
    return math.sqrt(np.trapezoid(density, frequency))


def ktc_budget(filter_model, code, temp_c=27.0, limit_v=NOISE_LIMIT_V):
    """Noise of this filter with cells of noise factor 1, and the factor that the limit allows.

    The limit is input-referred over NOISE_BAND_HZ, as the noise row. The source and any
    damping resistor are noise the cells cannot trade.
    """
    unit = with_noise_factor(filter_model, 1.0, temp_c)
    quiet = with_noise_factor(filter_model, 0.0, temp_c)
    unit_input = noise.integrated(unit, code, *NOISE_BAND_HZ, temp_c)
    fixed_input = noise.integrated(quiet, code, *NOISE_BAND_HZ, temp_c)
    cells = unit_input ** 2 - fixed_input ** 2
    if cells <= 0:
        raise ModelError("the cells add no noise to the filter")
    return {
        "output_v": output_noise(unit, code, *OUTPUT_BAND_HZ, temp_c),
        "input_v": unit_input,
        "fixed_input_v": fixed_input,
        "allowed_factor": (limit_v ** 2 - fixed_input ** 2) / cells,
    }


def report(design, code, temp_c):
    """Print the design figures of one corner, as name = value lines."""
    filter_model = design.filter
    f3db = filter_model.f3db(code)
    for name, (omega, quality) in biquad_poles(filter_model, code).items():
        print(f"{name}_w0_mhz = {omega / (2 * math.pi) / 1e6:.4f}")
        print(f"{name}_w0_norm = {omega / (2 * math.pi * f3db):.4f}")
        print(f"{name}_q = {quality:.4f}")
    for name, value in f3db_sensitivities(filter_model, code).items():
        print(f"f3db_sens_{name} = {round(value, 4) + 0.0:.4f}")
    cell = next(iter(filter_model.cells.values()))
    budget = ktc_budget(filter_model, code, temp_c)
    print(f"cell_noise_factor = {noise_factor(cell, NOISE_FACTOR_HZ, temp_c):.2f}")
    print(f"ktc_output_uv = {budget['output_v'] * 1e6:.2f}")
    print(f"ktc_input_uv = {budget['input_v'] * 1e6:.2f}")
    print(f"ktc_fixed_uv = {budget['fixed_input_v'] * 1e6:.2f}")
    print(f"noise_factor_allowed = {budget['allowed_factor']:.2f}")
