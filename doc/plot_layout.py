#!/usr/bin/env python3
# ============================================================================
# plot_layout.py   picture of a drawn cell from its GDS
# ============================================================================
# Run with $PYTHON_EXE, whose Python has the klayout module:
#   $PYTHON_EXE doc/plot_layout.py build/layout/cicada_core.gds doc/plots/cicada_core.png

import os
import sys

import klayout.db as db
import klayout.lay as lay

HEIGHT = 900

# Layers drawn, the rest (implants, markers, text) hidden
SHOWN = {(65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20),
         (89, 44), (97, 44), (64, 20), (64, 16), (94, 20), (95, 20)}


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: plot_layout.py GDS PNG")
    gds, png = arguments
    if not os.path.isfile(gds):
        sys.exit(f"plot_layout.py: no layout {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    box = view.cellview(0).layout().top_cell().dbbox()
    width = round(HEIGHT * box.width() / box.height())

    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, width, HEIGHT)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1:])
