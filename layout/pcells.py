# ------------------------------------------------------------------------------
# pcells.py    Kit devices from KLayout's PCells, one GDS a leaf
# ------------------------------------------------------------------------------
#
# Run by KLayout from a leaf's Magic script:
#   klayout -zz -r layout/pcells.py -rd out=FILE.gds -rd devices="NAME PCELL k=v ...; ..."
# Each device becomes a cell named NAME, with its origin at the PCell's own.

import os
import sys

import pya

# ---------------------------------------------------------------- kit library
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ---------------------------------------------------------------- devices
layout = pya.Layout()
layout.technology_name = "sg13g2"
holder = layout.create_cell("devices")

for entry in devices.split(";"):  # noqa: F821  given by -rd
    words = entry.split()
    if not words:
        continue
    name, pcell = words[0], words[1]
    params = dict(word.split("=", 1) for word in words[2:])
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit("pcells: no PCell %s in SG13_dev" % pcell)

    # The library variant is a proxy; a static copy keeps the name stable.
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    holder.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))

layout.cleanup()
layout.write(out)  # noqa: F821  given by -rd
