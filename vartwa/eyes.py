# ------------------------------------------------------------------------------
# eyes.py    Eye diagrams from the prbs bench
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from . import measure
from .bench import BIT_TIME, PRBS_PERIODS, PATTERNS
from .crossings import RunError, read_figures, run_folder
from .curves import HEIGHT, WIDTH, save
from .tables import TableError, read_table

plt.switch_backend("Agg")

HEADER       = ["time_s", "rfout_v"]
TITLES       = {"prbs7": "PRBS7", "run31": "PRBS7 with runs of 31 ones and 31 zeros"}
CORNER       = "typ"
SPAN         = 2            # bits shown, centred on the sampling instant
TRACE_POINTS = 1025
DENSITY_BINS = (160, 150)   # across and up


def read_record(folder, name):
    """Time from the record's start and RFOUT that the prbs bench left for one pattern."""
    table = read_table(Path(folder, f"{name}.csv"), HEADER)
    bits = PATTERNS[name]().size * PRBS_PERIODS
    if table["time_s"][-1] < bits * BIT_TIME * (1 - 1e-6) - BIT_TIME:
        raise TableError(f"{folder}/{name}.csv: {table['time_s'][-1]:.4g} s, short of {bits} bits")
    return table["time_s"], table["rfout_v"]


def traces(time, volts, delay, count=None):
    """One trace a bit for the first count bits, SPAN bits long, with the bit's sampling instant at 0."""
    time = np.asarray(time)
    offset = np.linspace(-SPAN * BIT_TIME / 2, SPAN * BIT_TIME / 2, TRACE_POINTS)
    found = []
    for bit in range(count or round(time[-1] / BIT_TIME)):
        instants = bit * BIT_TIME + delay + offset
        if instants[0] < time[0] or instants[-1] > time[-1]:
            continue
        found.append(np.interp(instants, time, volts))
    if not found:
        raise measure.MeasureError("the record holds no whole trace")
    return offset, np.array(found)


def plot(folder, path):
    figures = read_figures(folder)
    missing = [f"{name}_{figure}" for name in PATTERNS for figure in ("delay_ps", "eye_pct")
               if f"{name}_{figure}" not in figures]
    if missing or "choke_nh" not in figures:
        raise RunError(f"{folder}: no figure {', '.join(missing or ['choke_nh'])}")
    figure, axes = plt.subplots(len(PATTERNS), 1, figsize=(WIDTH, HEIGHT * 1.4), sharex=True)
    figure.suptitle(f"Eye at {1e-9 / BIT_TIME:g} Gb/s, RFOUT into 50 ohm", fontsize=11)
    figure.text(0.01, 0.01, f"Extracted layout of vartwa_core with the inductor models and a {figures['choke_nh']:g} nH "
                f"choke, after trim, {CORNER} corner, 50 ohm ports.\nMade by make prbs from signoff sim "
                f"signoff/vartwa.toml prbs at the {CORNER} corner.", fontsize=6.5, color="0.3", va="bottom")
    for axis, name in zip(axes, PATTERNS):
        axis.grid(True, color="0.85", linewidth=0.6)
        delay = figures[f"{name}_delay_ps"] * 1e-12
        # one period of traces, since the record's second period repeats the first
        offset, lines = traces(*read_record(folder, name), delay, PATTERNS[name]().size + 1)
        # a density of the traces, since a line each makes a picture of several hundred kB
        counts, across, up = np.histogram2d(np.tile(offset * 1e12, len(lines)), lines.ravel() * 1e3,
                                            bins=DENSITY_BINS)
        shown = np.ma.masked_equal(np.log1p(counts.T), 0.0)
        axis.imshow(shown, origin="lower", aspect="auto", cmap="Blues", interpolation="nearest",
                    extent=(across[0], across[-1], up[0], up[-1]), vmin=-0.5)
        axis.axvline(0.0, color="0.3", linewidth=0.8, linestyle="--")
        axis.set_title(f"{TITLES[name]}: opening {figures[f'{name}_eye_pct']:.0f} % of the swing at the "
                       f"dashed instant", fontsize=9)
        axis.set_ylabel("RFOUT (mV)")
    axes[-1].set_xlabel(f"Time from the sampling instant (ps), {BIT_TIME * 1e12:g} ps a bit")
    return save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vartwa.eyes", description="Eye diagrams from make prbs")
    parser.add_argument("runs", type=Path, help="the --out folder of signoff sim with the prbs bench")
    parser.add_argument("png", type=Path, help="picture to write")
    args = parser.parse_args(argv)

    try:
        args.png.parent.mkdir(parents=True, exist_ok=True)
        written = plot(run_folder(args.runs, "prbs", CORNER), args.png)
    except (RunError, TableError, measure.MeasureError, OSError) as exc:
        print(f"eyes: {exc}", file=sys.stderr)
        return 2
    print(f"{written}  {written.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
