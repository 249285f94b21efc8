"""Draws doc/output_stage_layout.png, the output stage layout, from its GDS."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH_PX = 1800
MARGIN_UM = 2.0


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")

    box = view.cellview(0).cell.dbbox().enlarged(MARGIN_UM, MARGIN_UM)
    view.zoom_box(box)
    height_px = round(WIDTH_PX * box.height() / box.width())
    view.save_image(png, WIDTH_PX, height_px)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
