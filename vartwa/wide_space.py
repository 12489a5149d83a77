# ------------------------------------------------------------------------------
# wide_space.py    The kit's wide-line spacing rules M1.e, M1.f, Mn.e and Mn.f
# ------------------------------------------------------------------------------
#
# Rule (Metal1 to Metal5): two lines closer than SPACE, where at least one of
# them is wider than WIDTH and their parallel run is longer than RUN. The values
# are the kit's own, read from its KLayout rule table.
#
# A line is "wider than WIDTH" where the layer survives an opening by WIDTH
# (shrunk by WIDTH/2 and grown back), as in the kit's deck. A finding is a pair
# of facing edges of the merged layer, in one shape or two, closer than SPACE
# and projecting more than RUN onto each other, where the part of one of the
# two edges that bounds a wide line is itself longer than RUN.
#
#     python3 -m vartwa.wide_space GDS [--cell NAME ...]
#
# checks each named cell, or every cell of the file, flat with its subcells,
# prints one line a rule and cell with findings ("CELL/M5.f: N of ... at
# (x, y), ..."), and exits 1 with findings, 2 where the check can't run.

import argparse
import json
import os
import sys
from pathlib import Path

import klayout.db as db

# GDS layer of each metal's drawing, as the kit's deck reads it.
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class CheckError(RuntimeError):
    pass


def kit_rules(pdk_root=None):
    """Rules (name, metal, width, run, space) in um from the kit's rule table."""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / RULE_TABLE
    try:
        table = json.loads(path.read_text(encoding="utf-8"))
    except (OSError, ValueError) as exc:
        raise CheckError(f"{path}: {exc}") from None
    values = table.get("drc_rules") if isinstance(table, dict) else None
    if not isinstance(values, dict):
        raise CheckError(f"{path}: no drc_rules table")
    rules = []
    for metal in METALS:
        for letter in ("e", "f"):
            key = f"M1_{letter}" if metal == 1 else f"Mn_{letter}"
            try:
                width, run, space = (float(values[key + "_w"]), float(values[key + "_cr"]),
                                     float(values[key]))
            except (KeyError, TypeError, ValueError):
                raise CheckError(f"{path}: no numeric {key}, {key}_w and {key}_cr") from None
            rules.append((f"M{metal}.{letter}", metal, width, run, space))
    return rules


def findings(region, width, run, space, dbu):
    """Centres (x, y) in um of the rule's findings on one merged metal region."""
    to_dbu = lambda value: int(round(value / dbu))
    wide = region.sized(-to_dbu(width / 2)).sized(to_dbu(width / 2))
    wide_edges = wide.edges() & region.edges()
    pairs = region.space_check(to_dbu(space), False, db.Metrics.Euclidian, None,
                               to_dbu(run) + 1, None)
    centres = []
    for pair in pairs.each():
        on_wide = max((db.Edges([edge]) & wide_edges).length() for edge in (pair.first, pair.second))
        if on_wide > to_dbu(run):
            box = pair.bbox()
            centres.append((round(box.center().x * dbu, 3), round(box.center().y * dbu, 3)))
    return sorted(centres)


def check_cell(layout, cell, rules):
    """Findings of every rule on one cell, flat with its subcells: {rule: centres}."""
    regions = {}
    for metal, layer in METALS.items():
        index = layout.find_layer(*layer)
        if index is not None:
            regions[metal] = db.Region(cell.begin_shapes_rec(index))
            regions[metal].merge()
    result = {}
    for name, metal, width, run, space in rules:
        if metal not in regions:
            continue
        found = findings(regions[metal], width, run, space, layout.dbu)
        if found:
            result[name] = found
    return result


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise CheckError(f"{path}: {exc}") from None
    if layout.cells() == 0:
        raise CheckError(f"{path}: no cell")
    return layout


def check_file(path, cells=None, rules=None):
    """{cell: {rule: centres}} for the named cells, or every cell of the file."""
    layout = read_layout(path)
    rules = kit_rules() if rules is None else rules
    names = cells or [cell.name for cell in layout.each_cell()]
    result = {}
    for name in names:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path}: no cell {name}")
        result[name] = check_cell(layout, cell, rules)
    return result


def describe(width, run, space):
    return (f"Min. space beside a line wider than {width} um, over a run of more than "
            f"{run} um, is {space} um")


def report(result, rules):
    """One line a cell and rule with findings."""
    sizes = {name: (width, run, space) for name, _, width, run, space in rules}
    lines = []
    for cell in sorted(result):
        for rule in sorted(result[cell]):
            centres = result[cell][rule]
            shown = ", ".join(f"({x:g}, {y:g})" for x, y in centres[:3])
            more = f" and {len(centres) - 3} more" if len(centres) > 3 else ""
            lines.append(f"{cell}/{rule}: {len(centres)} of '{describe(*sizes[rule])}' "
                         f"at {shown}{more}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vartwa.wide_space",
                                     description="The kit's wide-line spacing rules on a GDS file")
    parser.add_argument("gds")
    parser.add_argument("--cell", action="append", default=[], help="a cell to check (default: every cell)")
    args = parser.parse_args(argv)
    try:
        rules = kit_rules()
        result = check_file(args.gds, args.cell, rules)
    except CheckError as exc:
        print(f"wide_space: {exc}", file=sys.stderr)
        return 2
    lines = report(result, rules)
    for line in lines:
        print(line)
    print(f"wide_space: {len(result)} cells checked, {len(lines)} with findings")
    return 1 if lines else 0


if __name__ == "__main__":
    sys.exit(main())
