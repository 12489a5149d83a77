# ------------------------------------------------------------------------------
# picture.py    Labelled PNG of a drawn cell with a scale bar
# ------------------------------------------------------------------------------
#
# Run by KLayout: klayout -zz -r layout/picture.py -rd gds=CELL.gds -rd png=CELL.png [-rd size=PIXELS]

import os
import re

import pya

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
HIDDEN = {(63, 0), (1, 20), (7, 21), (26, 0), (51, 0), (52, 0), (8, 2), (10, 2), (40, 0)}

# ---------------------------------------------------------------- labels
# KLayout's label font grows in steps with the zoom. At 1.5 it takes the larger
# font, on which FONT_PX and LINE_PX below are measured.
ZOOM      = 1.5         # text and line size over KLayout's own
NEAR_PX   = 8           # pin labels closer than this share one label
EDGE_PX   = 36          # pin labels this close to the core's side are written outwards
FADE      = 0.45        # share of white mixed into the kit's colours
SCALE_BAR = 100.0       # um
INK       = "#000000"

# ---------------------------------------------------------------- margins
# In pixels of the finished picture, so that the fixed-size label font fits.
FONT_PX   = 15          # width of one character
LINE_PX   = 21
PAD_PX    = 4
GAP_PX    = 21
LEFT_PX   = 160
RIGHT_PX  = 20
TOP_PX    = 30
BOTTOM_PX = 100


# ------------------------------------------------------------------------------
# Pin labels
# ------------------------------------------------------------------------------

def pin_texts(layout, top):
    """The top cell's texts as (name, x, y); every text is then removed."""
    found = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each(pya.Shapes.STexts):
            text = shape.dtext
            found.append((text.string, text.x, text.y))
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            shapes = cell.shapes(index)
            for shape in list(shapes.each(pya.Shapes.STexts)):
                shapes.erase(shape)
    return found


def groups(texts, near):
    """Texts whose anchors chain within near (um) of each other, in the order found."""
    clusters = []
    for text in texts:
        joined = [cluster for cluster in clusters
                  if any(abs(text[1] - other[1]) < near and abs(text[2] - other[2]) < near for other in cluster)]
        merged = [text]
        for cluster in joined:
            merged += cluster
            clusters.remove(cluster)
        clusters.append(merged)
    return clusters


def group_names(cluster):
    """The names of a group, with numbered names of one stem written as a range (TRIM0-3)."""
    names, stems = [], {}
    for name, *_rest in sorted(cluster, key=lambda text: (-text[2], text[1])):
        match = re.fullmatch(r"(\D+)(\d+)", name)
        if match:
            if match.group(1) not in stems:
                names.append(match.group(1))
            stems.setdefault(match.group(1), []).append(int(match.group(2)))
        elif name not in names:
            names.append(name)
    words = []
    for name in names:
        numbers = sorted(stems.get(name, []))
        if not numbers:
            words.append(name)
        elif len(numbers) == 1:
            words.append(f"{name}{numbers[0]}")
        else:
            words.append(f"{name}{numbers[0]}-{numbers[-1]}")
    return words


# ------------------------------------------------------------------------------
# Rulers
# ------------------------------------------------------------------------------

def ruler(view, start, end, text, style=pya.Annotation.StyleArrowBoth, xalign=pya.Annotation.AlignCenter,
          yalign=pya.Annotation.AlignBottom):
    mark = pya.Annotation()
    mark.p1, mark.p2 = start, end
    mark.style = style
    mark.outline = pya.Annotation.OutlineDiag
    mark.fmt = text
    mark.main_position = pya.Annotation.PositionCenter
    mark.main_xalign, mark.main_yalign = xalign, yalign
    view.insert_annotation(mark)


# ------------------------------------------------------------------------------
# Colours
# ------------------------------------------------------------------------------

def faded(colour):
    channels = [(colour >> shift) & 0xFF for shift in (16, 8, 0)]
    red, green, blue = (round(value + (255 - value) * FADE) for value in channels)
    return (red << 16) | (green << 8) | blue


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------

# Editable, so that the texts can be taken out of the loaded copy.
view = pya.LayoutView(True)
view.load_layout(gds, 0)  # noqa: F821  given by -rd
view.load_layer_props(LAYERS)
view.max_hier()

# Markers and pin shapes hide the wiring. The rest is faded so that black labels read on it.
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
    layer.fill_color = faded(layer.eff_fill_color())
    layer.frame_color = faded(layer.eff_frame_color())

for name, value in (("grid-visible", "false"), ("background-color", "#ffffff"), ("ruler-color", INK),
                    ("ruler-halo", "true")):
    view.set_config(name, value)

layout = view.active_cellview().layout()
top = view.active_cellview().cell
box = top.dbbox()

# Only the top cell's pins are labelled, and close ones share a label, to keep them apart.
width = int(globals().get("size", 600))
rough = box.width() / width
edge = EDGE_PX * rough
labels = []
for cluster in groups(pin_texts(layout, top), NEAR_PX * rough):
    x, y = (sum(text[axis] for text in cluster) / len(cluster) for axis in (1, 2))
    labels.append((", ".join(group_names(cluster)), x, y))

# Scale and margins
longest = max((len(name) for name, x, _y in labels if x > box.right - edge), default=0)
right_px = RIGHT_PX + FONT_PX * longest
scale = (width - LEFT_PX - right_px) / box.width()
height = round(box.height() * scale) + TOP_PX + BOTTOM_PX
frame = pya.DBox(box.left - LEFT_PX / scale, box.bottom - BOTTOM_PX / scale,
                 box.right + right_px / scale, box.top + TOP_PX / scale)

# A label is drawn as a ruler of no length, on top of the layout and with a halo. Such a ruler
# writes its text rightwards and upwards from the point whatever its alignment, so a label
# inside the core is moved left by half its width to stand centred on its pins. Labels are
# placed from the top down, and one that would touch a placed label is moved below it.
placed = []
for name, x, y in sorted(labels, key=lambda label: (-label[2], label[1])):
    if box.left + edge < x < box.right - edge:
        x -= FONT_PX * len(name) / 2 / scale
    start, end = x - PAD_PX / scale, x + (FONT_PX * len(name) + PAD_PX) / scale
    while True:
        below = [bottom for other_start, other_end, bottom, other_top in placed
                 if start < other_end and other_start < end and y < other_top and bottom < y + LINE_PX / scale]
        if not below:
            break
        y = min(below) - LINE_PX / scale
    placed.append((start, end, y, y + LINE_PX / scale))
    ruler(view, pya.DPoint(x, y), pya.DPoint(x, y), name, pya.Annotation.StyleLine)

# Size of the core beside it, a scale bar and the source under it
gap = GAP_PX / scale
ruler(view, pya.DPoint(box.left, box.bottom - gap), pya.DPoint(box.right, box.bottom - gap),
      f"{box.width():.1f} um")
ruler(view, pya.DPoint(box.left - gap, box.bottom), pya.DPoint(box.left - gap, box.top), f"{box.height():.1f} um",
      xalign=pya.Annotation.AlignRight, yalign=pya.Annotation.AlignCenter)
ruler(view, pya.DPoint(box.left, box.bottom - 3.5 * gap), pya.DPoint(box.left + SCALE_BAR, box.bottom - 3.5 * gap),
      f"{SCALE_BAR:g} um", pya.Annotation.StyleRuler)
source = pya.DPoint(box.left + SCALE_BAR + 4 * gap, box.bottom - 4 * gap)
ruler(view, source, source, f"Drawn layout of {top.name}, rendered from its GDS by make pictures", pya.Annotation.StyleLine)

view.save_image_with_options(png, width, height, 0, 1, 1 / ZOOM, frame, False)  # noqa: F821  given by -rd
