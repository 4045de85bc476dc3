"""PNG picture of a drawn cell for the datasheet, with the kit's layer colours."""

import os
import sys

import pya

WIDTH = 900
HEIGHT = 700


def plot(gds, png, layer_properties):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(layer_properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


def main(gds, png):
    layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(gds) or not png:
        sys.exit(f"layout/plot.py: no layout {gds!r} or no picture named")
    plot(gds, png, layer_properties)
    print(f"{png}: from {gds}")


# one cell a run, since a second view in the same batch run crashed KLayout 0.30:
# klayout -zz -r layout/plot.py -rd gds=CELL.gds -rd png=CELL.png
main(globals().get("gds", ""), globals().get("png", ""))
