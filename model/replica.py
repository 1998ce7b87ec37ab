"""Replica integrator, comparator threshold and SAR search."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq, least_squares

from .network import ModelError, interpolate

BITS = 5
CODES = 2 ** BITS


@dataclass(frozen=True)
class Replica:
    """One cell integrating vin into two banks for one window, chopped at mid-window.

    swing = Gm (T - loss) vin / C(code), reduced by the droop through go, plus the
    offset left after chopping. `loss` is the part of the window that the switches
    take (their delay, the tap dips and the charge at the swap). With `half` the
    rounding step's trial capacitor, one bank unit, is added: half a step of the
    two banks.
    """
    gm: float
    go: float
    bank: tuple
    window: float
    vin: float
    extra_c: float = 0.0
    loss: float = 0.0
    banks: int = 2
    bank_scale: float = 1.0
    offset_swing: float = 0.0

    @property
    def half_unit(self):
        """Half a step of the replica's banks, as their mean step over the codes."""
        return 0.5 * self.banks * (self.bank[-1] - self.bank[0]) / (len(self.bank) - 1) * self.bank_scale

    def capacitance(self, code, half=False):
        capacitance = self.banks * interpolate(self.bank, code) * self.bank_scale + self.extra_c
        return capacitance + self.half_unit if half else capacitance

    def swing(self, code, half=False):
        capacitance = self.capacitance(code, half)
        leak = self.go * self.window / capacitance
        droop = 1.0 if leak == 0 else -math.expm1(-leak) / leak
        return self.gm * (self.window - self.loss) * self.vin / capacitance * droop + self.offset_swing


def fit(codes, swings, gm, go, bank, window, vin, banks=2):
    """Fit the replica's extra capacitance and window loss to simulated swings.

    Returns the fitted Replica and the worst relative error over the codes given.
    """
    codes = np.asarray(codes, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if len(codes) < 3 or codes.shape != swings.shape:
        raise ModelError("the replica fit needs three codes or more, each with its swing")

    def model(values):
        return replace(Replica(gm, go, tuple(bank), window, vin, banks=banks),
                       extra_c=values[0] * 1e-12, loss=values[1] * 1e-9)

    def residual(values):
        replica = model(values)
        return np.array([replica.swing(code) for code in codes]) / swings - 1

    result = least_squares(residual, [0.1, 1.0])
    if not result.success:
        raise ModelError(f"the replica fit failed: {result.message}")
    replica = model(result.x)
    return replica, float(np.max(np.abs(residual(result.x))))


def sar_search(decide, bits=BITS):
    """MSB-first search, then one rounding comparison.

    Each trial bit is kept while decide(trial code, False) is true. The code found is
    then raised by one, short of the last code, if decide(code, True) is still true,
    True standing for the half unit added to the replica.
    """
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if decide(trial, False):
            code = trial
    if decide(code, True) and code < (1 << bits) - 1:
        code += 1
    return code


def trim_code(replica, threshold, comparator_offset=0.0):
    """Code that the calibration ends on: the one nearest the crossing of the swing and the threshold."""
    return sar_search(lambda code, half: replica.swing(code, half) > threshold + comparator_offset)


def continuous_code(replica, threshold, comparator_offset=0.0):
    """Fractional code where the swing equals the threshold, extended beyond 0 and 31."""
    def excess(code):
        return replica.swing(code) - threshold - comparator_offset

    # Half the range below code 0 keeps the extended bank positive.
    low, high = -CODES // 2, 2 * CODES
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("the replica swing never crosses the threshold")
    return brentq(excess, low, high, xtol=1e-6)
