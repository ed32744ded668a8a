# Picture of the drawn core for the README, in the kit's KLayout colours
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Implants, wells, threshold adjust and pin layers hide the devices, so they are not shown.
HIDDEN = {(64, 20), (93, 44), (94, 20), (125, 44), (95, 20), (68, 16), (69, 16), (70, 16)}


def main(gds, png, width=1200):
    layout = db.Layout()
    layout.read(gds)
    layout.transform(db.DCplxTrans(1, 270, False, 0, 0))  # the core is tall, the picture wide
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) not in HIDDEN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = layout.top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
