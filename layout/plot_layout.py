import os
import sys

import klayout.lay as lay

# plot_layout.py CELL.gds OUT.png, in the kit's layer colours
WIDTH = 1400

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()

# the image takes the cell's own proportions, within 240 and 760 pixels of height
box = view.active_cellview().cell.dbbox()
height = int(min(760, max(240, WIDTH * box.height() / box.width() * 1.1)))
view.save_image(png, WIDTH, height)
