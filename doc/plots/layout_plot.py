# DTC layout plot
# Usage: $PYTHON_EXE doc/plots/layout_plot.py build/layout/dtc.gds doc/plots/dtc_layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Draw every level of the hierarchy with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()

# Report the area that the caption quotes
layout = db.Layout()
layout.read(gds)
box = layout.top_cell().dbbox()
print(f"layout_plot: {box.width():.1f} um x {box.height():.1f} um, {box.width() * box.height():.0f} um2")

width = 1200
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"layout_plot: wrote {png}")
