"""Input-referred noise of the filter from the cells' densities."""

import math

import numpy as np
from scipy.constants import Boltzmann



def input_density(filter_model, code, frequency, temp_c=27.0):
    """Input-referred noise power density (V^2/Hz) at each frequency.

    Each cell's input noise becomes a current Gm(s) e_n at its output node, a damping
    resistor adds 4kT/R_d across its node, and the source resistance adds its own thermal
    noise at the input, as in a .noise run.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * math.pi * frequency
    gain = filter_model.response(frequency, code)
    output = np.zeros(len(frequency))
    for name, _, _, sink, sign_out in filter_model.topology:
        cell = filter_model.cells[name]
        current = sign_out * cell.transconductance(s) * cell.noise(frequency)
        output += np.abs(filter_model.injected(frequency, code, sink, current)) ** 2
    thermal = 4 * Boltzmann * (temp_c + 273.15)
    for name, node in filter_model.nodes.items():
        if node.damping_s > 0:
            current = math.sqrt(thermal * node.damping_s) * np.ones(len(frequency))
            output += np.abs(filter_model.injected(frequency, code, name, current)) ** 2
    source = thermal * 2 * filter_model.source_ohm
    return output / np.abs(gain) ** 2 + source


def integrated(filter_model, code, low_hz, high_hz, temp_c=27.0, points=201):
    """Input-referred noise from low_hz to high_hz, in V rms."""
    frequency = np.geomspace(low_hz, high_hz, points)
    density = input_density(filter_model, code, frequency, temp_c)
    return math.sqrt(np.trapezoid(density, frequency))
