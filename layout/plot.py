# ================================================================
# plot.py  makes doc/bddr_layout.png from the bddr GDS
# ================================================================

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1000, 620
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
