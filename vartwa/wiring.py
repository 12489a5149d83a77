# ------------------------------------------------------------------------------
# wiring.py    Gain-cell wiring from the drawing, added to the extraction
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

# ---------------------------------------------------------------- geometry table
# The layer stack, the kit's sheet and via values and the core's shared
# sizes, also read by layout/vartwa_core.tcl and layout/spirals.py.
TABLE   = Path(__file__).resolve().parent.parent / "layout" / "vartwa_core_geometry.txt"
CORNERS = ("typ", "high", "low")
METALS  = ("metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2")
VIAS    = ("via1", "via2", "via3", "via4", "topvia1", "topvia2")
UNITS = {
    **{f"{metal}_{size}": "um" for metal in METALS for size in ("bottom", "thickness")},
    **{f"{metal}_sheet_{corner}": "ohm/sq" for metal in METALS for corner in CORNERS},
    **{f"{via}_cut_{corner}": "ohm" for via in VIAS for corner in CORNERS},
    **{f"{via}_{size}": "um" for via in VIAS for size in ("size", "space", "space_large", "border")},
    "via_array_side": "um",
    "cell_pitch":     "um",
}
NUMBER = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")


class WiringError(ValueError):
    pass


def read_geometry(path=TABLE):
    """Name to value of every row of the geometry table; any missing, extra or garbled row fails."""
    try:
        lines = Path(path).read_text().split("\n")
    except (OSError, UnicodeDecodeError) as exc:
        raise WiringError(f"cannot read the geometry table {path}: {exc}") from exc
    values = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path}, line {number}"
        if len(words) < 3:
            raise WiringError(f"{where}: a row needs a name, a value and a unit: '{line.strip()}'")
        name, value, unit = words[:3]
        if name not in UNITS:
            raise WiringError(f"{where}: unknown row '{name}'")
        if name in values:
            raise WiringError(f"{where}: row '{name}' given twice")
        if not NUMBER.match(value):
            raise WiringError(f"{where}: '{value}' is not a number")
        values[name] = float(value)
        if unit != UNITS[name]:
            raise WiringError(f"{where}: '{name}' is in {UNITS[name]}, not {unit}")
    missing = [name for name in UNITS if name not in values]
    if missing:
        raise WiringError(f"{path}: missing rows {', '.join(missing)}")
    return values


GEOMETRY = read_geometry()

# ---------------------------------------------------------------- kit values
# Sheet resistance in ohm per square and resistance of one cut in ohm, each
# as its typical, high and low set.
KIT = {name: tuple(GEOMETRY[f"{name}_{kind}_{corner}"] for corner in CORNERS)
       for names, kind in ((METALS, "sheet"), (VIAS, "cut")) for name in names}

# The kit's resistor corner that a bench header selects, and its wiring set.
RESISTOR_CORNERS = {"res_typ": "typ", "res_wcs": "high", "res_bcs": "low"}

# ---------------------------------------------------------------- in-cell resistance
# Each element is a sum of terms from layout/vartwa_cell.tcl: squares of a
# metal, or a via level as the reciprocal of the cuts that carry the current
# side by side, counted in the GDS that Magic writes. A strip that is fed at
# one end and hands its current on evenly along its length counts a third of
# its squares.
PATHS = {
    "emitter": [
        ("via1",      1 / 64),         # eight cuts on each of Q1's eight emitter fingers
        ("metal2",    1.2),            # emitter tee from the fingers down to RE's top row, 7 um wide
        ("via1",      1 / 48),         # RE's top row
        ("via1",      1 / 48),         # RE's ground row, y 11.0 to 11.45
        ("via2",      1 / 48),         # RE's ground row onto the Metal3 plane
    ],
    "damping": [
        ("metal5",    1.4),            # CCB's bottom plate, from under the top plate's feed to its tab
        ("via1",      1 / 49),         # stack from the tab down to Metal1
        ("via2",      1 / 49),
        ("via3",      1 / 49),
        ("via4",      1 / 49),
        ("metal1",    2.2),            # strap from the stack along to RDMP's 5 um contact row
        ("via1",      1 / 12),         # the ground row's cuts under RDMP, y 32.52 to 32.92
        ("via2",      1 / 14),         # the group of 14 beside RDMP
        ("metal2",    0.1),            # row towards that group
    ],
    "cascode_base": [
        ("metal1",    14.9 / 0.24 / 3),    # Q2's base contact strip, fed at its right end
        ("metal1",    0.6 / 0.24),         # from the strip to the rising line, 0.24 um past Q2
        ("metal1",    2.4 / 0.92),         # and 0.92 um tall from x 19.4
        ("metal1",    7.1 / 1.6),          # rising line, 1.6 um wide up to y 32.2
        ("metal1",    5.2 / 1.0),          # and 1.0 um wide beside RDMP's ground row
        ("metal1",    4.3 / 1.05 + 0.5),   # link to the stack, and the stack's pad
        ("via1",      1 / 49),             # stack up to TopMetal1
        ("via2",      1 / 49),
        ("via3",      1 / 49),
        ("via4",      1 / 49),
        ("topvia1",   1 / 9),
        ("topmetal1", 1.0),                # onto CCB's top plate
    ],
    "base": [
        ("topmetal1", 2.5),                # B pin up to the stack
        ("via1",      1 / 49),             # stack down to Metal1
        ("via2",      1 / 49),
        ("via3",      1 / 49),
        ("via4",      1 / 49),
        ("topvia1",   1 / 9),
        ("metal1",    5.0),                # stack pad and the 0.4 um strap to RB
        ("metal1",    6.3 / 0.3 / 3),      # RB's 0.3 um contact head, fed at its left end
    ],
    # The peaking branch, E through CE and RCE to the plane, with the cuts
    # counted in the GDS that Magic writes.
    "peaking": [
        ("metal2",    6.0),            # emitter strip from Q1 out to the E stack, 4.2 um wide past Q1
        ("via2",      1 / 40),         # E stack up to TopMetal1
        ("via3",      1 / 40),
        ("via4",      1 / 40),
        ("topvia1",   1 / 8),
        ("topmetal1", 0.9),            # onto CE's top plate
        ("metal5",    0.5),            # CE's bottom plate to the PK stack under it
        ("via1",      1 / 39),         # PK stack down to RCE's upper row
        ("via2",      1 / 39),
        ("via3",      1 / 39),
        ("via4",      1 / 39),
        ("via1",      1 / 20),         # RCE's lower row to the plane, beside it and by RE's ground row
        ("via2",      1 / 20),
    ],
    "collector": [
        ("via1",      1 / 35),             # Q2's collector row
        ("metal2",    0.4),                # row towards the stack
        ("via2",      1 / 63),             # stack up to TopMetal2
        ("via3",      1 / 63),
        ("via4",      1 / 63),
        ("topvia1",   1 / 12),
        ("topvia2",   1 / 2),
        ("topmetal2", 41.3 / 4.6),         # 4.6 um strip up to the C pin at the top edge
    ],
    "collector_pad": [
        ("topvia2",   1 / 4),              # CPC's top plate up to the collector strip
        ("topmetal2", 5.4 / 4.6),          # strip from there to the C pin
    ],
    # One device of the bias side's matched row (reference and replica), from
    # layout/vartwa_biasgen.tcl: its emitter path drops to its 129 ohm resistor,
    # whose ground end joins the plane through a 2 um row.
    "group_emitter": [
        ("via1",      1 / 8),              # the PCell's emitter cuts
        ("metal2",    3.0 / 0.6),          # emitter strip down to its via
        ("via1",      1 / 2),              # 0.26 um by 0.66 um: two cuts
        ("metal1",    5.5 / 0.6),          # down to the resistor's top row
        ("via1",      1 / 5),              # ground row, 2 um wide
        ("via2",      1 / 5),
    ],
}
GROUP_RESISTOR = ("2.5u", "0.975u")        # w and l of the matched row's emitter resistors
GROUP_SIZE     = 8

# ---------------------------------------------------------------- wiring inductance
# The cascode-base bypass loop from Q2's base through CCB and RDMP to the
# plane, and the base and collector taps inside the cell, in segments over
# (or under) the Metal3 and Metal4 plane, which carries the return. Heights
# and thicknesses come from the geometry table. Sizes in um:
#   strip  width, gap to the plane, thickness, length
#   bar    height and side of a square via stack through a cut in the plane
#   sheet  height of the sheet's centre over the plane, and squares of its path
BOTTOM = {metal: GEOMETRY[f"{metal}_bottom"] for metal in METALS}
THICK  = {metal: GEOMETRY[f"{metal}_thickness"] for metal in METALS}
PLANE_TOP  = BOTTOM["metal4"] + THICK["metal4"]
GAP_METAL1 = BOTTOM["metal3"] - BOTTOM["metal1"] - THICK["metal1"]    # Metal1 top to the plane above it
GAP_METAL2 = BOTTOM["metal3"] - BOTTOM["metal2"] - THICK["metal2"]    # Metal2 top to the plane above it
GAP_TOP1   = BOTTOM["topmetal1"] - PLANE_TOP
GAP_TOP2   = BOTTOM["topmetal2"] - PLANE_TOP
LOOP = {
    "cascode_base": [
        ("strip", 0.24, GAP_METAL1, THICK["metal1"], 14.9 / 3),   # Q2's base contact strip, fed at one end
        ("strip", 0.24, GAP_METAL1, THICK["metal1"], 0.6),        # from the strip to the rising line
        ("strip", 0.92, GAP_METAL1, THICK["metal1"], 2.4),
        ("strip", 1.60, GAP_METAL1, THICK["metal1"], 7.1),        # rising line
        ("strip", 1.00, GAP_METAL1, THICK["metal1"], 5.2),
        ("strip", 1.05, GAP_METAL1, THICK["metal1"], 4.3),        # link to the stack
        ("bar",   BOTTOM["topmetal1"] - BOTTOM["metal1"], 3.4),   # stack Metal1 to TopMetal1
        ("strip", 3.40, GAP_TOP1, THICK["topmetal1"], 1.5),       # TopMetal1 onto CCB's top plate
    ],
    "base": [
        ("strip", 4.40, GAP_TOP1, THICK["topmetal1"], 6.3),       # TopMetal1 from the padding plate to the stack
        ("bar",   BOTTOM["topmetal1"] - BOTTOM["metal1"], 3.4),   # stack TopMetal1 to Metal1
    ],
    "peaking": [
        ("strip", 4.20, GAP_METAL2, THICK["metal2"], 8.0),             # emitter strip out to the E stack
        ("bar",   BOTTOM["topmetal1"] - BOTTOM["metal2"], 2.5),   # E stack Metal2 to TopMetal1
        ("bar",   BOTTOM["metal5"] - BOTTOM["metal1"], 1.7),      # PK stack Metal5 to Metal1
    ],
    "collector": [
        ("bar",   BOTTOM["topmetal2"] - BOTTOM["metal2"], 4.0),   # stack Metal2 to TopMetal2
        ("strip", 4.60, GAP_TOP2, THICK["topmetal2"], 41.3),      # TopMetal2 up to the C pin, the collector tap
    ],
    "damping": [
        ("sheet", BOTTOM["metal5"] - PLANE_TOP + THICK["metal5"] / 2, 1.4),   # CCB's bottom plate over Metal4
        ("bar",   BOTTOM["metal5"] - BOTTOM["metal1"], 3.4),      # stack Metal5 to Metal1
        ("strip", 1.60, GAP_METAL1, THICK["metal1"], 3.5),        # strap from the stack to RDMP
    ],
}

# Where each element goes:
#   emitter        RE's ground end and VSS
#   damping        RDMP's ground end and VSS, with its share of the loop inductance
#   cascode_base   Q2's base and CB, with its share of the loop inductance
#   peaking        RCE's ground end and VSS, for the whole branch
#   base           the cell's B net and RB
#   collector      Q2's collector and the cell's C net
#   collector_pad  CPC and the cell's C net
ELEMENTS = ("emitter", "damping", "cascode_base", "base", "collector", "collector_pad", "peaking")
MU0 = 4e-7 * math.pi


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def resistance(element, corner="typ"):
    if corner not in CORNERS:
        raise WiringError(f"corner '{corner}' is not one of {', '.join(CORNERS)}")
    column = CORNERS.index(corner)
    return sum(KIT[layer][column] * amount for layer, amount in PATHS[element])


def strip_per_um(width, gap, thickness):
    """H/um of a strip over a plane: Wheeler's narrow-strip and Hammerstad's wide-strip forms."""
    width = width + thickness / math.pi * (1.0 + math.log(2.0 * gap / thickness))
    ratio = width / gap
    if ratio <= 1.0:
        henry_per_m = MU0 / (2 * math.pi) * math.log(8.0 / ratio + ratio / 4.0)
    else:
        henry_per_m = MU0 / (ratio + 1.393 + 0.667 * math.log(ratio + 1.444))
    return henry_per_m * 1e-6


def bar(height, side):
    """Partial self-inductance in H of a straight square bar (Grover, with its mean distance 0.447 side)."""
    distance = 0.447 * side
    root = math.hypot(height, distance)
    return MU0 / (2 * math.pi) * (height * math.log((height + root) / distance) - root + distance) * 1e-6


def sheet(height, squares):
    return MU0 * height * squares * 1e-6


def segment(kind, *sizes):
    if kind == "strip":
        width, gap, thickness, length = sizes
        return strip_per_um(width, gap, thickness) * length
    if kind == "bar":
        return bar(*sizes)
    if kind == "sheet":
        return sheet(*sizes)
    raise WiringError(f"unknown segment kind '{kind}'")


def inductance(element):
    return sum(segment(*entry) for entry in LOOP.get(element, ()))


def corner_of(header):
    """typ, high or low, from the kit's resistor corner in a bench header."""
    found = [re.sub(r"(?i)_mismatch$", "", name)
             for name in re.findall(r"(?im)^\s*\.lib\s+\S*cornerRES\.lib\s+(\S+)", header)]
    if len(found) != 1 or found[0].lower() not in RESISTOR_CORNERS:
        raise WiringError(f"the header selects resistor corners {found or 'none'}, not one of "
                          f"{', '.join(RESISTOR_CORNERS)}")
    return RESISTOR_CORNERS[found[0].lower()]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def _instance(line):
    """Name, nodes and model of an X line: the model is the last word without '='."""
    words = line.split()
    plain = [word for word in words if "=" not in word]
    if len(plain) < 3 or plain != words[:len(plain)]:
        raise WiringError(f"cannot read the instance '{line.strip()}'")
    return plain[0], plain[1:-1], plain[-1].lower()


def _find(devices, what, test):
    found = [device for device in devices if test(device)]
    if len(found) != 1:
        raise WiringError(f"{what}: {len(found)} devices match, not exactly one")
    return found[0]


def _ground_terminal(device, what):
    name, nodes, _ = device
    grounded = [index for index in (0, 1) if nodes[index].lower() == "vss"]
    if len(grounded) != 1:
        raise WiringError(f"{what} ({name}) has {len(grounded)} ends on VSS, not one")
    return grounded[0]


def annotate(text, corner="typ", cells=range(1, 7)):
    """The flat extracted core with each gain cell's wiring inserted at its devices' terminals."""
    lines = text.split("\n")
    if any(line.startswith("+") for line in lines):
        raise WiringError("continuation lines are not read; the extraction writes none")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise WiringError("the netlist must hold exactly one subcircuit")

    devices = {}
    nodes = set(lines[starts[0]].split()[2:])
    for index in range(starts[0] + 1, ends[0]):
        line = lines[index]
        if line[:1] in ("X", "x"):
            name, terminals, model = _instance(line)
            devices[index] = (name, terminals, model)
            nodes.update(terminals)
        elif line[:1] in ("R", "r", "C", "c"):
            words = line.split()
            if len(words) < 4:
                raise WiringError(f"cannot read '{line.strip()}'")
            nodes.update(words[1:3])
    lower = {node.lower() for node in nodes}
    if "vss" not in lower:
        raise WiringError("the netlist has no node VSS")

    values = {element: resistance(element, corner) for element in ELEMENTS}
    added = [f"* Gain-cell wiring from the drawing, {corner} sheet and via values"]
    for cell in cells:
        prefix = f"xc{cell}_"
        for suffix in ("e", "bi", "cb", "cbd", "pk"):
            if prefix + suffix not in lower:
                raise WiringError(f"cell {cell}: no node {prefix}{suffix}")
        entries = list(devices.items())

        def pick(what, model, test):
            return _find(entries, f"cell {cell}, {what}",
                         lambda entry: entry[1][2] == model and test([node.lower() for node in entry[1][1]]))

        chosen = {
            "emitter":      pick("RE", "rppd", lambda n: {n[0], n[1]} == {prefix + "e", "vss"}),
            "damping":      pick("RDMP", "rsil", lambda n: {n[0], n[1]} == {prefix + "cbd", "vss"}),
            "cascode_base": pick("Q2", "npn13g2", lambda n: len(n) >= 3 and n[1] == prefix + "cb"),
            "base":         pick("RB", "rppd", lambda n: prefix + "bi" in n[:2] and "vss" not in n[:2]),
            "peaking":      pick("RCE", "rppd", lambda n: {n[0], n[1]} == {prefix + "pk", "vss"}),
        }
        chosen["collector"] = chosen["cascode_base"]
        collector = chosen["collector"][1][1][0].lower()
        chosen["collector_pad"] = pick("CPC", "cap_cmim", lambda n: {n[0], n[1]} == {collector, "vss"})
        terminal = {
            "emitter":      _ground_terminal(chosen["emitter"][1], "RE"),
            "peaking":      _ground_terminal(chosen["peaking"][1], "RCE"),
            "damping":      _ground_terminal(chosen["damping"][1], "RDMP"),
            "cascode_base": 1,
            "base":         [node.lower() for node in chosen["base"][1][1][:2]].index(prefix + "bi") ^ 1,
            "collector":    0,
            "collector_pad": [node.lower() for node in chosen["collector_pad"][1][1][:2]].index(collector),
        }

        for element in ELEMENTS:
            index, (name, terminals, model) = chosen[element]
            new = f"{prefix}{element}_wire"
            if new in lower:
                raise WiringError(f"cell {cell}: node {new} is already in the netlist")
            old = terminals[terminal[element]]
            terminals = list(terminals)
            terminals[terminal[element]] = new
            words = lines[index].split()
            words[1 + terminal[element]] = new
            lines[index] = " ".join(words)
            devices[index] = (name, terminals, model)
            entries = list(devices.items())
            henry = inductance(element)
            if henry:
                middle = new + "_l"
                added.append(f"Rwire_c{cell}_{element} {new} {middle} {values[element]:.6g}")
                added.append(f"Lwire_c{cell}_{element} {middle} {old} {henry:.6g}")
            else:
                added.append(f"Rwire_c{cell}_{element} {new} {old} {values[element]:.6g}")
    # matched row of the bias side, found by its resistors' size
    group = []
    for index, (name, terminals, model) in devices.items():
        words = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in lines[index].split() if "=" in word}
        if model == "rppd" and (words.get("w"), words.get("l")) == GROUP_RESISTOR and \
                "vss" in [node.lower() for node in terminals[:2]]:
            group.append(index)
    if len(group) != GROUP_SIZE:
        raise WiringError(f"matched row: {len(group)} emitter resistors found, not {GROUP_SIZE}")
    ohm = resistance("group_emitter", corner)
    for number, index in enumerate(group, 1):
        name, terminals, model = devices[index]
        end = _ground_terminal((name, terminals, model), "matched-row resistor")
        new = f"group{number}_wire"
        if new in lower:
            raise WiringError(f"node {new} is already in the netlist")
        words = lines[index].split()
        words[1 + end] = new
        lines[index] = " ".join(words)
        added.append(f"Rwire_group{number} {new} {terminals[end]} {ohm:.6g}")
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:])


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report():
    lines = [f"{'element':<14}" + "".join(f"{corner + ' ohm':>10}" for corner in CORNERS) + f"{'pH':>8}"]
    for element in ELEMENTS:
        ohms = "".join(f"{resistance(element, corner):>10.3f}" for corner in CORNERS)
        lines.append(f"{element:<14}{ohms}{inductance(element) * 1e12:>8.2f}")
    ohms = "".join(f"{resistance('group_emitter', corner):>10.3f}" for corner in CORNERS)
    lines.append(f"{'group_emitter':<14}{ohms}{0.0:>8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vartwa.wiring",
                                     description="Print the gain cells' wiring, or add it to an extracted core.")
    parser.add_argument("netlist", nargs="?", help="flat extraction of vartwa_core")
    parser.add_argument("out", nargs="?", help="annotated copy")
    parser.add_argument("--corner", choices=CORNERS, default="typ")
    args = parser.parse_args(argv)
    if args.netlist is None:
        print(report())
        return 0
    if args.out is None:
        parser.error("an annotated copy needs an output file")
    try:
        Path(args.out).write_text(annotate(Path(args.netlist).read_text(), args.corner))
    except (OSError, WiringError) as exc:
        print(f"wiring: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
