# ----------------------------------------------------------------------------
# picture.py    PNG picture of a drawn cell's GDS
# ----------------------------------------------------------------------------
"""$PYTHON_EXE layout/picture.py CELL.gds CELL.png

Draws the cell with the kit's KLayout layer colours, implants and markers
hidden so that devices, metal and vias can be read.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

HIDDEN = ("nsdm", "psdm", "hvtp", "lvtn", "npc", "areaid", "boundary", "text", "pin", "label", "prBoundary")
WIDTH = 900


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # implants and markers cover the devices, so only drawn shapes show
    walk = view.begin_layers()
    while not walk.at_end():
        node = walk.current()
        if any(word.lower() in node.source.lower() or word.lower() in node.name.lower() for word in HIDDEN):
            node.visible = False
        walk.next()

    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = max(int(WIDTH * box.height() / max(box.width(), 1e-9)), 200)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip())
    picture(*sys.argv[1:])
