"""Draws doc/wardref_layout.png from the drawn reference's GDS. Run with $PYTHON_EXE (KLayout's module) from the
project's root after make layout: $PYTHON_EXE doc/layout_png.py build/layout/wardref.gds doc/wardref_layout.png
"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(120, int(width * box.height() / box.width()) + 40)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.height() * 0.05))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: doc/layout_png.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
