# ------------------------------------------------------------------
#  picture.py   small PNG of the drawn core
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH_PX = 1200
LIMIT_BYTES = 200_000

# metals and the devices' own layers; fill and marker layers are left out
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (128, 0)}


def render(source, target):
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not properties.exists():
        sys.exit(f"no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    cell = view.active_cellview().layout().top_cell().dbbox()
    height = round(WIDTH_PX * cell.height() / cell.width())
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layer, node)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(str(target), WIDTH_PX, height, 0, 0, 0, cell, False)
    size = Path(target).stat().st_size
    if size > LIMIT_BYTES:
        sys.exit(f"{target}: {size} bytes, above {LIMIT_BYTES}")
    print(f"{target}: {WIDTH_PX} x {height} px, {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds PICTURE.png")
    render(sys.argv[1], sys.argv[2])
