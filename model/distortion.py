"""Third-order distortion of the filter from each cell's odd terms."""

import math

import numpy as np

from .network import INDEX, NODES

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
    third = _product_output(filter_model, code, 3 * frequency, currents)
    return abs(third) / abs(fundamental)


def im3(filter_model, code, amplitude, low_hz, high_hz):
    """Larger third-order product over the smaller tone, each tone of this peak amplitude."""
    tone_low, inputs_low = _tone(filter_model, code, low_hz, amplitude)
    tone_high, inputs_high = _tone(filter_model, code, high_hz, amplitude)
    products = []
    for near, far, frequency in ((inputs_low, inputs_high, 2 * low_hz - high_hz),
                                 (inputs_high, inputs_low, 2 * high_hz - low_hz)):
        cells = filter_model.cells
        currents = {name: intermodulation_current(cells[name].g3, near[name], far[name], cells[name].g5)
                    for name in near}
        products.append(abs(_product_output(filter_model, code, frequency, currents)))
    return max(products) / min(abs(tone_low), abs(tone_high))


def dbc(ratio):
    return 20 * math.log10(max(ratio, 1e-30))
