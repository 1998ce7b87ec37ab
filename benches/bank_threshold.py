"""Comparator threshold on the replica bank at three codes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

COLUMNS = ("strobe", "comp", "p", "n", "refp", "refn")

# strobe timing of the deck
FIRST_STROBE_S = 200e-9
PERIOD_S = 200e-9
STROBES_PER_CODE = 24
CODES = (0, 12, 31)
BANK_READ_S = 20e-9
TAP_READ_S = -0.5e-9
DECISION_READ_S = 60e-9


def read(path):
    """Time and each saved node of the deck's wrdata table."""
    table = measure.read_columns(path, 2 * len(COLUMNS))
    return table[:, 0], {name: table[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def decisions(time, waves, block):
    """Bank less threshold and the decision, for the near-threshold strobes of one code."""
    middle = waves["strobe"].max() / 2
    at = lambda name, moment: float(np.interp(moment, time, waves[name]))  # noqa: E731
    found = []
    for index in range(1, STROBES_PER_CODE, 2):
        edge = FIRST_STROBE_S + (block * STROBES_PER_CODE + index) * PERIOD_S
        if edge + DECISION_READ_S > time[-1]:
            raise measure.MeasureError(f"the record ends before the strobe at {edge * 1e9:.0f} ns")
        bank = at("p", edge + BANK_READ_S) - at("n", edge + BANK_READ_S)
        threshold = at("refp", edge + TAP_READ_S) - at("refn", edge + TAP_READ_S)
        found.append(((bank - threshold) * 1e3, at("comp", edge + DECISION_READ_S) > middle))
    return found


def trip_mv(found):
    """Midpoint between the highest input decided low and the lowest decided high."""
    lows = [value for value, high in found if not high]
    highs = [value for value, high in found if high]
    if not lows or not highs:
        raise measure.MeasureError("the decisions do not bracket the threshold")
    if max(lows) > min(highs):
        raise measure.MeasureError(f"decisions not monotonic: low at {max(lows):+.2f} mV, high at {min(highs):+.2f} mV")
    return (max(lows) + min(highs)) / 2, min(highs) - max(lows)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading the comparator_bank waveforms in {folder}", file=sys.stderr)
    time, waves = read(folder / "comparator_bank.txt")
    worst = 0.0
    for block, code in enumerate(CODES):
        trip, bracket = trip_mv(decisions(time, waves, block))
        print(f"bank_threshold: code {code} trips within {bracket:.2f} mV", file=sys.stderr)
        print(f"trip_code{code}_mv = {trip:.3f}")
        worst = max(worst, abs(trip))
    print(f"trip_worst_mv = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"bank_threshold: {error}")
