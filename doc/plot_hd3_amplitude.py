#!/usr/bin/env python3
"""Plot the model's HD3 and IM3 against amplitude, with the transistor benches' figures."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

BENCH_VPP = 0.5
BENCH_TONE_VPP = 0.25


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: plot_hd3_amplitude.py LINEARITY.json OUTPUT.png")
    source, target = Path(argv[1]), Path(argv[2])
    print(f"plotting {source}")
    try:
        record = json.loads(source.read_text())
        hd3_vpp, hd3 = record["hd3_vpp"], record["hd3_dbc"]
        tone_vpp, im3 = record["im3_tone_vpp"], record["im3_dbc"]
        transistor = record["transistor"]
    except (OSError, json.JSONDecodeError, KeyError) as error:
        sys.exit(f"plot_hd3_amplitude: {source}: {error}")

    figure, axis = plt.subplots(figsize=(6, 4))
    axis.plot(hd3_vpp, hd3, "o-", color="tab:blue", label="HD3, model (1 MHz)")
    axis.plot([2 * vpp for vpp in tone_vpp], im3, "s-", color="tab:green",
              label="IM3, model (4.5 and 5.5 MHz, each tone half)")
    axis.plot([BENCH_VPP], [transistor["hd3_dbc"]], "D", color="tab:blue", markerfacecolor="none", markersize=9,
              label="HD3, transistors")
    axis.plot([2 * BENCH_TONE_VPP], [transistor["im3_dbc"]], "D", color="tab:green", markerfacecolor="none",
              markersize=9, label="IM3, transistors")
    axis.axhline(-42, color="tab:red", linestyle="--", linewidth=1, label="HD3 limit")
    axis.set_xlabel("input, differential peak to peak (V)")
    axis.set_ylabel("dBc")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(target, dpi=120)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(sys.argv)
