import os
import sys

import klayout.lay as lay

# Writes a PNG of the drawn pair. The picture is generated; rerun this script
# (make layout-plot) after the layout changes, never edit the image.

SHOWN = ["64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"]


def plot(gds, png, width=1200, height=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        source = layer.source.split("@")[0]
        layer.visible = source in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py INPUT.gds OUTPUT.png")
    plot(sys.argv[1], sys.argv[2])
