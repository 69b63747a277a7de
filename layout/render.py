"""Render build/gds/integ1.gds to doc/integ1_layout.png (run with klayout -zz -r)."""

import os

import pya

GDS = os.environ.get("GDS", "build/gds/integ1.gds")
PNG = os.environ.get("PNG", "doc/integ1_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(PNG, 900, 900)
