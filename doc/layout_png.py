# ============================================================================
# layout_png.py  Generates the layout PNGs of the drawn blocks
# ============================================================================

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Drawing layers shown, as (GDS layer, datatype)
SHOWN = {
    (64, 20),   # nwell
    (65, 20),   # diff
    (65, 44),   # tap
    (66, 20),   # poly
    (67, 20),   # li1
    (68, 20),   # met1
    (69, 20),   # met2
    (70, 20),   # met3
    (71, 20),   # met4
    (89, 44),   # capm
}

WIDTH_PX = 600


def render(cell):
    gds = ROOT / "build/layout" / f"{cell}.gds"
    png = ROOT / "doc" / f"{cell}_layout.png"
    if not gds.is_file():
        sys.exit(f"{gds} is missing, run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))

    # Solid fills with no frames keep the image small and readable.
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        shown = (properties.source_layer, properties.source_datatype) in SHOWN
        properties.visible = shown
        properties.dither_pattern = 0
        properties.frame_color = properties.fill_color
        properties.transparent = False
        view.set_layer_properties(layer, properties)
        layer.next()

    view.max_hier()
    bbox = view.active_cellview().cell.dbbox()
    height_px = max(1, round(WIDTH_PX * bbox.height() / bbox.width()))
    view.resize(WIDTH_PX, height_px)
    view.zoom_box(bbox)
    view.save_image(str(png), WIDTH_PX, height_px)
    print(f"wrote {png.relative_to(ROOT)} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: layout_png.py CELL [CELL ...]")
    for name in sys.argv[1:]:
        render(name)
