"""Transconductor cell as an integrator element."""

import math
from dataclasses import dataclass, replace

import numpy as np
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
        """The same cell with its Gm, and its odd terms with it, scaled by factor."""
        return replace(self, gm=self.gm * factor, g3=self.g3 * factor, g5=self.g5 * factor)


def ideal(gm):
    """An ideal integrator cell: Gm alone."""
    return Cell(gm=gm)


def from_parameters(cell, reference_hz):
    """Build the cell of one parameter set (see model.parameters)."""
    tau = zero_time_constant(cell["excess_phase_deg"], reference_hz, cell["follower_hz"], cell["follower_q"])
    return Cell(gm=cell["gm_s"], go=cell["go_s"], tau_zero=tau, follower_hz=cell["follower_hz"],
                follower_q=cell["follower_q"], cin=cell["cin_f"], gin=cell["gin_s"], cout=cell["cout_f"],
                g3=cell["g3_a_per_v3"], g5=cell["g5_a_per_v5"],
                noise_frequency=tuple(cell["noise"]["frequency_hz"]),
                noise_density=tuple(cell["noise"]["density_v_per_rthz"]))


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
