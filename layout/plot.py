# ----------------------------------------------------------------------------
# plot.py   PNG of a drawn cell for the datasheet
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
longest = int(sys.argv[3]) if len(sys.argv) > 3 else 800

# kit colours, with implants, blocks and markers hidden for legibility
hidden = {(14, 0), (7, 0), (28, 0), (44, 0), (111, 0), (189, 4), (31, 0), (52, 0), (128, 0)}

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype not in (0,):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
scale = longest / max(box.width(), box.height())
width = max(100, int(box.width() * scale))
height = max(100, int(box.height() * scale))
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
