"""Reference settling time after a supply ramp."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

OUTPUTS = 12
BAND = 0.02
LEAST_CURRENT_A = 1e-6
# the last exit from the band must leave this much of the run after it
QUIET_S = 4e-6


def last_exit(time, current, band=BAND):
    """Last time at which the current lies outside the band about its final value."""
    final = current[-1]
    outside = np.nonzero(np.abs(current / final - 1) > band)[0]
    return time[outside[-1] + 1] if len(outside) else time[0]


def settling_us(time, currents, ramp_s):
    """Time after the end of the ramp when every output has settled within the band, in us."""
    time = np.asarray(time, dtype=float)
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise measure.MeasureError("time must rise over three points or more")
    finals = [current[-1] for current in currents]
    if min(finals) < LEAST_CURRENT_A:
        raise measure.MeasureError(f"an output ends at {min(finals):.3g} A: the reference did not start")
    latest = max(last_exit(time, np.asarray(current, dtype=float)) for current in currents)
    if latest > time[-1] - QUIET_S:
        raise measure.MeasureError("no settling found before the end of the run")
    return max(latest - ramp_s, 0) * 1e6


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    ramp = os.environ.get("SIGNOFF_RAMP_S")
    if ramp is None:
        raise measure.MeasureError("SIGNOFF_RAMP_S is not set")
    print(f"reading output currents in {folder}", file=sys.stderr)
    table = measure.read_columns(folder / "currents.txt", 2 * OUTPUTS)
    # bias_ref sources each output, so the sensing sources carry it as a positive current
    currents = [table[:, 2 * k + 1] for k in range(OUTPUTS)]
    print(f"start_us = {settling_us(table[:, 0], currents, float(ramp)):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"settle: {error}")
