#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"{png}: {width} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds IMAGE.png")
    main(*sys.argv[1:])
