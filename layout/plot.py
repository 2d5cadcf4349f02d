"""Generates doc/layout.png, a picture of the drawn gj_core, from its GDS."""

import os
import sys

import klayout.lay as lay

WIDTH = 2000                # pixels across the array
LAYERS = "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.environ["PDK_ROOT"] + LAYERS)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width()) + 1
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(*sys.argv[1:3])
