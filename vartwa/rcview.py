# ------------------------------------------------------------------------------
# rcview.py    Resistors of the resistance-extracted core, and edited copies
# ------------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

# ---------------------------------------------------------------- classes
# Magic names the pieces of a net NET__PIECE; the net decides the class.
SIZES = (
    ("under 1 ohm",          1.0),
    ("1 to 100 ohm",         100.0),
    ("100 ohm to 100 kohm",  1e5),
    ("100 kohm and more",    math.inf),
)
CELL_NETS = (
    ("emitter",   r"xc(\d)_e"),
    ("base",      r"g(\d)|xc(\d)_bi"),
    ("collector", r"d(\d)|xc(\d)_mid"),
    ("bypass",    r"xc(\d)_cbd?"),
)
NAMED = (
    ("VSS",          r"vss"),
    ("VCC",          r"vcc"),
    ("terminations", r"gt|dt|xbt_.*|xct_.*"),
    ("line ends",    r"rfin|rfout|g0|dout"),
)

class RcViewError(ValueError):
    pass


def net_of(node):
    match = re.match(r"(.+?)__(?=[^_])", node)
    return match[1] if match else node


def net_class(net):
    name = net.lower()
    for label, pattern in NAMED:
        if re.fullmatch(pattern, name):
            return label
    for label, pattern in CELL_NETS:
        match = re.fullmatch(pattern, name)
        if match:
            return f"cell {next(group for group in match.groups() if group)} {label}"
    return "bias side and other"


def size_class(ohms):
    return next(label for label, limit in SIZES if ohms < limit)


def resistors(text):
    """Name, the two nodes and the value of every resistor of the core, in the order written."""
    found = []
    for line in text.split("\n"):
        if line[:1] not in ("R", "r"):
            continue
        words = line.split()
        try:
            ohms = float(words[3])
        except (IndexError, ValueError):
            raise RcViewError(f"cannot read the resistor '{line.strip()}'") from None
        if not math.isfinite(ohms) or ohms < 0:
            raise RcViewError(f"resistor {words[0]} has the value {words[3]}")
        found.append((words[0], words[1], words[2], ohms))
    if not re.search(r"(?im)^\.subckt\s", text) or not re.search(r"(?im)^\.ends", text):
        raise RcViewError("the netlist holds no subcircuit")
    wires = [entry for entry in found if not entry[0].lower().startswith("rfloat")]
    if not wires:
        raise RcViewError("the netlist holds no wiring resistor, so it is no resistance extraction")
    return wires


def classify(text):
    """Count and sum of the wiring resistors, by the class of their net and by size."""
    table = defaultdict(lambda: [0, 0.0])
    for name, first, second, ohms in resistors(text):
        if net_of(first) != net_of(second):
            raise RcViewError(f"resistor {name} joins the nets {net_of(first)} and {net_of(second)}")
        row = table[(net_class(net_of(first)), size_class(ohms))]
        row[0] += 1
        row[1] += ohms
    return dict(table)


def _order(key):
    group, size = key
    kind = (1, group.split()[1], group.split()[2]) if group.startswith("cell ") else (0, group, "")
    return kind, [label for label, _ in SIZES].index(size)


def table_text(table):
    lines = [f"{'class':<24}{'size':<22}{'count':>7}{'sum, ohm':>14}"]
    for key in sorted(table, key=_order):
        count, total = table[key]
        lines.append(f"{key[0]:<24}{key[1]:<22}{count:>7}{total:>14.6g}")
    count = sum(row[0] for row in table.values())
    lines.append(f"{'all':<24}{'':<22}{count:>7}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Edited copies
# ------------------------------------------------------------------------------

def joined(text, nodes, into):
    """The netlist with the listed nodes renamed to into, and resistors and capacitors left across one node dropped."""
    names = {node: into for node in nodes}
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if line[:1] in ("R", "r", "C", "c", "X", "x", "L", "l") and len(words) > 2:
            words = [words[0]] + [names.get(word, word) for word in words[1:]]
            if line[:1] in ("R", "r", "C", "c") and words[1] == words[2]:
                continue
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines)


def shorted(text, groups):
    """The netlist with every piece of the nets in the listed classes joined to its net."""
    nets = defaultdict(set)
    for _, first, second, _ in resistors(text):
        for node in (first, second):
            if net_class(net_of(node)) in groups:
                nets[net_of(node)].add(node)
    if not nets:
        raise RcViewError(f"no resistor in the classes {', '.join(groups)}")
    for net, pieces in nets.items():
        text = joined(text, pieces - {net}, net)
    return text


def revalued(text, values):
    """The netlist with the named resistors set to new values in ohm."""
    left = dict(values)
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if words and words[0] in left:
            words[3] = f"{left.pop(words[0]):.6g}"
            line = " ".join(words)
        lines.append(line)
    if left:
        raise RcViewError(f"no resistor {', '.join(sorted(left))}")
    return "\n".join(lines)


def emitter_resistors(text, cells=range(1, 7)):
    """The resistor from each gain cell's HBT emitter node to RE, which Magic lands on finger 1."""
    found = {}
    wires = resistors(text)
    for cell in cells:
        net = f"xc{cell}_e"
        match = [name for name, first, second, _ in wires
                 if net in (first, second) and {net_of(first), net_of(second)} == {net}]
        if len(match) != 1:
            raise RcViewError(f"cell {cell}: {len(match)} resistors leave {net}, not one")
        found[cell] = match[0]
    return found


def effective(text, first, second):
    """Resistance in ohm between two nodes through the resistors of their net."""
    net = net_of(first)
    if net_of(second) != net:
        raise RcViewError(f"{first} and {second} are on different nets")
    wires = [entry for entry in resistors(text) if net_of(entry[1]) == net]
    nodes = sorted({node for _, a, b, _ in wires for node in (a, b)})
    missing = [node for node in (first, second) if node not in nodes]
    if missing:
        raise RcViewError(f"no resistor reaches {', '.join(missing)}")
    index = {node: place for place, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for _, a, b, ohms in wires:
        conductance = 1.0 / max(ohms, 1e-9)
        for i, j in ((index[a], index[b]), (index[b], index[a])):
            matrix[i, i] += conductance
            matrix[i, j] -= conductance
    # The second node is the reference; the first takes 1 A.
    keep = [place for place in range(len(nodes)) if place != index[second]]
    current = np.zeros(len(keep))
    current[keep.index(index[first])] = 1.0
    try:
        volts = np.linalg.solve(matrix[np.ix_(keep, keep)], current)
    except np.linalg.LinAlgError:
        raise RcViewError(f"{first} and {second} are not joined by resistors") from None
    return float(volts[keep.index(index[first])])


def opened_above(text, ohms):
    """The netlist without wiring resistors of ohms and more."""
    lines = []
    for line in text.split("\n"):
        words = line.split()
        if line[:2] in ("Rw", "rw") and len(words) > 3 and float(words[3]) >= ohms:
            continue
        lines.append(line)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Bench runs on a copy
# ------------------------------------------------------------------------------

def run_settings(run):
    """The environment that signoff gave the sp bench in a run folder, from its header."""
    header = Path(run, "header.spice")
    try:
        text = header.read_text()
    except OSError as exc:
        raise RcViewError(f"cannot read {header}: {exc}") from None
    found = {
        "SIGNOFF_CORNER": re.search(r"\A\*\s*(\S+)", text),
        "SIGNOFF_TEMP":   re.search(r"(?m)^\.temp\s+(\S+)", text),
        "SIGNOFF_VDD":    re.search(r"(?m)^\.param\s+vdd\s*=\s*(\S+)", text),
        "SIGNOFF_IREF":   re.search(r"(?m)^\.param\s+iref\s*=\s*(\S+)", text),
        "SIGNOFF_SEED":   re.search(r"(?m)^\.option\s+seed=(\d+)", text),
    }
    missing = [name for name, match in found.items() if not match]
    if missing:
        raise RcViewError(f"{header} gives no {', '.join(missing)}")
    # The run folder is OUT/spec/BENCH/CORNER, and OUT/spice holds signoff's start-up file.
    init = Path(run).resolve().parents[2] / "spice"
    if not (init / ".spiceinit").is_file():
        raise RcViewError(f"{init} holds no .spiceinit")
    # The copies run here already hold their wiring, so the bench must not add
    # the cells' computed wiring a second time.
    settings = {name: match[1] for name, match in found.items()}
    settings.update(SIGNOFF_HEADER=str(header.resolve()), SPICE_USERINIT_DIR=str(init), VARTWA_RC_VIEW="1")
    return settings


def run_bench(netlist, run, out):
    """Run the sp bench on another netlist as signoff ran it in a run folder, and return its figures."""
    folder = Path(out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, **run_settings(run), SIGNOFF_NETLIST=str(Path(netlist).resolve()),
                       SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "vartwa.bench", "sp"], env=environment,
                            capture_output=True, text=True, cwd=Path(__file__).resolve().parent.parent)
    (folder / "command.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RcViewError(f"the sp bench failed on {netlist}; see {folder / 'command.log'}")
    return dict(re.findall(r"(?m)^([a-z][a-z0-9_]*) = (\S+)$", result.stdout))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

FIGURES = ("s21_min_db", "s21_ripple_db", "s11_max_db", "s22_max_db", "mu_min", "cell_current_ma")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vartwa.rcview",
                                     description="Classify the resistors of a resistance extraction, edit a copy, "
                                                 "or run the sp bench on a copy.")
    commands = parser.add_subparsers(dest="command", required=True)
    classify_command = commands.add_parser("classify", help="count and sum the resistors by class and size")
    classify_command.add_argument("netlist")
    edit = commands.add_parser("edit", help="write an edited copy")
    edit.add_argument("netlist")
    edit.add_argument("out")
    edit.add_argument("--emitter-ohm", type=float, help="value of each gain cell's emitter resistor")
    edit.add_argument("--short", action="append", default=[], metavar="CLASS",
                      help="join the pieces of every net of a class, as the table names it")
    edit.add_argument("--open-above", type=float, help="drop wiring resistors of this many ohm and more")
    run = commands.add_parser("run", help="run the sp bench on a netlist as signoff ran it in RUN")
    run.add_argument("netlist")
    run.add_argument("run", help="signoff's run folder of the sp bench at the corner, OUT/spec/sp/CORNER")
    run.add_argument("out")
    args = parser.parse_args(argv)
    try:
        if args.command == "classify":
            print(table_text(classify(Path(args.netlist).read_text())))
            return 0
        if args.command == "run":
            figures = run_bench(args.netlist, args.run, args.out)
            print(" ".join(f"{name}={figures.get(name, 'missing')}" for name in FIGURES))
            return 0 if all(name in figures for name in FIGURES) else 1
        text = Path(args.netlist).read_text()
        if args.emitter_ohm is not None:
            text = revalued(text, {name: args.emitter_ohm for name in emitter_resistors(text).values()})
        if args.short:
            text = shorted(text, args.short)
        if args.open_above is not None:
            text = opened_above(text, args.open_above)
        Path(args.out).write_text(text)
    except (OSError, RcViewError) as exc:
        print(f"rcview: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
