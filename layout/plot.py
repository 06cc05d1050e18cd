# ---------------------------------------------------------------------------
# plot.py                 PNG of the drawn multiplier from the build
# ---------------------------------------------------------------------------

# Run by make doc/mult_layout.png through klayout -zz, which supplies pya.

import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")

source = os.environ["LAYOUT_GDS"]
target = os.environ["LAYOUT_PNG"]

view = pya.LayoutView()
view.load_layout(source, 0)
view.load_layer_props(os.path.join(KIT, "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, 1400, 400)
