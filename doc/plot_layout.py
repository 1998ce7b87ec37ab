"""Layout figures of the drawn cells, from the GDS that make layout writes."""
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("gm_cell", "comparator")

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


def draw(source, target, layers, width, margin, plain=False):
    """Write a PNG of the top cell of a GDS with the given layers, and return its die box."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    if plain:
        view.set_config("text-visible", "false")
        view.set_config("cell-box-visible", "false")
    view.load_layout(str(source), False)
    view.max_hier()
    if plain:
        view.clear_layers()
    for layer, datatype, colour, name in layers:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 1 if name == "boundary" else 5
        view.insert_layer(view.end_layers(), properties)
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(margin, margin))
    height = int(width * (box.height() + 2 * margin) / (box.width() + 2 * margin)) + 1
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)
    print(f"wrote {target.relative_to(ROOT)} ({target.stat().st_size // 1024} kB, {width} x {height})")
    return box


def main(cells):
    for cell in cells:
        if cell not in CELLS:
            sys.exit(f"plot_layout: {cell} is not a drawn cell ({', '.join(CELLS)})")
        source = ROOT / "build" / "layout" / f"{cell}.gds"
        if not source.exists():
            sys.exit(f"plot_layout: {source.relative_to(ROOT)} is missing; run make layout first")
        print(f"plot_layout: reading {source.relative_to(ROOT)}")
        draw(source, ROOT / "doc" / "figures" / f"{cell}_layout.png", LAYERS, 1800, 2)


if __name__ == "__main__":
    main(sys.argv[1:] or CELLS)
