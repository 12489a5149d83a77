# ------------------------------------------------------------------------------
# bench_tables.py    Splices bench figures into the datasheet
# ------------------------------------------------------------------------------

import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from vartwa.tables import TableError, splice_between  # noqa: E402

CORNERS = ("typ", "slow", "fast")
ROOT    = Path(__file__).resolve().parent.parent
MACRO   = ROOT / "design/spice/vartwa.spice"
MODELS  = ROOT / "design/spice/vartwa_inductors.spice"

# The line inductor model's series resistance, Q of 12 at 10 GHz, and the choke's.
LINE_LOSS  = "2*3.14159265*10e9*l/12"
LINE_Q     = (12.0, 10e9)
CHOKE_LOSS = "R1 M B 2"
CHOKE_OHM  = 2.0

# part, between, inductance parameter and factor, DC figure of the dc bench (None: no DC)
PARTS = (
    ("XLG0",            "G0 to G1",    "lendg",  1.0, None),
    ("XLG1 to XLG5",    "G1 to G6",    "lsec",   1.0, "base_section6_ma"),
    ("XLG6",            "G6 to GT",    "lsec",   0.5, "base_section6_ma"),
    ("XCH (choke)",     "VCC to DT",   "lchoke", 1.0, "choke_current_ma"),
    ("XLD0",            "DT to D1",    "lsec",   0.5, "collector_section0_ma"),
    ("XLD1 to XLD5",    "D1 to D6",    "lsec",   1.0, "collector_section1_ma"),
    ("XLD6",            "D6 to DOUT",  "lendd",  1.0, None),
)


@dataclass(frozen=True)
class Table:
    bench:   str
    columns: tuple          # (heading, figure, decimals[, scale])
    kind:    str = "points"  # a line for each run, the least and greatest of each figure, or
                             # each figure at the corners with its worst over every run


TABLES = {
    "supply": Table("dc", (
        ("VCC (V)",                   "vdd_v",             2),
        ("Temperature (C)",           "temp_c",            0),
        ("Supply current (mA)",       "supply_current_ma", 2),
        ("Power (mW)",                "power_mw",          1),
        ("Choke current (mA)",        "choke_current_ma",  2),
        ("IREF pin (V)",              "iref_pin_v",        3),
    )),
    "stress": Table("stress", (
        ("V_CE, quiescent (V)",       "quiet_vce_max_v",   3),
        ("Power, quiescent (mW)",     "quiet_power_mw",    1),
        ("V_CE, RF peak (V)",         "rf_vce_peak_v",     3),
        ("V_CB, RF peak (V)",         "rf_vcb_peak_v",     3),
        ("V_BE, RF peak (V)",         "rf_vbe_peak_v",     3),
        ("V_EB, RF peak (V)",         "rf_veb_peak_v",     3),
        ("V_CE at high IREF (V)",     "iref_vce_max_v",    3),
        ("Power at high IREF (mW)",   "iref_power_mw",     1),
    )),
    "psrr": Table("psrr", (
        ("Largest gain, 10 MHz to 20 GHz (dB)", "vcc_rfout_max_db",      2),
        ("At (MHz)",                            "vcc_rfout_max_ghz",     0, 1e3),
        ("Largest gain, 1 to 20 GHz (dB)",      "vcc_rfout_band_max_db", 2),
        ("100 MHz (dB)",                        "vcc_rfout_100mhz_db",   2),
        ("1 GHz (dB)",                          "vcc_rfout_1ghz_db",     2),
        ("10 GHz (dB)",                         "vcc_rfout_10ghz_db",    2),
    )),
    "levels": Table("settle", (
        ("TRIM pin, 10 % point (V)",                        "trim_vil_v",         2, 1.0, "min"),
        ("TRIM pin, 90 % point (V)",                        "trim_vih_v",         2, 1.0, "max"),
        ("TRIM pin, each leg within 0.1 step of off (V)",   "trim_off_below_v",   2, 1.0, "min"),
        ("TRIM pin, each leg within 0.1 step of on (V)",    "trim_on_above_v",    2, 1.0, "max"),
        ("TEST, 10 % point (V)",                            "test_vil_v",         2, 1.0, "min"),
        ("TEST, 90 % point (V)",                            "test_vih_v",         2, 1.0, "max"),
        ("TRIM pin capacitance (fF)",                       "trim_cap_ff",        0, 1.0, "max"),
        ("TEST capacitance (fF)",                           "test_cap_ff",        0, 1.0, "max"),
    ), kind="figures"),
    "settle": Table("settle", (
        ("VCC ramp from 0 V in 1 us, gain cells (ns)",      "settle_powerup_ns",          0, 1.0, "max"),
        ("VCC ramp from 0 V in 100 ns, gain cells (ns)",    "settle_powerup_fast_ns",     0, 1.0, "max"),
        ("Overshoot after the 100 ns ramp (%)",             "overshoot_powerup_fast_pct", 1, 1.0, "max"),
        ("Trim code 7 to 8, gain cells (ns)",               "settle_trim_step_ns",        0, 1.0, "max"),
        ("Overshoot after code 7 to 8 (steps)",             "overshoot_trim_step_steps",  2, 1.0, "max"),
        ("Trim code 0 to 15, gain cells (ns)",              "settle_trim_full_ns",        0, 1.0, "max"),
        ("TEST high, replica (ns)",                         "settle_test_on_ns",          0, 1.0, "max"),
        ("TEST high, gain cells (ns)",                      "settle_test_on_cell_ns",     0, 1.0, "max"),
        ("TEST high, gain cells' largest dip (%)",          "test_on_glitch_pct",         1, 1.0, "max"),
        ("TEST low, replica (ns)",                          "settle_test_off_ns",         1, 1.0, "max"),
        ("TEST low, gain cells (ns)",                       "settle_test_off_cell_ns",    1, 1.0, "max"),
        ("TEST low, gain cells' largest rise (%)",          "test_off_glitch_pct",        1, 1.0, "max"),
    ), kind="figures"),
    "powerup": Table("dc", (
        ("Largest V_CE of any HBT, VCC at 0 V, IREP at 2.5 V (uV)", "unpowered_vce_max_v", 2, 1e6),
        ("Current into IREP, VCC at 0 V (nA)",                      "unpowered_irep_ua",   2, 1e3),
        ("Largest V_CE of any HBT over the ramp, TEST low (V)",     "vce_ramp_peak_v",     3),
    ), kind="extremes"),
}


def markers(name, bench=None):
    bench = bench or (TABLES[name].bench if name in TABLES else BUILDERS[name][0])
    return (f".. {name} table: generated by doc/bench_tables.py from the {bench} bench's runs",
            f".. end of {name} table")


def figures(path):
    """The 'name = number' lines of one bench run's log."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise TableError(f"{path}: {exc}") from None
    found = {}
    for line in text.split("\n"):
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise TableError(f"{path}: {line.strip()!r} is not a number") from None
    return found


def points(run, bench):
    """(corner, figures) of every run of a bench, corners in order, then by supply and temperature."""
    found = []
    for log in sorted(Path(run, "spec", bench).glob("*/command.log")):
        corner = log.parent.name.split("_")[0]
        if corner not in CORNERS:
            raise TableError(f"{log}: {log.parent.name} is not a run at {', '.join(CORNERS)}")
        found.append((corner, figures(log)))
    if not found:
        raise TableError(f"{run}: no run of the {bench} bench")
    missing = sorted({corner for corner in CORNERS} - {corner for corner, _ in found})
    if missing:
        raise TableError(f"{run}: the {bench} bench has no run at {', '.join(missing)}")
    # a corner's own run and a range end at the same supply and temperature are one point
    unique = {}
    for corner, values in found:
        key = (corner, values.get("vdd_v"), values.get("temp_c")) if "vdd_v" in values else (corner, len(unique))
        unique.setdefault(key, (corner, values))
    return sorted(unique.values(), key=lambda item: (CORNERS.index(item[0]), item[1].get("vdd_v", 0.0),
                                                     item[1].get("temp_c", 0.0)))


def where(corner, values):
    if "vdd_v" in values and "temp_c" in values:
        return f"{corner}, {values['vdd_v']:g} V, {values['temp_c']:g} C"
    return corner


def column(spec):
    heading, figure, decimals, *rest = spec
    return heading, figure, decimals, rest[0] if rest else 1.0


def worst_of(spec):
    return spec[4] if len(spec) > 4 else "max"


def table(name, run):
    spec = TABLES[name]
    rows = points(run, spec.bench)
    columns = [column(entry) for entry in spec.columns]
    for corner, values in rows:
        missing = [figure for _heading, figure, _decimals, _scale in columns if figure not in values]
        if missing:
            raise TableError(f"{run}: a {spec.bench} run at {corner} gives no {', '.join(missing)}")

    lines = [".. list-table::", "   :header-rows: 1", ""]
    if spec.kind == "extremes":
        lines += ["   * - Figure", "     - Least", "     - Greatest", "     - Where greatest"]
        for heading, figure, decimals, scale in columns:
            least = min(rows, key=lambda row: row[1][figure])
            most = max(rows, key=lambda row: row[1][figure])
            lines += [f"   * - {heading}", f"     - {least[1][figure] * scale:.{decimals}f}",
                      f"     - {most[1][figure] * scale:.{decimals}f}", f"     - {where(*most)}"]
        return "\n".join(lines)

    if spec.kind == "figures":
        missing = [corner for corner in CORNERS if not Path(run, "spec", spec.bench, corner, "command.log").is_file()]
        if missing:
            raise TableError(f"{run}: the {spec.bench} bench has no run at {', '.join(missing)} itself")
        own = {corner: figures(Path(run, "spec", spec.bench, corner, "command.log")) for corner in CORNERS}
        for corner, values in own.items():
            absent = [figure for _heading, figure, *_rest in spec.columns if figure not in values]
            if absent:
                raise TableError(f"{run}: the {spec.bench} run at {corner} gives no {', '.join(absent)}")
        lines += ["   * - Figure", *(f"     - {corner}" for corner in CORNERS), "     - Worst", "     - Where worst"]
        for entry in spec.columns:
            heading, figure, decimals, scale = column(entry)
            pick = min if worst_of(entry) == "min" else max
            worst = pick(rows, key=lambda row: row[1][figure])
            lines += [f"   * - {heading}", *(f"     - {own[corner][figure] * scale:.{decimals}f}" for corner in CORNERS),
                      f"     - {worst[1][figure] * scale:.{decimals}f}", f"     - {where(*worst)}"]
        return "\n".join(lines)

    lines.append("   * - Corner")
    lines += [f"     - {heading}" for heading, _figure, _decimals, _scale in columns]
    for corner, values in rows:
        lines.append(f"   * - {corner}")
        lines += [f"     - {values[figure] * scale:.{decimals}f}" for _heading, figure, decimals, scale in columns]
    return "\n".join(lines)


def macro_defaults(path=MACRO):
    """The section and choke inductances, in H, that the macro's subcircuit line gives."""
    try:
        text = re.sub(r"\n\+", " ", Path(path).read_text())
    except (OSError, UnicodeDecodeError) as exc:
        raise TableError(f"{path}: {exc}") from None
    line = next((line for line in text.split("\n") if re.match(r"(?i)\.subckt\s+vartwa\s", line)), None)
    if line is None:
        raise TableError(f"{path}: no .subckt vartwa")
    found = {name: float(value) * 1e-9 for name, value in re.findall(r"\b(l\w+)=([0-9.]+)n\b", line)}
    missing = sorted({part[2] for part in PARTS} - set(found))
    if missing:
        raise TableError(f"{path}: no default for {', '.join(missing)}")
    return found


def loss_forms(path=MODELS):
    """The line and choke resistances must still be the forms that the table states."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise TableError(f"{path}: {exc}") from None
    for form in (LINE_LOSS, CHOKE_LOSS):
        if form not in text:
            raise TableError(f"{path}: the loss form {form!r} is gone, so the parts table is out of date")


def parts_table(run, macro=MACRO, models=MODELS):
    loss_forms(models)
    values = macro_defaults(macro)
    rows = points(run, "dc")
    q, frequency = LINE_Q
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Part", "     - Between", "     - Inductance (nH)",
             "     - Resistance (ohm)", "     - Largest DC current (mA)", "     - DC drop (mV)"]
    for part, between, parameter, factor, figure in PARTS:
        inductance = values[parameter] * factor
        ohm = CHOKE_OHM if parameter == "lchoke" else 2 * 3.14159265 * frequency * inductance / q
        if figure is None:
            current = 0.0
        else:
            missing = [corner for corner, found in rows if figure not in found]
            if missing:
                raise TableError(f"{run}: a dc run at {missing[0]} gives no {figure}")
            current = max(found[figure] for _corner, found in rows)
        lines += [f"   * - {part}", f"     - {between}", f"     - {inductance * 1e9:.3f}", f"     - {ohm:.3f}",
                  f"     - {current:.3f}" if figure else "     - none", f"     - {current * ohm:.1f}"]
    return "\n".join(lines)


# ---------------------------------------------------------------- low-frequency corner
# Each folder under the run holds the prbs and psrr benches at typ for one choke.
PRBS_CORNER  = "typ"
PRBS_COLUMNS = (
    ("Lower corner (MHz)",                          "prbs", "lower_corner_mhz",    0),
    ("PRBS7 eye opening (%)",                       "prbs", "prbs7_eye_pct",       0),
    ("PRBS7 sag, {prbs7_run_ones_bits} ones (%)",   "prbs", "prbs7_sag_ones_pct",  0),
    ("PRBS7 sag, {prbs7_run_zeros_bits} zeros (%)", "prbs", "prbs7_sag_zeros_pct", 0),
    ("With 31-bit runs, eye opening (%)",           "prbs", "run31_eye_pct",       0),
    ("Sag, {run31_run_ones_bits} ones (%)",         "prbs", "run31_sag_ones_pct",  0),
    ("Sag, {run31_run_zeros_bits} zeros (%)",       "prbs", "run31_sag_zeros_pct", 0),
    ("VCC to RFOUT, largest (dB)",                  "psrr", "vcc_rfout_max_db",    1),
    ("At (MHz)",                                    "psrr", "vcc_rfout_max_ghz",   0, 1e3),
)


def choke_runs(run):
    """(choke in nH, {bench: figures}) of every folder under run, by choke."""
    own = round(macro_defaults()["lchoke"] * 1e9, 6)
    folders = sorted(path for path in Path(run).iterdir() if path.is_dir()) if Path(run).is_dir() else []
    if not folders:
        raise TableError(f"{run}: no prbs runs")
    found = {}
    for folder in folders:
        logs = {bench: folder / "spec" / bench / PRBS_CORNER / "command.log" for bench in ("prbs", "psrr")}
        missing = [bench for bench, log in logs.items() if not log.is_file()]
        if missing:
            raise TableError(f"{folder}: no {' or '.join(missing)} run at {PRBS_CORNER}")
        values = {bench: figures(log) for bench, log in logs.items()}
        chokes = {values["prbs"].get("choke_nh"), values["psrr"].get("choke_nh", own)}
        if None in chokes or len(chokes) != 1:
            raise TableError(f"{folder}: the prbs and psrr runs do not name one choke")
        choke = chokes.pop()
        if choke in found:
            raise TableError(f"{folder}: a second run with the {choke:g} nH choke")
        found[choke] = values
    if own not in found:
        raise TableError(f"{run}: no run with the macro's own {own:g} nH choke")
    return sorted(found.items())


def prbs_table(run):
    rows = choke_runs(run)
    headings = []
    for heading, *_rest in PRBS_COLUMNS:
        names = re.findall(r"\{(\w+)\}", heading)
        for name in names:
            counts = {values["prbs"].get(name) for _choke, values in rows}
            if None in counts or len(counts) != 1:
                raise TableError(f"{run}: the runs do not give one {name}")
        headings.append(heading.format(**{name: f"{rows[0][1]['prbs'][name]:g}" for name in names}))

    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Choke (nH)", *(f"     - {text}" for text in headings)]
    for choke, values in rows:
        lines.append(f"   * - {choke:g}")
        for heading, bench, figure, decimals, *scale in PRBS_COLUMNS:
            if figure not in values[bench]:
                raise TableError(f"{run}: the {bench} run with the {choke:g} nH choke gives no {figure}")
            lines.append(f"     - {values[bench][figure] * (scale[0] if scale else 1.0):.{decimals}f}")
    return "\n".join(lines)


BUILDERS = {"parts": ("dc", parts_table), "prbs": ("prbs", prbs_table)}


def splice(name, run, document):
    if name in BUILDERS:
        return splice_body(name, BUILDERS[name][0], BUILDERS[name][1](run), document)
    if name not in TABLES:
        raise TableError(f"no table {name!r}; the tables are {', '.join([*TABLES, *BUILDERS])}")
    return splice_body(name, TABLES[name].bench, table(name, run), document)


def splice_body(name, bench, body, document):
    splice_between(document, *markers(name, bench), body, f"{name} table")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print(f"usage: bench_tables.py {{{'|'.join([*TABLES, *BUILDERS])}}} RUN DATASHEET", file=sys.stderr)
        return 2
    try:
        splice(*argv)
    except TableError as error:
        print(f"bench_tables: {error}", file=sys.stderr)
        return 1
    print(f"bench_tables: {argv[0]} table from {argv[1]} into {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
