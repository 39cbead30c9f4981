# ==========================================================================
# layout_png.py       Picture of a drawn cell for the docs
# ==========================================================================

import os
import sys

import klayout.lay as lay

WIDTH  = 900
HEIGHT = 900


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)

    # layer colours of the kit
    properties = os.path.join(os.environ["PDK_ROOT"],
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds CELL.png")
    main(sys.argv[1], sys.argv[2])
