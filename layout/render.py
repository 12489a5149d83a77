# ------------------------------------------------------------------------------
# render.py    PNG picture of a drawn cell
# ------------------------------------------------------------------------------
#
# klayout -zz -r layout/render.py -rd gds=FILE.gds -rd png=FILE.png [-rd width=1200]

import os

import pya

TECH = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech")

# ---------------------------------------------------------------- view
view = pya.LayoutView()
view.load_layout(gds)  # noqa: F821  given by -rd
properties = os.path.join(TECH, "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# ---------------------------------------------------------------- picture
pixels = int(globals().get("width", 1200))
box = view.box()
height = max(1, int(pixels * box.height() / max(box.width(), 1e-9)))
view.save_image(png, pixels, height)  # noqa: F821  given by -rd
