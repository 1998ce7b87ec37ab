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
    take (their delay, the tap dips and the charge at the swap).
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

    def capacitance(self, code):
        return self.banks * interpolate(self.bank, code) * self.bank_scale + self.extra_c

    def swing(self, code):
        capacitance = self.capacitance(code)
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
    """MSB-first search that keeps each trial bit for which decide(trial code) is true."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if decide(trial):
            code = trial
    return code


def trim_code(replica, threshold, comparator_offset=0.0):
    """Code that the calibration ends on: the last one whose swing still exceeds the threshold."""
    return sar_search(lambda code: replica.swing(code) > threshold + comparator_offset)


def continuous_code(replica, threshold, comparator_offset=0.0):
    """Fractional code where the swing equals the threshold, extended beyond 0 and 31."""
    def excess(code):
        return replica.swing(code) - threshold - comparator_offset

    # Half the range below code 0 keeps the extended bank positive.
    low, high = -CODES // 2, 2 * CODES
    if excess(low) <= 0 or excess(high) >= 0:
        raise ModelError("the replica swing never crosses the threshold")
    return brentq(excess, low, high, xtol=1e-6)
