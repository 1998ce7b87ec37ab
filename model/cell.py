"""Transconductor cell as an integrator element."""

import math
from dataclasses import dataclass, field, replace
from functools import cached_property

import numpy as np
from scipy.interpolate import RectBivariateSpline, make_interp_spline
from scipy.optimize import least_squares

# Every admittance here is differential: (i_p - i_n)/2 for one volt of v_p - v_n.
# A capacitor of C from each side to ground is therefore C/2.


def follower_loop(s, frequency, quality):
    """Second-order response of the cell's follower loop, 1 at low frequency."""
    if math.isinf(frequency):
        return np.ones_like(np.asarray(s, dtype=complex))
    omega = 2 * math.pi * frequency
    s = np.asarray(s, dtype=complex)
    return 1 / (1 + s / (quality * omega) + (s / omega) ** 2)


def zero_time_constant(excess_phase_deg, frequency, follower_hz=math.inf, follower_q=0.5):
    """Time constant of the zero that leaves the given phase lag at one frequency.

    The transconductance is gm (1 - s tau) times the follower loop, so a lag
    (positive excess phase) that the loop alone does not explain needs tau > 0,
    a right-half-plane zero, and a smaller lag needs tau < 0, a lead.
    """
    omega = 2 * math.pi * frequency
    loop = float(np.angle(follower_loop(1j * omega, follower_hz, follower_q)))
    return math.tan(math.radians(excess_phase_deg) + loop) / omega


def _table(frequency, values, s):
    """A complex table at each s, interpolated in log frequency, conjugated below zero.

    Above the table the last value is held. Below it the real part is held and the
    imaginary part falls in proportion to frequency, as a capacitance's does, so DC is real.
    """
    s = np.asarray(s, dtype=complex)
    hz = np.abs(s.imag) / (2 * math.pi)
    logs = np.log(np.maximum(hz, frequency[0]))
    values = np.asarray(values, dtype=complex)
    imag = np.interp(logs, np.log(frequency), values.imag) * np.minimum(hz / frequency[0], 1.0)
    result = np.interp(logs, np.log(frequency), values.real) + 1j * imag
    return np.where(s.imag < 0, np.conj(result), result)


@dataclass(frozen=True)
class CommonMode:
    """The cell's common-mode half-circuit, per side: (i_p + i_n)/2 for one volt of (v_p + v_n)/2.

    The output admittance is the CMFB loop seen at the outputs, and the transconductance the
    output current for a common mode of the inputs. free_level is the outputs' common mode,
    less its value at rest, of the lone cell with free outputs at each pair of differential
    input and output voltages (rows by input). gm_slope_input and gm_slope_output are dGm/dVcm
    of the inputs and of the outputs. g3_slope_input and g5_slope_input are the same slopes of
    the cell's odd terms, so a common mode of the inputs moves the current by
    gm_slope_input v + g3_slope_input v^3 + g5_slope_input v^5 for each volt. loop_conductance is the CMFB loop's conductance at
    each differential output voltage of swing_output, which falls as the sense pairs steer.
    """
    frequency: tuple
    output_admittance: tuple
    input_admittance: tuple
    transconductance: tuple
    gm_slope_input: float
    gm_slope_output: float
    swing_input: tuple
    swing_output: tuple
    free_level: tuple = field(repr=False)
    loop_conductance: tuple = ()
    g3_slope_input: float = 0.0
    g5_slope_input: float = 0.0

    def output_admittance_at(self, s):
        return _table(self.frequency, self.output_admittance, s)

    def input_admittance_at(self, s):
        return _table(self.frequency, self.input_admittance, s)

    def transconductance_at(self, s):
        return _table(self.frequency, self.transconductance, s)

    @cached_property
    def _level(self):
        return RectBivariateSpline(self.swing_input, self.swing_output, np.asarray(self.free_level), kx=3, ky=3)

    def level(self, input_v, output_v):
        """Free outputs' common mode at these differential input and output voltages."""
        input_v, output_v = np.asarray(input_v, dtype=float), np.asarray(output_v, dtype=float)
        for name, values, grid in (("input", input_v, self.swing_input), ("output", output_v, self.swing_output)):
            if np.any(values < grid[0] - 1e-12) or np.any(values > grid[-1] + 1e-12):
                raise ValueError(f"a differential {name} of {np.max(np.abs(values)):.3f} V lies beyond the "
                                 f"common-mode table's {grid[0]:g} to {grid[-1]:g} V")
        return self._level.ev(input_v, output_v)

    @cached_property
    def _conductance(self):
        if not self.loop_conductance:
            return None
        return make_interp_spline(self.swing_output, self.loop_conductance, k=3)

    def conductance(self, output_v):
        """CMFB loop conductance at this differential output, the low-frequency output admittance without a table."""
        output_v = np.asarray(output_v, dtype=float)
        if self._conductance is None:
            return np.full_like(output_v, float(self.output_admittance[0].real))
        return self._conductance(output_v)

    def source(self, input_v, output_v):
        """Common-mode current that the cell pushes into its output node, which gives level() on free outputs."""
        return self.conductance(output_v) * self.level(input_v, output_v)

    def input_sensitivity(self, input_v):
        """Change of the differential output current for one volt of input common mode, at this input."""
        input_v = np.asarray(input_v, dtype=float)
        return self.gm_slope_input * input_v + self.g3_slope_input * input_v ** 3 + self.g5_slope_input * input_v ** 5

    def scaled(self, factor):
        return replace(self, gm_slope_input=self.gm_slope_input * factor,
                       gm_slope_output=self.gm_slope_output * factor, g3_slope_input=self.g3_slope_input * factor,
                       g5_slope_input=self.g5_slope_input * factor)


@dataclass(frozen=True)
class Cell:
    gm: float
    go: float = 0.0
    tau_zero: float = 0.0
    follower_hz: float = math.inf
    follower_q: float = 0.5
    cin: float = 0.0
    gin: float = 0.0
    cout: float = 0.0
    g3: float = 0.0
    g5: float = 0.0
    noise_frequency: tuple = ()
    noise_density: tuple = ()
    common_mode: CommonMode = None

    def transconductance(self, s):
        s = np.asarray(s, dtype=complex)
        return self.gm * (1 - s * self.tau_zero) * follower_loop(s, self.follower_hz, self.follower_q)

    def input_admittance(self, s):
        return self.gin + np.asarray(s, dtype=complex) * self.cin

    def output_admittance(self, s):
        return self.go + np.asarray(s, dtype=complex) * self.cout

    def dc_gain(self):
        return math.inf if self.go == 0 else self.gm / self.go

    def excess_phase_deg(self, frequency):
        """Phase lag of the transconductance at one frequency, in degrees."""
        return -math.degrees(float(np.angle(self.transconductance(2j * math.pi * frequency))))

    def noise(self, frequency):
        """Input-referred noise density (V/rtHz), interpolated in log-log and held at the ends."""
        if not self.noise_frequency:
            return np.zeros_like(np.asarray(frequency, dtype=float))
        logs = np.interp(np.log(frequency), np.log(self.noise_frequency), np.log(self.noise_density))
        return np.exp(logs)

    def scaled(self, factor):
        """The same cell with its Gm, and its odd terms and common-mode slopes with it, scaled by factor."""
        common_mode = self.common_mode.scaled(factor) if self.common_mode else None
        return replace(self, gm=self.gm * factor, g3=self.g3 * factor, g5=self.g5 * factor, common_mode=common_mode)


def ideal(gm):
    """An ideal integrator cell: Gm alone."""
    return Cell(gm=gm)


def common_mode_from_parameters(values):
    """The common-mode half-circuit of one parameter set, or None where the set has none."""
    if values is None:
        return None

    def pairs(key):
        return tuple(complex(real, imag) for real, imag in zip(values[f"{key}_real_s"], values[f"{key}_imag_s"]))

    return CommonMode(frequency=tuple(values["frequency_hz"]), output_admittance=pairs("output_admittance"),
                      input_admittance=pairs("input_admittance"), transconductance=pairs("transconductance"),
                      gm_slope_input=values["gm_slope_input_s_per_v"],
                      gm_slope_output=values["gm_slope_output_s_per_v"],
                      swing_input=tuple(values["swing_input_v"]), swing_output=tuple(values["swing_output_v"]),
                      free_level=tuple(tuple(row) for row in values["free_level_v"]),
                      loop_conductance=tuple(values["loop_conductance_s"]),
                      g3_slope_input=values["g3_slope_input_a_per_v4"],
                      g5_slope_input=values["g5_slope_input_a_per_v6"])


def from_parameters(cell, reference_hz):
    """Build the cell of one parameter set (see model.parameters)."""
    tau = zero_time_constant(cell["excess_phase_deg"], reference_hz, cell["follower_hz"], cell["follower_q"])
    return Cell(gm=cell["gm_s"], go=cell["go_s"], tau_zero=tau, follower_hz=cell["follower_hz"],
                follower_q=cell["follower_q"], cin=cell["cin_f"], gin=cell["gin_s"], cout=cell["cout_f"],
                g3=cell["g3_a_per_v3"], g5=cell["g5_a_per_v5"],
                noise_frequency=tuple(cell["noise"]["frequency_hz"]),
                noise_density=tuple(cell["noise"]["density_v_per_rthz"]),
                common_mode=common_mode_from_parameters(cell.get("common_mode")))


def fit_transconductance(frequency, y21, reference_hz, fit_to_hz):
    """Fit gm, the follower loop and the zero to a measured transconductance.

    gm is the value at the lowest frequency. The loop's frequency and Q are fitted
    to the complex response up to fit_to_hz, with the zero tied at every step to
    the excess phase at reference_hz, so that phase is met exactly.
    Returns gm, excess phase (deg), follower frequency (Hz), follower Q and the
    worst relative error of the fit.
    """
    frequency = np.asarray(frequency, dtype=float)
    y21 = np.asarray(y21, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != y21.shape or len(frequency) < 5:
        raise ValueError("frequency and y21 must be equal 1-D arrays of five points or more")
    if np.any(np.diff(frequency) <= 0) or not frequency[0] < reference_hz < frequency[-1]:
        raise ValueError("frequencies must rise and span the reference frequency")
    gm = abs(y21[0])
    unwrapped = np.unwrap(np.angle(y21))
    excess = -math.degrees(float(np.interp(reference_hz, frequency, unwrapped)))
    band = frequency <= fit_to_hz
    target = y21[band] / gm
    s = 2j * math.pi * frequency[band]

    def shape(values):
        hz, quality = values[0] * 1e6, values[1]
        tau = zero_time_constant(excess, reference_hz, hz, quality)
        return (1 - s * tau) * follower_loop(s, hz, quality)

    def residual(values):
        error = shape(values) - target
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, [100.0, 0.7], bounds=([1.0, 0.05], [1e4, 20.0]))
    if not result.success:
        raise ValueError(f"the transconductance fit failed: {result.message}")
    worst = float(np.max(np.abs(shape(result.x) - target) / np.abs(target)))
    return gm, excess, result.x[0] * 1e6, result.x[1], worst
