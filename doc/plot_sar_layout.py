"""Layout figure of the routed SAR"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from plot_layout import draw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "flow" / "results" / "sky130hd" / "sar_cal" / "base" / "6_final.gds"
TARGET = ROOT / "doc" / "figures" / "sar_layout.png"

# Layers shown, bottom first: (layer, datatype, colour, name)
LAYERS = [
    (235, 4, 0xa0a0a0, "boundary"),
    (67, 20, 0x8060c0, "li1"),
    (68, 20, 0x3070f0, "met1"),
    (69, 20, 0xe0a000, "met2"),
    (70, 20, 0x20b0b0, "met3"),
    (71, 20, 0xc040c0, "met4"),
    (72, 20, 0x606060, "met5"),
]


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else SOURCE
    if not source.exists():
        sys.exit(f"plot_sar_layout: {source} is missing; run make sar_flow first")
    print(f"plot_sar_layout: reading {source}")
    box = draw(source, TARGET, LAYERS, 900, 1, plain=True)
    print(f"plot_sar_layout: die {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
