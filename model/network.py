"""The two biquads as node equations in s."""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

from . import cell as cells

NODES = ("in", "c1a", "c2a", "c1b", "c2b")
OUTPUT = "c2b"

# Each cell: name, input node, input sign, output node, output sign. A sign of -1
# is a crossed pair, so gm2 damps node 1 and gm4 feeds node 2 back negatively.
TOPOLOGY = (
    ("bq1_1", "in", 1, "c1a", 1),
    ("bq1_2", "c1a", 1, "c1a", -1),
    ("bq1_3", "c1a", 1, "c2a", 1),
    ("bq1_4", "c2a", 1, "c1a", -1),
    ("bq2_1", "c2a", 1, "c1b", 1),
    ("bq2_2", "c1b", 1, "c1b", -1),
    ("bq2_3", "c1b", 1, "c2b", 1),
    ("bq2_4", "c2b", 1, "c1b", -1),
)
CELL_NAMES = tuple(entry[0] for entry in TOPOLOGY)
BIQUADS = ("bq1", "bq2")


def damped_topology(damped):
    """The cells left where a resistor across node 1 damps the biquads named, in place of cell 2."""
    unknown = [name for name in damped if name not in BIQUADS]
    if unknown:
        raise ModelError(f"no biquad is named {', '.join(unknown)}")
    return tuple(entry for entry in TOPOLOGY if entry[0] not in {f"{name}_2" for name in damped})
INDEX = {name: index for index, name in enumerate(NODES)}


class ModelError(ValueError):
    """Raised when the model can't give the figure asked for."""


def interpolate(values, code):
    """Value at a code that may be fractional, extended along the end steps beyond 0 and 31."""
    values = np.asarray(values, dtype=float)
    last = len(values) - 1
    if code <= 0:
        return float(values[0] + code * (values[1] - values[0]))
    if code >= last:
        return float(values[last] + (code - last) * (values[last] - values[last - 1]))
    low = int(math.floor(code))
    fraction = code - low
    return float(values[low] + fraction * (values[low + 1] - values[low]))


@dataclass(frozen=True)
class Bank:
    """Capacitance and switch loss of one node's bank at every code."""
    capacitance: tuple
    loss: tuple = ()
    reference_hz: float = 10e6

    def at(self, code):
        return interpolate(self.capacitance, code)

    def loss_at(self, code):
        return interpolate(self.loss, code) if self.loss else 0.0

    @property
    def fixed(self):
        return self.capacitance[0]

    def steps(self):
        return np.diff(self.capacitance)


@dataclass(frozen=True)
class Node:
    """A node's passive load: its bank, plus padding, wire loads, a damping resistor and what else sits on it."""
    bank: Bank
    extra_c: float = 0.0
    extra_g: float = 0.0
    scale: float = 1.0
    damping_s: float = 0.0

    def capacitance(self, code):
        return (self.bank.at(code) + self.extra_c) * self.scale

    def admittance(self, s, code):
        # Switch and follower losses rise as the square of frequency, as in a series RC.
        s = np.asarray(s, dtype=complex)
        ratio = (np.abs(s) / (2 * math.pi * self.bank.reference_hz)) ** 2
        return s * self.capacitance(code) + (self.bank.loss_at(code) + self.extra_g) * ratio + self.damping_s


@dataclass(frozen=True)
class Buffer:
    gain: float = 1.0
    pole_hz: float = math.inf

    def transfer(self, s):
        s = np.asarray(s, dtype=complex)
        if math.isinf(self.pole_hz):
            return self.gain * np.ones_like(s)
        return self.gain / (1 + s / (2 * math.pi * self.pole_hz))


@dataclass(frozen=True)
class Filter:
    cells: dict
    nodes: dict
    buffer: Buffer = field(default_factory=Buffer)
    source_ohm: float = 0.0
    topology: tuple = TOPOLOGY

    def __post_init__(self):
        missing = [entry[0] for entry in self.topology if entry[0] not in self.cells]
        missing += [name for name in NODES[1:] if name not in self.nodes]
        if missing:
            raise ModelError(f"the filter lacks {', '.join(missing)}")

    def matrix(self, s, code):
        """Nodal admittance matrix for each s, with the source as a conductance on the input node."""
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        size = len(NODES)
        matrix = np.zeros((len(s), size, size), dtype=complex)
        for name in NODES[1:]:
            matrix[:, INDEX[name], INDEX[name]] += self.nodes[name].admittance(s, code)
        for name, source, sign_in, sink, sign_out in self.topology:
            cell = self.cells[name]
            a, b, sign = INDEX[source], INDEX[sink], sign_in * sign_out
            matrix[:, b, b] += cell.output_admittance(s)
            matrix[:, b, a] -= sign * cell.transconductance(s)
            matrix[:, a, a] += cell.input_admittance(s)
        if self.source_ohm > 0:
            matrix[:, 0, 0] += 1 / (2 * self.source_ohm)
        else:
            matrix[:, 0, :] = 0
            matrix[:, 0, 0] = 1
        return matrix

    @property
    def has_common_mode(self):
        """True where every cell carries its common-mode half-circuit; a filter with only some of them can't solve it."""
        present = [self.cells[entry[0]].common_mode is not None for entry in self.topology]
        if any(present) and not all(present):
            raise ModelError("only some of the cells carry a common-mode half-circuit")
        return all(present)

    def common_mode_matrix(self, s, code, loop=True):
        """Nodal matrix of the common-mode half-circuit, per side, for each s.

        Every passive on a node is taken to sit from each side to ground, so it counts twice
        its differential value, and a damping resistor across the node not at all. The source
        resistance holds the input's common mode. Without the loop, each cell's CMFB
        conductance at rest is taken out of its output admittance, for a caller that adds
        the conductance as it varies with the swing.
        """
        s = np.atleast_1d(np.asarray(s, dtype=complex))
        size = len(NODES)
        matrix = np.zeros((len(s), size, size), dtype=complex)
        for name in NODES[1:]:
            node = self.nodes[name]
            matrix[:, INDEX[name], INDEX[name]] += 2 * (node.admittance(s, code) - node.damping_s)
        for name, source, _, sink, _ in self.topology:
            common_mode = self.cells[name].common_mode
            a, b = INDEX[source], INDEX[sink]
            matrix[:, b, b] += common_mode.output_admittance_at(s)
            if not loop:
                matrix[:, b, b] -= float(common_mode.conductance(0.0))
            matrix[:, b, a] -= common_mode.transconductance_at(s)
            matrix[:, a, a] += common_mode.input_admittance_at(s)
        if self.source_ohm > 0:
            matrix[:, 0, 0] += 1 / self.source_ohm
        else:
            matrix[:, 0, :] = 0
            matrix[:, 0, 0] = 1
        return matrix

    def solve_common_mode(self, frequency, code, currents):
        """Common-mode node voltages for common-mode currents injected per side, one column per node."""
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        return np.linalg.solve(self.common_mode_matrix(s, code), currents[..., None])[..., 0]

    def solve(self, frequency, code, currents):
        """Node voltages for injected currents, one column of `currents` per node."""
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        voltages = np.linalg.solve(self.matrix(s, code), currents[..., None])[..., 0]
        return voltages

    def node_voltages(self, frequency, code, amplitude=1.0):
        """Node voltages for a differential source of the given amplitude behind the source resistance."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        drive = np.zeros((len(frequency), len(NODES)), dtype=complex)
        drive[:, 0] = amplitude / (2 * self.source_ohm) if self.source_ohm > 0 else amplitude
        return self.solve(frequency, code, drive)

    def output(self, frequency, voltages):
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        return voltages[:, INDEX[OUTPUT]] * self.buffer.transfer(s)

    def response(self, frequency, code):
        """Output over the source voltage."""
        return self.output(frequency, self.node_voltages(frequency, code))

    def injected(self, frequency, code, node, current):
        """Output for a differential current injected into one node, with the source at rest."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        drive = np.zeros((len(frequency), len(NODES)), dtype=complex)
        drive[:, INDEX[node]] = current
        return self.output(frequency, self.solve(frequency, code, drive))

    def cell_inputs(self, voltages):
        """Differential input voltage of every cell, by name."""
        return {name: sign * voltages[:, INDEX[source]] for name, source, sign, _, _ in self.topology}

    def gain_db(self, frequency, code):
        return 20 * np.log10(np.abs(self.response(frequency, code)))

    def f3db(self, code, low_hz=1e4, search=(1e5, 1e9)):
        """Frequency where the gain falls 3.01 dB below its value at low_hz."""
        target = self.gain_db(low_hz, code)[0] - 10 * math.log10(2)

        def below(frequency):
            return self.gain_db(frequency, code)[0] - target

        low, high = search
        if below(low) <= 0:
            raise ModelError(f"the gain at code {code} is already 3 dB down at {low:g} Hz")
        grid = np.geomspace(low, high, 61)
        gains = self.gain_db(grid, code) - target
        crossed = np.nonzero(gains <= 0)[0]
        if len(crossed) == 0:
            raise ModelError(f"the gain at code {code} never falls 3 dB below {high:g} Hz")
        k = crossed[0]
        return brentq(below, grid[k - 1], grid[k], xtol=1e-3, rtol=1e-10)

    def group_delay(self, frequency, code):
        """Group delay at each frequency, from the phase of the response about it."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        step = frequency * 1e-4
        upper = self.response(frequency + step, code)
        lower = self.response(frequency - step, code)
        turn = np.angle(upper / lower)
        return -turn / (2 * math.pi * 2 * step)

    def node_capacitance(self, node, code):
        """Everything on a node: the passives and the capacitances of the cells that touch it."""
        total = self.nodes[node].capacitance(code)
        for name, source, _, sink, _ in self.topology:
            if source == node:
                total += self.cells[name].cin
            if sink == node:
                total += self.cells[name].cout
        return total

    def with_cells(self, factors):
        """A copy with each cell's Gm scaled by its factor."""
        return replace(self, cells={name: self.cells[name].scaled(factors.get(name, 1.0)) for name in self.cells})

    def with_node_scales(self, scales):
        return replace(self, nodes={name: replace(node, scale=node.scale * scales.get(name, 1.0))
                                    for name, node in self.nodes.items()})


# Normalised prototype: (w0, Q) of each biquad for a -3 dB frequency of 1 rad/s
PROTOTYPE = ((1.0752, 0.5573), (1.5865, 1.0652))


def ideal_filter(f3db_hz=10e6, gm=250e-6):
    """The prototype with ideal integrators and bare node capacitors, every Gm equal."""
    nodes = {}
    for (w0, quality), (first, second) in zip(PROTOTYPE, (("c1a", "c2a"), ("c1b", "c2b"))):
        omega = w0 * 2 * math.pi * f3db_hz
        nodes[first] = Node(Bank((gm * quality / omega,) * 2))
        nodes[second] = Node(Bank((gm / (omega * quality),) * 2))
    return Filter(cells={name: cells.ideal(gm) for name in CELL_NAMES}, nodes=nodes)
