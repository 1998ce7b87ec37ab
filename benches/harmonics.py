"""Distortion figures from the waveforms that a deck wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

# mode: (file, tones, window)
MODES = {
    "hd3": ("hd3.txt", (1e6,), 2e-6),
    "hd3_8m": ("hd3_8m.txt", (8e6,), 2e-6),
    "im3": ("im3.txt", (4.5e6, 5.5e6), 2e-6),
    "cell_vs_plain": (None, (5e6,), 1e-6),
}


def waveform(folder, name):
    table = measure.read_columns(folder / name, 2)
    return table[:, 0], table[:, 1]


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        sys.exit(f"usage: harmonics.py {'|'.join(MODES)}")
    mode = argv[1]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    name, tones, window = MODES[mode]
    print(f"reading {mode} waveforms in {folder}", file=sys.stderr)

    if mode in ("hd3", "hd3_8m"):
        print(f"{mode}_dbc = {measure.hd3_dbc(*waveform(folder, name), tones[0], window):.2f}")
    elif mode == "im3":
        print(f"im3_dbc = {measure.im3_dbc(*waveform(folder, name), *tones, window):.2f}")
    else:
        cell = measure.hd3_dbc(*waveform(folder, "cell.txt"), tones[0], window)
        plain = measure.hd3_dbc(*waveform(folder, "plain.txt"), tones[0], window)
        print(f"hd3_cell_dbc = {cell:.2f}")
        print(f"hd3_plain_dbc = {plain:.2f}")
        print(f"hd3_gain_db = {plain - cell:.2f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (measure.MeasureError, OSError) as error:
        sys.exit(f"harmonics: {error}")
