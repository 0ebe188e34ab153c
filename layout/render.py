"""Render a layout to a small PNG with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (66, 13), (68, 44), (69, 44)}


def main(gds, png, top, width=900):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk") + "/" + os.environ.get("PDK", "sky130A")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(f"{pdk}/libs.tech/klayout/tech/sky130A.lyp")
    view.max_hier()
    cellview = view.active_cellview()
    cellview.cell = cellview.layout().cell(top)

    # show only the drawing layers that tell the structure
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.zoom_fit()
    box = cellview.layout().cell(top).dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"wrote {png} ({width} x {height} px)")


if __name__ == "__main__":
    main(*sys.argv[1:4])
