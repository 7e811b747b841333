# Renders each drawn cell's GDS to a small PNG with the kit's layer colours.
# usage: klayout -zz -r tools/layout_png.py -rd gds_dir=DIR -rd png_dir=DIR -rd cells="a b"
import os
import sys
import pya

layer_props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A/libs.tech/klayout/tech/sky130A.lyp")

for cell in cells.split():
    gds = os.path.join(gds_dir, cell + ".gds")
    if not os.path.isfile(gds):
        print("layout_png: no " + gds)
        sys.exit(1)
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(layer_props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(png_dir, "layout_" + cell + ".png"), 640, 640)
    print("layout_png: " + cell)
