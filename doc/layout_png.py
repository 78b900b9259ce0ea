"""Render a drawn cell's GDS into a small PNG for the documents.

Usage: $PYTHON_EXE doc/layout_png.py CELL.gds OUT.png [width_px]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# DRAWING LAYERS
# GDS layer/datatype, as the kit's layer properties name them; the rest stay hidden
SHOWN = {
    (64, 20): "nwell",
    (65, 20): "diff",
    (66, 20): "poly",
    (67, 20): "li1",
    (68, 20): "met1",
    (69, 20): "met2",
    (70, 20): "met3",
    (71, 20): "met4",
    (72, 20): "met5",
    (75, 20): "capm",
}


def render(gds, png, width):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(lyp):
        sys.exit(f"layout_png: no layer properties {lyp}")
    view.load_layer_props(lyp)
    shown = 0
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in SHOWN
        shown += node.visible
    if shown == 0:
        sys.exit("layout_png: none of the drawing layers is in the layer properties")
    box = view.cellview(0).layout().top_cell().dbbox()
    if box.empty():
        sys.exit(f"layout_png: {gds} is empty")
    height = max(120, int(width * box.height() / box.width()))
    view.max_hier()
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.strip())
    render(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) == 4 else 640)
