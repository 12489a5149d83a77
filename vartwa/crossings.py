# ------------------------------------------------------------------------------
# crossings.py    Figure tables of corner and inductor-form runs
# ------------------------------------------------------------------------------

import argparse
import itertools
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
LOCKED = [ROOT / "signoff/vartwa.limits.toml", ROOT / "signoff/vartwa.toml"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.M)

# ---------------------------------------------------------------- tables
SKIN_CORNERS = ("typ", "slow", "fast")
SKIN_FIGURES = ("s21_min_db", "s21_ripple_db", "s11_max_db", "s22_max_db", "mu_min")

CROSSING_FIGURES = (
    ("sp",  "s21_min_db"),
    ("sp",  "s21_ripple_db"),
    ("sp",  "s11_max_db"),
    ("sp",  "s22_max_db"),
    ("sp",  "mu_min"),
    ("sp",  "trim_code"),
    ("sp",  "trim_out_of_range"),
    ("dc",  "vce_max_v"),
    ("dc",  "power_mw"),
    ("dac", "dac_span_low"),
    ("dac", "dac_span_high"),
    ("dac", "dac_step_max"),
    ("dac", "dac_step_min"),
    ("dac", "dac_monotonic"),
)


class RunError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def run_folder(out, bench, where):
    """signoff names a run's folder after its corner and conditions, as 'slow_temp_85_vdd_2.25'."""
    return Path(out, "spec", bench, re.sub(r"[ =]", "_", where))


def read_figures(folder):
    """Every 'name = number' line that a bench printed, from its command or deck log."""
    logs = [path for path in (Path(folder, "command.log"), Path(folder, "run.log")) if path.is_file()]
    if not logs:
        raise RunError(f"{folder}: no run log, so the run did not take place")
    figures = {}
    for name, text in FIGURE.findall(logs[0].read_text(errors="replace")):
        try:
            value = float(text)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise RunError(f"{logs[0]}: {name} = {text}")
        figures[name] = value
    if not figures:
        raise RunError(f"{logs[0]}: no figures, so the run failed")
    return figures


def figure(runs, out, bench, where, name):
    key = (bench, where)
    if key not in runs:
        runs[key] = read_figures(run_folder(out, bench, where))
    if name not in runs[key]:
        raise RunError(f"{run_folder(out, bench, where)}: no figure {name}")
    return runs[key][name]


# ------------------------------------------------------------------------------
# Rows and limits
# ------------------------------------------------------------------------------

def load(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as exc:
        raise RunError(f"{path}: {exc}") from None


def conditions(config, row):
    """The corner and conditions of each run that a row reads, as signoff writes them."""
    corners = row.get("corners", [corner["name"] for corner in config["corner"]])
    at = row.get("at", {})
    names = sorted(at)
    values = [at[name] if isinstance(at[name], list) else [at[name]] for name in names]
    return [" ".join([corner, *(f"{name}={value}" for name, value in zip(names, combination))])
            for corner in corners for combination in itertools.product(*values)]


def bounds(row):
    return [(kind, row[kind]) for kind in ("min", "max") if kind in row]


def locked_bounds():
    found = {}
    for path in LOCKED:
        for row in load(path).get("spec", []):
            found.setdefault(row["figure"], set()).update(bounds(row))
    return found


def check_limits(rows):
    """Each row's limit must be one that the locked configuration gives for the same figure."""
    locked = locked_bounds()
    for row in rows:
        for bound in bounds(row):
            if bound not in locked.get(row["figure"], set()):
                raise RunError(f"row {row['name']}: {bound[0]} {bound[1]} of {row['figure']} is not a locked limit")


def misses(row, value):
    return any((kind == "min" and value < limit) or (kind == "max" and value > limit) for kind, limit in bounds(row))


def limit_text(rows):
    signs = {"min": ">=", "max": "<="}
    return ", ".join(dict.fromkeys(f"{signs[kind]} {limit:g}" for row in rows for kind, limit in bounds(row))) or "-"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(value, name):
    if name in ("trim_code", "trim_out_of_range", "dac_monotonic"):
        return f"{value:.0f}"
    return f"{value:.4g}"


def aligned(header, rows):
    lines = [header] + rows
    widths = [max(len(line[i]) for line in lines) for i in range(len(header))]
    return "\n".join("  ".join(value.ljust(width) if i == 0 else value.rjust(width)
                               for i, (value, width) in enumerate(zip(line, widths))).rstrip() for line in lines)


def sp_figures(folders):
    """(corner, figure, values in the folders' order) of the sp figures and the code ends' mu."""
    runs = [{} for _ in folders]
    found = []
    for corner in SKIN_CORNERS:
        for name in SKIN_FIGURES:
            found.append((corner, name, name, [figure(run, folder, "sp", corner, name)
                                               for run, folder in zip(runs, folders)]))
        for code in (0, 15):
            where = f"{corner} trim_code={code}"
            found.append((corner, f"mu_min, code {code}", "mu_min",
                          [figure(run, folder, "sp", where, "mu_min") for run, folder in zip(runs, folders)]))
    return found


def skin_table(series, skin):
    header = ["corner", "figure", "fixed R", "skin R", "change"]
    rows = [[corner, label, number(plain, name), number(swapped, name), f"{swapped - plain:+.3g}"]
            for corner, label, name, (plain, swapped) in sp_figures([series, skin])]
    return aligned(header, rows)


def compare_table(labelled):
    """The sp figures of several runs side by side, each column headed by its label."""
    if not labelled:
        raise RunError("no runs to compare")
    labels, folders = zip(*labelled)
    header = ["corner", "figure", *labels]
    rows = [[corner, label, *(number(value, name) for value in values)]
            for corner, label, name, values in sp_figures(folders)]
    return aligned(header, rows)


STABILITY_FIGURES = ("mu_min", "mu_min_100", "mu_min_100_ghz", "k_min_100", "k_min_100_ghz", "s21_peak_db",
                     "s21_peak_ghz")


def stability_table(labelled, corner="fast"):
    """mu to 60 and to 100 GHz, Rollett's K and the S21 peak of each run at the trimmed code and
    codes 0 and 15."""
    if not labelled:
        raise RunError("no runs to compare")
    header = ["run", "code", *STABILITY_FIGURES]
    rows = []
    for label, folder in labelled:
        runs = {}
        for code, where in (("trim", corner), ("0", f"{corner} trim_code=0"), ("15", f"{corner} trim_code=15")):
            rows.append([label, code, *(f"{figure(runs, folder, 'sp', where, name):.4g}" for name in STABILITY_FIGURES)])
    return aligned(header, rows)


def labelled_run(text):
    label, _, folder = text.partition("=")
    if not label or not folder:
        raise argparse.ArgumentTypeError(f"'{text}' is not LABEL=FOLDER")
    return label, Path(folder)


def corner_label(config, where):
    words = where.split()
    corner = next(corner for corner in config["corner"] if corner["name"] == words[0])
    at = dict(word.split("=") for word in words[1:])
    return words[0], f"{float(at.get('vdd', corner['vdd'])):g} V {float(at.get('temp', corner['temp'])):g} C"


def crossings_table(config_path, out):
    config = load(config_path)
    rows = config.get("spec", [])
    if not rows or "corner" not in config:
        raise RunError(f"{config_path}: no rows or no corners")
    check_limits(rows)

    columns = list(dict.fromkeys(where for row in rows for where in conditions(config, row)))
    labels = [corner_label(config, where) for where in columns]
    runs = {}
    header = ["figure", "limit", *(label[0] for label in labels)]
    table = [["", "", *(label[1] for label in labels)]]
    for bench, name in CROSSING_FIGURES:
        own = [row for row in rows if row["figure"] == f"{bench}.{name}"]
        table.append([name, limit_text(own), *(number(figure(runs, out, bench, where, name), name) for where in columns)])

    found = []
    for row in rows:
        bench, name = row["figure"].split(".")
        for where in conditions(config, row):
            value = figure(runs, out, bench, where, name)
            if misses(row, value):
                found.append(f"{row['name']}: {name} = {value:.4g} ({limit_text([row])}) at {where}")
    for where in columns:
        if figure(runs, out, "sp", where, "trim_out_of_range"):
            found.append(f"trim: code {figure(runs, out, 'sp', where, 'trim_code'):.0f} out of range at {where}")
    return aligned(header, table), found


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vartwa.crossings")
    commands = parser.add_subparsers(dest="command", required=True)
    skin = commands.add_parser("skin", help="sp figures of the series and skin-effect line inductors")
    skin.add_argument("series", type=Path)
    skin.add_argument("skin", type=Path)
    compare = commands.add_parser("compare", help="sp figures of several runs side by side")
    compare.add_argument("runs", type=labelled_run, nargs="+", metavar="LABEL=FOLDER")
    stability = commands.add_parser("stability", help="mu, K and the S21 peak to 100 GHz of several runs")
    stability.add_argument("runs", type=labelled_run, nargs="+", metavar="LABEL=FOLDER")
    stability.add_argument("--corner", default="fast")
    corners = commands.add_parser("corners", help="figures of a corner configuration against its rows")
    corners.add_argument("config", type=Path)
    corners.add_argument("out", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "skin":
            print(skin_table(args.series, args.skin))
            return 0
        if args.command == "stability":
            print(stability_table(args.runs, args.corner))
            return 0
        if args.command == "compare":
            print(compare_table(args.runs))
            return 0
        text, found = crossings_table(args.config, args.out)
    except RunError as exc:
        print(f"crossings: {exc}", file=sys.stderr)
        return 2
    print(text)
    print(f"\n{len(found)} {'miss' if len(found) == 1 else 'misses'}" + (":" if found else ""))
    for line in found:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
