"""Render a cell's layout to a small PNG with KLayout (the README's picture).

    klayout -zz -r docs/render.py -rd gds=build/gds/crs_buf_x1.gds -rd out=docs/crs_buf_x1.png
"""
import os

import pya

gds = globals().get("gds") or os.environ["GDS"]
out = globals().get("out") or os.environ["OUT"]
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.save_image(out, int(globals().get("w") or 900), int(globals().get("h") or 300))
