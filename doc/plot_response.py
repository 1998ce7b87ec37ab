#!/usr/bin/env python3
"""Plot the trimmed and untrimmed response of one calibrate run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def sweep(path):
    table = measure.read_columns(path, 4)
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def finish(figure, gain_axis, delay_axis, target):
    """Label both axes of a response plot and write it."""
    gain_axis.set_ylim(-40, 3)
    gain_axis.set_ylabel("gain (dB, from DC)")
    gain_axis.axhline(-3, color="grey", linewidth=0.5)
    gain_axis.legend(fontsize=8)
    gain_axis.grid(True, which="both", linewidth=0.3)
    delay_axis.set_xlim(0.1, 100)
    delay_axis.set_ylim(0, 80)
    delay_axis.set_xlabel("frequency (MHz)")
    delay_axis.set_ylabel("group delay (ns)")
    delay_axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"wrote {target}")


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_response.py RUN_FOLDER OUTPUT.png")
    folder, target = Path(argv[1]), Path(argv[2])
    print(f"plotting {folder}")
    figure, (gain_axis, delay_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for name, label in (("trimmed.txt", "trimmed"), ("untrimmed.txt", "middle code")):
        frequency, response = sweep(folder / name)
        gain = 20 * np.log10(np.abs(response) / np.abs(response[0]))
        gain_axis.semilogx(frequency / 1e6, gain, label=f"{label}, f3db {measure.f3db(frequency, response) / 1e6:.2f} MHz")
        delay_axis.semilogx(frequency / 1e6, measure.group_delay(frequency, response) * 1e9, label=label)
    finish(figure, gain_axis, delay_axis, target)


if __name__ == "__main__":
    main(sys.argv)
