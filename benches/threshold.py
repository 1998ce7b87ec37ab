"""Comparator offset, tap error and decision time from the threshold search."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

COLUMNS = ("vdd", "strobe", "outp", "acc", "refp", "refn", "tapp", "tapn")

# strobe timing of the deck
FIRST_STROBE_S = 100e-9
PERIOD_S = 200e-9
DECISION_DELAY_S = 60e-9
LATE_DECISIONS = range(7, 15)
SEARCH_END_S = 3.0e-6
TAP_READ_S = 3.0995e-6
LOW_READ_S = 3.29e-6
PROBE_STROBE = 17
PROBE_START_S = 3.3e-6


def read(path):
    """Time and each saved node of the deck's wrdata table."""
    table = measure.read_columns(path, 2 * len(COLUMNS))
    return table[:, 0], {name: table[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}


def offset_mv(time, waves):
    """Input step held by the search when it ends, once the late decisions fall on both sides."""
    middle = waves["vdd"][0] / 2
    decisions = [np.interp(FIRST_STROBE_S + k * PERIOD_S + DECISION_DELAY_S, time, waves["outp"]) > middle
                 for k in LATE_DECISIONS]
    highs = sum(decisions)
    print(f"threshold: late decisions high {highs} low {len(decisions) - highs}", file=sys.stderr)
    if highs == 0 or highs == len(decisions):
        raise measure.MeasureError("the late decisions do not bracket the threshold")
    return float(np.interp(SEARCH_END_S, time, waves["acc"])) * 1e3


def tap_error_uv(time, waves):
    """Threshold on the comparator's reference inputs less the divider taps behind them."""
    at = lambda name: float(np.interp(TAP_READ_S, time, waves[name]))  # noqa: E731
    return ((at("refp") - at("refn")) - (at("tapp") - at("tapn"))) * 1e6


def decide_ns(time, waves):
    """Strobe to output, 1 mV above the threshold after a decision below it."""
    middle = waves["vdd"][0] / 2
    if np.interp(LOW_READ_S, time, waves["outp"]) > middle:
        raise measure.MeasureError("the decision below the threshold was not low")
    strobe = measure.crossing(time, waves["strobe"], middle, count=PROBE_STROBE)
    output = measure.crossing(time, waves["outp"], middle, after=PROBE_START_S)
    return (output - strobe) * 1e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading the comparator waveforms in {folder}", file=sys.stderr)
    time, waves = read(folder / "comparator.txt")
    print(f"offset_mv = {offset_mv(time, waves):.5f}")
    print(f"tap_error_uv = {tap_error_uv(time, waves):.3f}")
    print(f"decide_ns = {decide_ns(time, waves):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"threshold: {error}")
