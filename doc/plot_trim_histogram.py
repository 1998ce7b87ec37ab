#!/usr/bin/env python3
"""Plot the trimmed -3 dB frequency of the model's dies at each corner."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LIMITS_MHZ = (9.5, 10.5)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_trim_histogram.py YIELD.json OUTPUT.png")
    source, target = Path(argv[1]), Path(argv[2])
    print(f"plotting {source}")
    try:
        corners = json.loads(source.read_text())["corners"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        sys.exit(f"plot_trim_histogram: {source}: {error}")
    if not corners:
        sys.exit(f"plot_trim_histogram: {source} holds no corner")

    # Share the bins between the corners
    every = np.concatenate([np.array(corner["f3db_hz"]) / 1e6 for corner in corners])
    bins = np.linspace(min(every.min(), LIMITS_MHZ[0] - 0.2), max(every.max(), LIMITS_MHZ[1] + 0.2), 61)

    figure, axes = plt.subplots(len(corners), 1, figsize=(6, 1.6 * len(corners) + 0.6), sharex=True)
    for axis, corner in zip(np.atleast_1d(axes), corners):
        values = np.array(corner["f3db_hz"]) / 1e6
        axis.hist(values, bins=bins, color="tab:blue")
        for limit in LIMITS_MHZ:
            axis.axvline(limit, color="tab:red", linestyle="--", linewidth=1)
        axis.set_ylabel("dies")
        axis.set_title(f"{corner['corner']}: {corner['inside_pct']:.1f}% within 9.5 to 10.5 MHz, "
                       f"codes {min(corner['codes'])} to {max(corner['codes'])}", fontsize=9)
    np.atleast_1d(axes)[-1].set_xlabel("trimmed -3 dB frequency (MHz), model")
    figure.tight_layout()
    figure.savefig(target, dpi=120)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
