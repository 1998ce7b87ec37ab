"""Phase margins from two-injection loop-gain runs."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# common-mode loops, figure and file
COMMON_MODE = {
    "cmfb_biquad1_node1_pm_deg": "cmfb_biquad1_node1.txt",
    "cmfb_biquad2_node1_pm_deg": "cmfb_biquad2_node1.txt",
    "cmfb_biquad1_node2_pm_deg": "cmfb_biquad1_node2.txt",
    "cmfb_biquad2_node2_pm_deg": "cmfb_biquad2_node2.txt",
    "cmfb_replica_pm_deg": "cmfb_replica.txt",
    "cmfb_replica_reset_pm_deg": "cmfb_replica_reset.txt",
    "cmfb_replica_hold_pm_deg": "cmfb_replica_hold.txt",
}
FOLLOWER = "follower.txt"


def combine(voltage, current):
    """Loop gain from the voltage and current injection results (Middlebrook)."""
    return (voltage * current - 1) / (voltage + current + 2)


def phase_margin(frequency, loop):
    """180 degrees plus the phase of the loop gain where its magnitude first falls through 1."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop)
    if frequency.ndim != 1 or frequency.shape != loop.shape or len(frequency) < 3:
        raise measure.MeasureError("frequency and loop gain must be equal 1-D arrays of three points or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(loop)):
        raise measure.MeasureError("frequencies must rise and the loop gain must be finite")
    gain = np.abs(loop)
    if gain[0] <= 1:
        raise measure.MeasureError("the loop gain is below 1 at the lowest frequency")
    below = np.nonzero(gain <= 1)[0]
    if len(below) == 0:
        raise measure.MeasureError("the loop gain never falls through 1")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_gain = np.log10(gain[k - 1:k + 1])
    fraction = log_gain[0] / (log_gain[0] - log_gain[1])
    at_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180 + at_unity


def worst(margins):
    """Name and value of the smallest margin."""
    if not margins:
        raise measure.MeasureError("no loop to judge")
    name = min(margins, key=margins.get)
    return name, margins[name]


def read_loop(path):
    table = measure.read_columns(path, 8)
    frequency = table[:, 0]
    voltage = table[:, 1] + 1j * table[:, 3]
    current = table[:, 5] + 1j * table[:, 7]
    return frequency, combine(voltage, current)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading loop gains in {folder}", file=sys.stderr)
    margins = {}
    for figure, name in COMMON_MODE.items():
        margins[figure] = phase_margin(*read_loop(folder / name))
    follower = phase_margin(*read_loop(folder / FOLLOWER))

    # print every loop, then the worst common-mode loop
    for figure, margin in margins.items():
        print(f"{figure} = {margin:.3f}")
    name, margin = worst(margins)
    print(f"worst common-mode loop: {name}", file=sys.stderr)
    print(f"cmfb_pm_deg = {margin:.3f}")
    print(f"follower_pm_deg = {follower:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"loopgain: {error}")
