#!/usr/bin/env python3
"""Plot the trimmed response of the calibrate bench at every corner."""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_response  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")


def code_of(folder):
    match = re.search(r"^code = (\d+)", (folder / "command.log").read_text(), re.M)
    if not match:
        raise measure.MeasureError(f"{folder}: no trim code in command.log")
    return int(match.group(1))


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_corners.py CALIBRATE_RUN_FOLDER OUTPUT.png")
    runs, target = Path(argv[1]), Path(argv[2])
    figure, (gain_axis, delay_axis) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)

    # plot each corner's trimmed sweep
    for corner in CORNERS:
        folder = runs / corner
        print(f"plotting {folder}")
        frequency, response = plot_response.sweep(folder / "trimmed.txt")
        gain = 20 * np.log10(np.abs(response) / np.abs(response[0]))
        label = f"{corner}, code {code_of(folder)}, {measure.f3db(frequency, response) / 1e6:.2f} MHz"
        gain_axis.semilogx(frequency / 1e6, gain, label=label)
        delay_axis.semilogx(frequency / 1e6, measure.group_delay(frequency, response) * 1e9, label=corner)

    plot_response.finish(figure, gain_axis, delay_axis, target)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"plot_corners: {error}")
