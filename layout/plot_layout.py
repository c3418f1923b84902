#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_layout.py  PNG view of the drawn bandgap core
# ----------------------------------------------------------------------------
# Run with $PYTHON_EXE, which has the klayout module, after make layout:
#   $PYTHON_EXE layout/plot_layout.py build/layout/bg_core.gds doc/bg_core_layout.png
import sys

import klayout.lay as lay

LAYERS = "/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(LAYERS)
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
