"""Layout picture of the drawn core"""

import os
import sys

import klayout.lay as lay

WIDTH = 700
HEIGHT = 700
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44)}


def main(gds, png):
    # load the GDS with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                              "tech", "sky130A.lyp")
    view.load_layer_props(properties)

    # show wells, diffusion, poly and metals only
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print("layout_image: wrote %s from %s" % (png, gds))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_image.py CORE.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
