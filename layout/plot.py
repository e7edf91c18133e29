# ---------------------------------------------------------------------------
# plot.py  writes doc/elbamp_core_layout.png from the core GDS
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH = 1600
HEIGHT = 1100

gds, png = sys.argv[1], sys.argv[2]
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"plot: wrote {png}")
