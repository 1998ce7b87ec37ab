"""Third-order distortion of the filter from each cell's odd terms."""

import math
from fractions import Fraction

import numpy as np
from scipy.sparse.linalg import LinearOperator, gmres

from .network import INDEX, NODES, ModelError

# The common-mode path is taken in time over one common period of the tones, on this
# many samples for each harmonic of the highest tone.
SAMPLES_PER_HARMONIC = 16
MAX_HARMONIC = 64

# A cell sources i = g1 v + g3 v^3 + g5 v^5. For v = Re(V e^jwt) the odd terms
# hold g3 V^3 / 4 + g5 (5/16) |V|^2 V^3 at 3w. For two tones V1 and V2 they hold
# (3/4) g3 V1^2 conj(V2) + g5 (5/4 |V1|^2 + 15/8 |V2|^2) V1^2 conj(V2) at 2 w1 - w2.


def third_harmonic_current(g3, voltage, g5=0.0):
    voltage = np.asarray(voltage)
    return g3 * voltage ** 3 / 4 + g5 * 5 / 16 * np.abs(voltage) ** 2 * voltage ** 3


def intermodulation_current(g3, near, far, g5=0.0):
    """Current at 2 w_near - w_far."""
    near, far = np.asarray(near), np.asarray(far)
    product = near ** 2 * np.conj(far)
    return (0.75 * g3 + g5 * (1.25 * np.abs(near) ** 2 + 1.875 * np.abs(far) ** 2)) * product


def _common_period(frequencies):
    """Base frequency of which every frequency given is a whole harmonic, and those harmonics."""
    ratios = [Fraction(frequency).limit_denominator(1000) / Fraction(frequencies[0]).limit_denominator(1000)
              for frequency in frequencies]
    denominator = math.lcm(*(ratio.denominator for ratio in ratios))
    numerators = [int(ratio * denominator) for ratio in ratios]
    divisor = math.gcd(*numerators)
    harmonics = [numerator // divisor for numerator in numerators]
    if max(harmonics) > MAX_HARMONIC:
        raise ModelError(f"the tones {', '.join(f'{value:g}' for value in frequencies)} Hz share no period short "
                         f"enough for the common-mode path")
    return frequencies[0] / harmonics[0], harmonics


def _phasor(wave, harmonic):
    """Peak phasor of one harmonic of a sampled period, for a wave of Re(X e^jwt)."""
    samples = wave.shape[-1]
    return 2 * np.mean(wave * np.exp(-2j * np.pi * harmonic * np.arange(samples) / samples), axis=-1)


def _common_mode_levels(filter_model, code, tones, product_hz):
    """Node common modes in time over the tones' common period, with each cell's differential input.

    tones maps each tone's frequency to its node voltages (peak phasors). Each cell pushes
    G(t) (level(t) - vc(t)) into its output node, where level is its free outputs' common
    mode and G its CMFB conductance, both at the cell's differential input and output at
    that instant. The conductance varies over the period, so the node equations are solved
    for every harmonic of the period together. Returns the harmonic of product_hz, the node
    common modes and the cells' inputs, both sampled over the period.
    """
    base_hz, harmonics = _common_period(list(tones) + [product_hz])
    samples = 2 ** math.ceil(math.log2(SAMPLES_PER_HARMONIC * max(harmonics)))
    phase = 2 * np.pi * np.arange(samples) / samples

    # node voltages in time
    voltage = np.zeros((len(NODES), samples))
    for harmonic, phasors in zip(harmonics, tones.values()):
        voltage += np.real(np.asarray(phasors)[:, None] * np.exp(1j * harmonic * phase))

    # each cell's pushed current and conductance in time, summed on its output node
    pushed = np.zeros((len(NODES), samples))
    conductance = np.zeros((len(NODES), samples))
    drives = {}
    for name, source, sign_in, sink, sign_out in filter_model.topology:
        common_mode = filter_model.cells[name].common_mode
        drives[name] = sign_in * voltage[INDEX[source]]
        output = sign_out * voltage[INDEX[sink]]
        try:
            pushed[INDEX[sink]] += common_mode.source(drives[name], output)
        except ValueError as error:
            raise ModelError(f"{name}: {error}") from None
        conductance[INDEX[sink]] += common_mode.conductance(output)

    # Solve the node equations over every harmonic together: the linear part acts on each
    # harmonic alone, the conductances multiply in time. GMRES runs on that operator with
    # the linear part and each node's mean conductance as its preconditioner, because a
    # dense solve of every harmonic at once is slow.
    order = np.fft.fftfreq(samples, 1.0 / samples)
    linear = filter_model.common_mode_matrix(2j * np.pi * order * base_hz, code, loop=False)
    mean = linear + np.eye(len(NODES))[None] * conductance.mean(axis=1)[None, :, None]
    inverse = np.linalg.inv(mean)
    shape = (samples, len(NODES))

    def apply(vector):
        levels = vector.reshape(shape)
        product = np.fft.fft(conductance * np.fft.ifft(levels.T, axis=1), axis=1).T
        return (np.einsum("kij,kj->ki", linear, levels) + product).reshape(-1)

    def precondition(vector):
        return np.einsum("kij,kj->ki", inverse, vector.reshape(shape)).reshape(-1)

    currents = np.fft.fft(pushed, axis=1).T.reshape(-1)
    operator = LinearOperator((currents.size, currents.size), matvec=apply, dtype=complex)
    preconditioner = LinearOperator((currents.size, currents.size), matvec=precondition, dtype=complex)
    solution, status = gmres(operator, currents, M=preconditioner, rtol=1e-10, atol=0.0, restart=60, maxiter=20)
    if status != 0:
        raise ModelError("the common-mode half-circuit did not converge over the period")
    level = np.real(np.fft.ifft(solution.reshape(shape).T, axis=1))
    return harmonics[-1], level, drives


def common_mode_currents(filter_model, code, tones, product_hz):
    """Differential current of each cell at product_hz, in the cell's own sense, from the node common modes.

    Each cell mixes the common modes of its input and output nodes with its differential
    input through dGm/dVcm, and through the same slopes of its odd terms on the input side.
    A filter without common-mode half-circuits gives none.
    """
    if not filter_model.has_common_mode:
        return {entry[0]: 0j for entry in filter_model.topology}
    product, level, drives = _common_mode_levels(filter_model, code, tones, product_hz)
    mixed = {}
    for name, source, _, sink, _ in filter_model.topology:
        common_mode = filter_model.cells[name].common_mode
        drive = drives[name]
        current = (common_mode.input_sensitivity(drive) * level[INDEX[source]]
                   + common_mode.gm_slope_output * drive * level[INDEX[sink]])
        mixed[name] = complex(_phasor(current, product))
    return mixed


def node_common_mode(filter_model, code, amplitude, frequency, harmonic=2):
    """Peak common mode of every node at one harmonic of a tone of this source amplitude, by node name."""
    if not filter_model.has_common_mode:
        raise ModelError("the cells carry no common-mode half-circuit")
    tone = filter_model.node_voltages([frequency], code, amplitude)[0]
    product, level, _ = _common_mode_levels(filter_model, code, {frequency: tone}, harmonic * frequency)
    return dict(zip(NODES, _phasor(level, product)))


def _product_output(filter_model, code, frequency, currents):
    """Output at one frequency for a current from each cell's output, carried through the linear network."""
    drive = np.zeros((1, len(NODES)), dtype=complex)
    for name, _, _, sink, sign_out in filter_model.topology:
        drive[0, INDEX[sink]] += sign_out * currents[name]
    return filter_model.output([frequency], filter_model.solve([frequency], code, drive))[0]


def _tone(filter_model, code, frequency, amplitude):
    voltages = filter_model.node_voltages([frequency], code, amplitude)
    inputs = {name: value[0] for name, value in filter_model.cell_inputs(voltages).items()}
    return filter_model.output([frequency], voltages)[0], inputs


def hd3(filter_model, code, amplitude, frequency):
    """Third harmonic over the fundamental at the output (a ratio) for a source of this peak amplitude."""
    fundamental, inputs = _tone(filter_model, code, frequency, amplitude)
    cells = filter_model.cells
    currents = {name: third_harmonic_current(cells[name].g3, voltage, cells[name].g5)
                for name, voltage in inputs.items()}
    voltages = filter_model.node_voltages([frequency], code, amplitude)[0]
    mixed = common_mode_currents(filter_model, code, {frequency: voltages}, 3 * frequency)
    currents = {name: currents[name] + mixed[name] for name in currents}
    third = _product_output(filter_model, code, 3 * frequency, currents)
    return abs(third) / abs(fundamental)


def im3(filter_model, code, amplitude, low_hz, high_hz):
    """Larger third-order product over the smaller tone, each tone of this peak amplitude."""
    tone_low, inputs_low = _tone(filter_model, code, low_hz, amplitude)
    tone_high, inputs_high = _tone(filter_model, code, high_hz, amplitude)
    voltages = {hz: filter_model.node_voltages([hz], code, amplitude)[0] for hz in (low_hz, high_hz)}
    products = []
    for near, far, frequency in ((inputs_low, inputs_high, 2 * low_hz - high_hz),
                                 (inputs_high, inputs_low, 2 * high_hz - low_hz)):
        cells = filter_model.cells
        currents = {name: intermodulation_current(cells[name].g3, near[name], far[name], cells[name].g5)
                    for name in near}
        mixed = common_mode_currents(filter_model, code, voltages, frequency)
        currents = {name: currents[name] + mixed[name] for name in currents}
        products.append(abs(_product_output(filter_model, code, frequency, currents)))
    return max(products) / min(abs(tone_low), abs(tone_high))


def dbc(ratio):
    return 20 * math.log10(max(ratio, 1e-30))
