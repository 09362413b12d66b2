#!/usr/bin/env python3
"""Picture of a built GDS in the kit's layer colours (run with $PYTHON_EXE)."""
import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                   "klayout", "tech", "sg13g2.lyp")
# drawn layers worth seeing from above; fill, pins and markers stay hidden
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (134, 0), (8, 25), (10, 25), (134, 25)}


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    bbox = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * bbox.height() / bbox.width())
    view.save_image(png, width, height)
    print("wrote %s (%d x %d)" % (png, width, height))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
