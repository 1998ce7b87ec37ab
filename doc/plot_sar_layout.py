"""Layout figure of the routed SAR"""
import sys
from pathlib import Path

import klayout.lay as lay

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
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(str(source), False)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name == "boundary" else 5
        view.insert_layer(view.end_layers(), properties)
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1, 1))
    width = 900
    height = int(width * (box.height() + 2) / (box.width() + 2)) + 1
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(TARGET), width, height)
    print(f"plot_sar_layout: wrote {TARGET.relative_to(ROOT)} ({TARGET.stat().st_size // 1024} kB, {width} x {height}, "
          f"die {box.width():.2f} x {box.height():.2f} um)")


if __name__ == "__main__":
    main()
