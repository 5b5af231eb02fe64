# Layout picture
#
# Run as: klayout -zz -r scripts/layout_png.py -rd gds=build/layout/interp.gds -rd png=doc/img/interp_layout.png
# The kit's layer properties give the colours; the picture is the whole top cell, every level shown.

import os
import sys

import pya

WIDTH = 1200
HEIGHT = 900


def main():
    gds = globals().get("gds")
    png = globals().get("png")
    if not gds or not png:
        sys.exit("layout_png: give -rd gds=FILE -rd png=FILE")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: {gds} is missing")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # Load the layout with the kit's colours
    view = pya.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    else:
        print(f"layout_png: no layer properties at {properties}, default colours used")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Write the picture
    view.save_image(png, WIDTH, HEIGHT)
    print(f"layout_png: wrote {png} from {gds}")


main()
