# ------------------------------------------------------------------------------
# spirals.py    Line-section spirals on the kit's inductor PCell
# ------------------------------------------------------------------------------
#
# Run by KLayout:  klayout -zz -r layout/spirals.py -rd macro=design/spice/vartwa.spice
# Prints, for each line section of the macro, the two-turn spiral that gives
# its inductance with the leads that reach the next tap, and its size.

import math
import os
import re
import sys

import pya

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

sys.path.insert(0, os.getcwd())     # run from the project root, as make does
from vartwa.wiring import GEOMETRY, strip_per_um  # noqa: E402
from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD  # noqa: E402

MU0 = 4e-7 * math.pi

# ---------------------------------------------------------------- geometry
PITCH   = GEOMETRY["cell_pitch"]
WIDTH   = 4.0       # um, turn width
SPACE   = 2.1       # um, the PCell's least space
TURNS   = 2
LEAD_H  = GEOMETRY["topmetal2_bottom"]      # the substrate carries the leads' return
LEAD_W  = 4.0       # um
LEAD_T  = GEOMETRY["topmetal2_thickness"]


def current_sheet(inner, turns, width, space):
    """Octagonal spiral by the current-sheet expression of Mohan et al., "Simple accurate
    expressions for planar spiral inductances", IEEE JSSC 1999, Sec. III (c1 1.07, c2 2.29,
    c3 0, c4 0.19). Dimensions in um, result in H."""
    outer = inner + 2 * turns * width + 2 * (turns - 1) * space
    mean = (inner + outer) / 2
    fill = (outer - inner) / (outer + inner)
    return MU0 * turns ** 2 * mean * 1e-6 * 1.07 / 2 * (math.log(2.29 / fill) + 0.19 * fill ** 2)


def inner_for(henry, turns, width, space):
    low, high = 1.0, 400.0
    for _ in range(60):
        middle = (low + high) / 2
        if current_sheet(middle, turns, width, space) < henry:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 2)


def measure(layout, cell):
    """TopMetal2 outline, keep-out box and terminal spacing of one PCell variant, in um."""
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(134, 0))).bbox()
    keep = pya.Region(cell.begin_shapes_rec(layout.layer(27, 0))).bbox()
    ends = []
    for index in layout.layer_indexes():
        for shape in cell.begin_shapes_rec(index):
            if shape.shape().is_text() and shape.shape().text.string in ("LA", "LB"):
                ends.append(shape.shape().text.x * layout.dbu)
    if len(ends) != 2:
        sys.exit("spirals: the PCell gave %d terminals, not 2" % len(ends))
    dbu = layout.dbu
    return (metal.width() * dbu, metal.height() * dbu, keep.width() * dbu, keep.height() * dbu,
            abs(ends[0] - ends[1]))


# ---------------------------------------------------------------- sections
text = open(macro).read()  # noqa: F821  given by -rd
header = re.search(r"(?m)^\+\s*(lsec=.*)$", text)
if not header:
    sys.exit("spirals: no section parameters in %s" % macro)  # noqa: F821
values = {name: float(value.rstrip("n")) * 1e-9 for name, value in re.findall(r"(l\w+)=([\d.]+n)", header[1])}
sections = [("lsec", values["lsec"]), ("lsec/2", values["lsec"] / 2),
            ("lendg", values["lendg"]), ("lendd", values["lendd"])]

layout = pya.Layout()
layout.technology_name = "sg13g2"

# The PCell shows a fixed estimate at its defaults only, so the expression is
# checked against those two values.
for pcell, inner, turns, shown in (("inductor2", 15.48, 1, 33.303e-12), ("inductor3", 25.84, 2, 221.5e-12)):
    estimate = current_sheet(inner, turns, 2.0, 2.1)
    print("check: %-9s default %6.1f pH shown, %6.1f pH by the current-sheet expression (%+.1f %%)"
          % (pcell, shown * 1e12, estimate * 1e12, 100 * (estimate / shown - 1)))

# Two turns of 4 um where the PCell allows the inner diameter, then of 3 um, else one (inductor2).
print("spiral: section   total     leads    spiral   PCell     turn  inner  metal w x h    keep-out w x h  terminals  gap at pitch")
for name, henry in sections:
    for pcell, turns, width in (("inductor3", 2, WIDTH), ("inductor3", 2, 3.0), ("inductor2", 1, WIDTH)):
        params = {"w": "%gu" % width, "s": "%gu" % SPACE, "d": "10u", "nr_r": turns}
        spacing = measure(layout, layout.create_cell(pcell, "SG13_dev", params))[4]
        leads = strip_per_um(LEAD_W, LEAD_H, LEAD_T) * (PITCH - spacing)
        inner = inner_for(henry - leads, turns, width, SPACE)
        if inner >= inductor_minD(width, SPACE, turns, 0.005):
            break
    params["d"] = "%gu" % inner
    metal_w, metal_h, keep_w, keep_h, spacing = measure(layout, layout.create_cell(pcell, "SG13_dev", params))
    outer = inner + 2 * turns * width + 2 * (turns - 1) * SPACE
    if abs(metal_w - outer) > 1.0:
        sys.exit("spirals: %s drew %.1f um across where %.1f um was asked" % (pcell, metal_w, outer))
    print("spiral: %-8s %6.1f pH %6.1f pH %6.1f pH %-9s %4.1f %6.2f %6.1f x %6.1f %6.1f x %6.1f %6.1f um %6.1f um"
          % (name, henry * 1e12, leads * 1e12, (henry - leads) * 1e12, pcell, width, inner, metal_w, metal_h,
             keep_w, keep_h, spacing, PITCH - metal_w))
