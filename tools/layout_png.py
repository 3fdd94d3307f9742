"""Render a drawn cell's GDS to a small PNG for the documents."""

import os
import sys

import klayout.lay as lay


def render(gds_path, png_path, width=640, height=480):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds CELL.png")
    render(sys.argv[1], sys.argv[2])
