# ------------------------------------------------------------------
# picture.py  PNG of a GDS layout with the kit's layer colours
# ------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

if len(sys.argv) not in (3, 4):
    sys.exit("usage: picture.py LAYOUT.gds PICTURE.png [PIXELS]")
gds, png = sys.argv[1:3]
pixels = float(sys.argv[3]) if len(sys.argv) == 4 else 1600.0

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# aspect ratio of the cell, 1600 pixels on the long side unless given
box = view.active_cellview().cell.dbbox()
scale = pixels / max(box.width(), box.height())
view.zoom_box(box)
view.save_image(png, int(box.width() * scale), int(box.height() * scale))
