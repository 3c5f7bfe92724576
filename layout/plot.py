"""Draws layout/tia_core.png from the built GDS: python3 layout/plot.py build/gds/tia_core.gds layout/tia_core.png"""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# image in the layout's own proportions
outline = view.cellview(0).cell.dbbox()
view.save_image(png, 1000, max(200, round(1000 * outline.height() / outline.width())))
