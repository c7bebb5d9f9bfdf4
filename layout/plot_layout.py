#!/usr/bin/env python3
"""Picture of a layout for the docs: plot_layout.py GDS PNG, with the kit's layer colours."""

import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main()
