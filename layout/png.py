import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 2000
HEIGHT = 720
# drawing layers worth seeing at this scale; text, marker and pin layers are left out
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def main(gds, png):
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.has_children() or (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.zoom_fit()
    view.save_image_with_options(png, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    box = view.cellview(index).layout().top_cell().dbbox()
    print(f"{png}: {box.width():.2f} um by {box.height():.2f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
