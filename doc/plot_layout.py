"""Layout figure of the drawn gm_cell, from the GDS that make layout writes."""
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "build" / "layout" / "gm_cell.gds"
TARGET = ROOT / "doc" / "figures" / "gm_cell_layout.png"

# Layers shown, bottom first: (layer, datatype, colour, name)
LAYERS = [
    (64, 18, 0xc0c0ff, "dnwell"),
    (64, 20, 0x9fc5e8, "nwell"),
    (65, 20, 0x38a838, "diff"),
    (66, 20, 0xd03030, "poly"),
    (67, 20, 0x8060c0, "li"),
    (68, 20, 0x3070f0, "met1"),
    (69, 20, 0xe0a000, "met2"),
    (70, 20, 0x20b0b0, "met3"),
    (71, 20, 0xc040c0, "met4"),
    (89, 44, 0x606060, "capm"),
]


def main():
    if not SOURCE.exists():
        sys.exit(f"plot_layout: {SOURCE.relative_to(ROOT)} is missing; run make layout first")
    print(f"plot_layout: reading {SOURCE.relative_to(ROOT)}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(SOURCE), False)
    view.max_hier()
    for layer, datatype, colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 5
        view.insert_layer(view.end_layers(), properties)
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(2, 2))
    width = 1800
    height = int(width * (box.height() + 4) / (box.width() + 4)) + 1
    TARGET.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(TARGET), width, height)
    print(f"plot_layout: wrote {TARGET.relative_to(ROOT)} ({TARGET.stat().st_size // 1024} kB, {width} x {height})")


if __name__ == "__main__":
    main()
