# ------------------------------------------------------------------------------
# picture.py    Small PNG of a drawn cell with the kit's layer colours
# ------------------------------------------------------------------------------
#
# Run by KLayout: klayout -zz -r layout/picture.py -rd gds=CELL.gds -rd png=CELL.png [-rd size=PIXELS]

import os

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {(63, 0), (1, 20), (7, 21), (26, 0), (51, 0), (52, 0), (8, 2), (10, 2), (40, 0)}

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821  given by -rd
view.load_layer_props(LAYERS)
view.max_hier()

# Markers and pin shapes hide the wiring.
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False

view.set_config("grid-visible", "false")
view.set_config("background-color", "#ffffff")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
scale = float(globals().get("size", 600)) / max(box.width(), box.height())
view.save_image(png, max(120, round(box.width() * scale)), max(120, round(box.height() * scale)))  # noqa: F821  given by -rd
