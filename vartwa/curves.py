# ------------------------------------------------------------------------------
# curves.py    Typical-curve plots of the trimmed macro
# ------------------------------------------------------------------------------
#
# The PNGs under doc/curves are made by `make curves`, which runs the sp, noise and
# p1db benches with VARTWA_CURVES=1 and then python3 -m vartwa.curves build/curves doc/curves.

import argparse
import sys
from pathlib import Path
from typing import NamedTuple

import matplotlib.pyplot as plt
import numpy as np

from . import measure
from .bench import (BAND, MU_BAND, P1DB_HZ, P1DB_POWERS, P1DB_STOP_DB, REPLICA_TARGET, TONE_HZ, TRIM_TEMP,
                    TRIM_VDD)
from .crossings import RunError, aligned, load, read_figures, run_folder
from .tables import TableError, read_table
from .touchstone import read_sparams
from .trim import HEADER as TRIM_HEADER

plt.switch_backend("Agg")

ROOT    = Path(__file__).resolve().parent.parent
CONFIG  = ROOT / "signoff/vartwa.toml"
CORNERS = ("typ", "slow", "fast")
COLOURS = {"typ": "tab:blue", "slow": "tab:red", "fast": "tab:green"}

# ---------------------------------------------------------------- band edge
CORNER_TOP  = 1e9       # Hz, the lower corner is sought below this
CORNER_DROP = 3.0       # dB under the mean S21 from 1 to 20 GHz
DELAY_BAND  = (3e9, 20e9)

# ---------------------------------------------------------------- limits
# Row of the limits and the bound drawn from it.
LIMIT_ROWS = {"s21": "min", "s21_target": "min", "s11": "max", "s22": "max", "mu": "min",
              "noise_figure": "max", "p1db": "min", "psrr_target": "max"}
LIMIT_STYLE  = {"color": "black", "linewidth": 1.4, "linestyle": "--"}
TARGET_STYLE = {"color": "0.55", "linewidth": 1.0, "linestyle": (0, (4, 3))}

# ---------------------------------------------------------------- pictures
WIDTH, HEIGHT = 6.4, 4.0    # in
DPI           = 100
SIZE_LIMIT    = 300_000     # bytes
SOURCE        = "Extracted layout of vartwa_core with the inductor models, after trim, 50 ohm ports"


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def tables_of(path, key):
    """Every [[key]] table of a sign-off configuration and of the file it includes."""
    config = load(path)
    found = list(config.get(key, []))
    if "include" in config:
        found += load(ROOT / config["include"]).get(key, [])
    return found


def corner_settings(path=CONFIG):
    """The corners of a sign-off configuration, by name, from it or the file it includes."""
    found = {corner["name"]: corner for corner in tables_of(path, "corner")}
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise RunError(f"{path}: no corner {', '.join(missing)}")
    return found


def read_limits(path=CONFIG):
    """The bound of each row in LIMIT_ROWS, by row name, as signoff judges it."""
    rows = {row.get("name"): row for row in tables_of(path, "spec")}
    limits = {}
    for name, bound in LIMIT_ROWS.items():
        if name not in rows:
            raise RunError(f"{path}: no row {name}")
        value = rows[name].get(bound)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise RunError(f"{path}: row {name} has no number {bound}")
        limits[name] = float(value)
    return limits


def label(corner, settings, at_trim=False):
    """Legend text; the trim readings are taken at 2.5 V and 25 C whatever the corner."""
    given = settings[corner]
    if at_trim:
        return f"{corner} ({given['process']}, IREF {given['params']['iref'] * 1e6:g} uA)"
    return f"{corner} ({given['process']}, {given['vdd']:g} V, {given['temp']:g} C)"


class Run:
    """The files that the benches of one corner left under the --out folder of signoff sim."""

    def __init__(self, out, corner):
        self.corner = corner
        self.sp     = run_folder(out, "sp", corner)
        self.noise  = run_folder(out, "noise", corner)
        self.p1db   = run_folder(out, "p1db", corner)

    def sparams(self):
        return read_sparams(self.sp / "sparams.csv")

    def sparams_low(self):
        return read_sparams(self.sp / "sparams_low.csv")

    def noise_figure(self):
        table = read_table(self.noise / "noise.csv", ["frequency_hz", "nf_db"])
        return table["frequency_hz"], table["nf_db"]

    def compression(self):
        table = read_table(self.p1db / "compression.csv", ["input_dbm", "output_dbm", "gain_db"])
        return table["input_dbm"], table["output_dbm"], table["gain_db"]

    def readings(self):
        table = read_table(self.sp / "trim.csv", TRIM_HEADER)
        if not np.array_equal(table["code"], np.arange(16)):
            raise TableError(f"{self.sp / 'trim.csv'}: codes are not 0 to 15 in order")
        return table["code"], table["current_a"]

    def figure(self, folder, name):
        figures = read_figures(folder)
        if name not in figures:
            raise RunError(f"{folder}: no figure {name}")
        return figures[name]


# ------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------

class BandFigures(NamedTuple):
    mean_db:    float
    corner_hz:  float
    spread_s:   float
    least_s:    float       # group delay from 3 to 20 GHz
    greatest_s: float
    edge_s:     float       # group delay at 1 GHz


def delay_range(freq, s21, f_lo, f_hi):
    """Least and greatest group delay of S21 within f_lo..f_hi, in s.

    The delay is taken on the whole sweep first, as for the spread, so the range's end
    points get central differences too.
    """
    delay = measure.group_delay(freq, s21)
    return measure.band_min(freq, delay, f_lo, f_hi)[0], measure.band_max(freq, delay, f_lo, f_hi)[0]


def band_figures(run):
    """Mean S21 over the band in dB, lower corner frequency in Hz and group-delay figures in s.

    The lower corner frequency is the highest frequency below 1 GHz at which S21 lies 3 dB
    under its mean in dB over 1 to 20 GHz, interpolated linearly in dB against log frequency
    on the logarithmic sweep from 10 MHz to 1 GHz. The mean is taken on the linear sweep.
    The group-delay spread is the largest less the smallest group delay of S21 from 1 to
    20 GHz, on the linear sweep. The delay range is taken from 3 to 20 GHz, above the
    skirt of the lower corner, and the delay at 1 GHz is interpolated on the linear sweep.
    """
    freq, sparams = run.sparams()
    low_freq, low_sparams = run.sparams_low()
    mean = measure.band_mean(freq, measure.db(sparams["s21"]), *BAND)
    corner = measure.lower_corner(low_freq, measure.db(low_sparams["s21"]), mean, CORNER_TOP, CORNER_DROP)
    spread = measure.group_delay_spread(freq, sparams["s21"], *BAND)
    least, greatest = delay_range(freq, sparams["s21"], *DELAY_BAND)
    edge = float(np.interp(BAND[0], freq, measure.group_delay(freq, sparams["s21"])))
    return BandFigures(mean, corner, spread, least, greatest, edge)


def delay_sentence(rows):
    """The datasheet's group-delay sentence, with each corner's figures rounded to 1 ps."""
    ranges = [f"{row.least_s * 1e12:.0f} and {row.greatest_s * 1e12:.0f} ps ({corner})" for corner, row in rows.items()]
    edges = [f"{row.edge_s * 1e12:.0f}" for row in rows.values()]
    return (f"From {DELAY_BAND[0] / 1e9:g} to {DELAY_BAND[1] / 1e9:g} GHz the group delay lies between "
            f"{', '.join(ranges[:-1])} and {ranges[-1]}, and it rises to {', '.join(edges[:-1])} and "
            f"{edges[-1]} ps at {BAND[0] / 1e9:g} GHz, on the skirt of the lower corner.")


def band_table(rows):
    header = ["corner", "s21_mean_db", "lower_corner_mhz", "delay_spread_ps", "delay_3_20ghz_least_ps",
              "delay_3_20ghz_greatest_ps", "delay_1ghz_ps"]
    text = aligned(header, [[corner, f"{mean:.3f}", f"{edge / 1e6:.2f}",
                             *(f"{value * 1e12:.2f}" for value in delays)]
                            for corner, (mean, edge, *delays) in rows.items()])
    notes = ["Lower corner: highest frequency below 1 GHz with S21 3 dB under its mean from 1 to 20 GHz.",
             "Delay spread: largest less smallest group delay of S21 from 1 to 20 GHz.",
             "Delay range: least and greatest group delay of S21 from 3 to 20 GHz.",
             "From signoff sim signoff/vartwa.toml sp with VARTWA_CURVES=1, on the extracted core."]
    return text + "\n\n" + "\n".join(notes) + "\n\n" + delay_sentence(rows) + "\n"


# ------------------------------------------------------------------------------
# Pictures
# ------------------------------------------------------------------------------

def new_figure(title, bench, rows=1, height=HEIGHT, sharex=True, target="curves"):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH, height), sharex=sharex, squeeze=False)
    figure.suptitle(title, fontsize=11)
    figure.text(0.01, 0.01, f"{SOURCE}.\nMade by make {target} from signoff sim signoff/vartwa.toml {bench}, "
                "corners typ, slow and fast.", fontsize=6.5, color="0.3", va="bottom")
    for axis in axes[:, 0]:
        axis.grid(True, color="0.85", linewidth=0.6)
    return figure, list(axes[:, 0])


def save(figure, path):
    figure.tight_layout(rect=(0, 0.07, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size
    if size > SIZE_LIMIT:
        raise RunError(f"{path}: {size} bytes, more than {SIZE_LIMIT}")
    return path


def shade_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.94", zorder=0, label="1 to 20 GHz")


def draw_limit(axis, value, text, band=None, style=LIMIT_STYLE):
    """A limit over a band in Hz, or across the whole axis without one."""
    if band is None:
        axis.axhline(value, label=text, zorder=3, **style)
    else:
        axis.plot([band[0] / 1e9, band[1] / 1e9], [value, value], label=text, zorder=3, **style)


def bound_text(value, bound, unit=""):
    return f"{'at least' if bound == 'min' else 'at most'} {value:g}{' ' + unit if unit else ''}"


def plot_corners(axis, runs, settings, name, span, legend=True):
    for run in runs:
        freq, sparams = run.sparams()
        inside = (freq >= span[0] * (1 - measure.BAND_RTOL)) & (freq <= span[1] * (1 + measure.BAND_RTOL))
        axis.plot(freq[inside] / 1e9, measure.db(sparams[name][inside]), color=COLOURS[run.corner],
                  label=label(run.corner, settings) if legend else None, linewidth=1.2)


def plot_s21(runs, settings, limits, folder):
    figure, (whole, band) = new_figure("S21 from 0.1 to 60 GHz, and within the band", "sp",
                                       rows=2, height=5.6, sharex=False)
    shade_band(whole)
    plot_corners(whole, runs, settings, "s21", MU_BAND)
    whole.set_xlim(MU_BAND[0] / 1e9, MU_BAND[1] / 1e9)
    whole.set_ylabel("S21 (dB)")
    whole.legend(fontsize=8)

    # The limits go on the band's panel alone, because on the whole sweep's scale the limit and
    # the target would run together.
    span = (BAND[0] / 2, BAND[1] * 1.05)
    plot_corners(band, runs, settings, "s21", span, legend=False)
    draw_limit(band, limits["s21"], f"limit, {bound_text(limits['s21'], 'min', 'dB')}", BAND)
    draw_limit(band, limits["s21_target"], f"design target at slow, {bound_text(limits['s21_target'], 'min', 'dB')}",
               BAND, TARGET_STYLE)
    band.set_xlim(span[0] / 1e9, span[1] / 1e9)
    band.set_ylim(bottom=limits["s21"] - 2.5)
    band.set_xlabel("Frequency (GHz)")
    band.set_ylabel("S21 (dB)")
    band.legend(fontsize=8, loc="lower right", ncol=2)
    return save(figure, folder / "s21.png")


def plot_sparams(runs, settings, limits, folder):
    written = [plot_s21(runs, settings, limits, folder)]
    for name, title in (("s11", "S11"), ("s22", "S22")):
        figure, (axis,) = new_figure(f"{title} from 0.1 to 60 GHz", "sp")
        shade_band(axis)
        plot_corners(axis, runs, settings, name, MU_BAND)
        draw_limit(axis, limits[name], f"limit, {bound_text(limits[name], 'max', 'dB')}", BAND)
        axis.set_xlim(MU_BAND[0] / 1e9, MU_BAND[1] / 1e9)
        axis.set_xlabel("Frequency (GHz)")
        axis.set_ylabel(f"{title} (dB)")
        axis.legend(fontsize=8)
        written.append(save(figure, folder / f"{name}.png"))
    return written


def plot_lower_corner(runs, settings, edges, folder):
    figure, (axis,) = new_figure("S21 below 1 GHz and its lower corner frequency", "sp")
    for run in runs:
        freq, sparams = run.sparams_low()
        mean, edge = edges[run.corner].mean_db, edges[run.corner].corner_hz
        colour = COLOURS[run.corner]
        axis.semilogx(freq / 1e6, measure.db(sparams["s21"]), color=colour, linewidth=1.2,
                      label=f"{label(run.corner, settings)}, corner {edge / 1e6:.1f} MHz")
        axis.plot(edge / 1e6, mean - CORNER_DROP, "o", color=colour, markersize=4)
    axis.set_xlabel("Frequency (MHz)")
    axis.set_ylabel("S21 (dB)")
    axis.legend(fontsize=8)
    return [save(figure, folder / "s21_low.png")]


def plot_mu(runs, settings, limits, folder):
    figure, (axis,) = new_figure("Stability factor mu from 0.1 to 60 GHz", "sp")
    for run in runs:
        freq, sparams = run.sparams()
        values = [sparams[name] for name in measure.S_NAMES]
        least, where = measure.mu_min(freq, *values, *MU_BAND)
        axis.semilogy(freq / 1e9, measure.mu(*values), color=COLOURS[run.corner], linewidth=1.2,
                      label=f"{label(run.corner, settings)}, least {least:.3f} at {where / 1e9:.1f} GHz")
    draw_limit(axis, limits["mu"], f"limit, {bound_text(limits['mu'], 'min')}")
    ticks = [1, 1.5, 2, 3, 5, 10]
    axis.set_yticks(ticks, labels=[f"{tick:g}" for tick in ticks])
    axis.minorticks_off()
    axis.set_xlim(MU_BAND[0] / 1e9, MU_BAND[1] / 1e9)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("mu")
    axis.legend(fontsize=8)
    return [save(figure, folder / "mu.png")]


def plot_noise(runs, settings, limits, folder):
    figure, (axis,) = new_figure("Noise figure from 1 to 20 GHz, source at 290 K", "noise")
    for run in runs:
        freq, noise = run.noise_figure()
        axis.plot(freq / 1e9, noise, "-o", markersize=2.5, color=COLOURS[run.corner],
                  label=label(run.corner, settings), linewidth=1.2)

    # The row is taken at one frequency, so its limit is a mark there and not a line over the band.
    axis.plot(np.array([-0.5, 0, 0.5]) + TONE_HZ / 1e9, np.full(3, limits["noise_figure"]), marker="v",
              markevery=[1], markersize=6, color="black", linewidth=1.4, zorder=3,
              label=f"limit at {TONE_HZ / 1e9:g} GHz, {bound_text(limits['noise_figure'], 'max', 'dB')}")
    lowest, highest = axis.get_ylim()
    axis.set_ylim(lowest, highest + 0.3 * (highest - lowest))
    axis.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.legend(fontsize=8, loc="upper left")
    return [save(figure, folder / "noise_figure.png")]


def plot_group_delay(runs, settings, edges, folder):
    figure, (axis,) = new_figure("Group delay of S21 from 1 to 20 GHz", "sp")
    axis.axvspan(DELAY_BAND[0] / 1e9, DELAY_BAND[1] / 1e9, color="0.96", zorder=0)
    for run in runs:
        freq, sparams = run.sparams()
        delay = measure.group_delay(freq, sparams["s21"])
        inside = (freq >= BAND[0] * (1 - measure.BAND_RTOL)) & (freq <= BAND[1] * (1 + measure.BAND_RTOL))
        row = edges[run.corner]
        axis.plot(freq[inside] / 1e9, delay[inside] * 1e12, color=COLOURS[run.corner], linewidth=1.2,
                  label=f"{label(run.corner, settings)}, spread {row.spread_s * 1e12:.1f} ps, "
                        f"{row.least_s * 1e12:.0f} to {row.greatest_s * 1e12:.0f} ps from {DELAY_BAND[0] / 1e9:g} GHz")
    axis.set_xlim(BAND[0] / 1e9, BAND[1] / 1e9)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Group delay (ps)")
    axis.legend(fontsize=8)
    return [save(figure, folder / "group_delay.png")]


def plot_compression(runs, settings, limits, folder):
    figure, (power, gain) = new_figure(f"Compression at {P1DB_HZ / 1e9:g} GHz, from transient", "p1db",
                                       rows=2, height=5.6)
    for run in runs:
        p_in, p_out, p_gain = run.compression()
        op1db = run.figure(run.p1db, "op1db_dbm")
        ip1db = run.figure(run.p1db, "ip1db_dbm")
        text = f"{label(run.corner, settings)}, OP1dB {op1db:.1f} dBm"
        power.plot(p_in, p_out, "-o", markersize=3, color=COLOURS[run.corner], label=text, linewidth=1.2)
        power.plot(ip1db, op1db, "D", markersize=6, markerfacecolor="none", color=COLOURS[run.corner])
        gain.plot(p_in, p_gain, "-o", markersize=3, color=COLOURS[run.corner], linewidth=1.2)
    draw_limit(power, limits["p1db"], f"limit on OP1dB, {bound_text(limits['p1db'], 'min', 'dBm')}")
    gain.text(0.01, 0.04, f"Each sweep stops at its first point more than {P1DB_STOP_DB:g} dB under its gain at "
              f"{P1DB_POWERS[0]:g} dBm,\nso the corners end at different input powers. Diamonds mark the 1-dB points.",
              transform=gain.transAxes, fontsize=7, color="0.3", va="bottom")
    power.set_ylabel("Output power (dBm)")
    gain.set_ylabel("Gain (dB)")
    gain.set_xlabel("Available input power (dBm)")
    power.legend(fontsize=8)
    return [save(figure, folder / "compression.png")]


def plot_dac(runs, settings, folder):
    figure, (axis,) = new_figure(f"Replica current against trim code at {TRIM_VDD:g} V and {TRIM_TEMP:g} C",
                                 "sp")
    for run in runs:
        codes, currents = run.readings()
        code = run.figure(run.sp, "trim_code")
        axis.plot(codes, currents * 1e3, "-o", markersize=3, color=COLOURS[run.corner], linewidth=1.2,
                  label=f"{label(run.corner, settings, at_trim=True)}, trimmed to {code:.0f}")
    axis.axhline(REPLICA_TARGET * 1e3, color="0.3", linewidth=0.8, linestyle="--")
    axis.set_xticks(range(16))
    axis.set_xlabel("Trim code")
    axis.set_ylabel("Replica current (mA)")
    axis.legend(fontsize=8)
    return [save(figure, folder / "dac.png")]


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vartwa.curves",
                                     description="Typical curves from the runs of make curves")
    parser.add_argument("runs", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("out", type=Path, help="folder for the PNGs")
    parser.add_argument("--config", type=Path, default=CONFIG, help="sign-off configuration with the limits")
    args = parser.parse_args(argv)

    try:
        settings = corner_settings(args.config)
        limits = read_limits(args.config)
        runs = [Run(args.runs, corner) for corner in CORNERS]
        edges = {run.corner: band_figures(run) for run in runs}
        text = band_table(edges)
        (args.runs / "figures.txt").write_text(text)

        args.out.mkdir(parents=True, exist_ok=True)
        written = [*plot_sparams(runs, settings, limits, args.out),
                   *plot_lower_corner(runs, settings, edges, args.out),
                   *plot_mu(runs, settings, limits, args.out), *plot_noise(runs, settings, limits, args.out),
                   *plot_group_delay(runs, settings, edges, args.out),
                   *plot_compression(runs, settings, limits, args.out), *plot_dac(runs, settings, args.out)]
    except (RunError, TableError, measure.MeasureError, OSError) as exc:
        print(f"curves: {exc}", file=sys.stderr)
        return 2
    print(text)
    for path in written:
        print(f"{path}  {path.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
