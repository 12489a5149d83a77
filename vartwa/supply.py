# ------------------------------------------------------------------------------
# supply.py    Supply rejection curves of the trimmed macro
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import measure
from .bench import BAND, SUPPLY_BAND, supply_figures
from .crossings import RunError, aligned, run_folder
from .curves import (COLOURS, CORNERS, TARGET_STYLE, bound_text, corner_settings, draw_limit, label, new_figure,
                     read_limits, save)
from .tables import TableError, read_table

HEADER = ["frequency_hz", "gain_db"]


def read_curve(out, corner):
    """Frequency and VCC-to-RFOUT gain in dB that the psrr bench left for one corner."""
    table = read_table(run_folder(out, "psrr", corner) / "psrr.csv", HEADER)
    return table["frequency_hz"], table["gain_db"]


def figure_table(rows):
    header = ["corner", "max_db", "at_mhz", "band_max_db", "100mhz_db", "1ghz_db", "10ghz_db"]
    text = aligned(header, [[corner, f"{given['vcc_rfout_max_db']:.2f}", f"{given['vcc_rfout_max_ghz'] * 1e3:.1f}",
                             f"{given['vcc_rfout_band_max_db']:.2f}", f"{given['vcc_rfout_100mhz_db']:.2f}",
                             f"{given['vcc_rfout_1ghz_db']:.2f}", f"{given['vcc_rfout_10ghz_db']:.2f}"]
                            for corner, given in rows.items()])
    notes = ["Gain from an AC source on VCC to RFOUT, 50 ohm on RFIN and RFOUT.",
             "max: greatest from 10 MHz to 20 GHz, band_max: greatest from 1 to 20 GHz.",
             "From signoff sim signoff/vartwa.toml psrr, on the extracted core."]
    return text + "\n\n" + "\n".join(notes) + "\n"


def plot(curves, settings, rows, target, path):
    figure, (axis,) = new_figure("VCC to RFOUT gain from 10 MHz to 20 GHz", "psrr", target="psrr")
    draw_limit(axis, target, f"design target, {bound_text(target, 'max', 'dB')}", BAND, TARGET_STYLE)
    for corner, (freq, gain) in curves.items():
        largest, where = rows[corner]["vcc_rfout_max_db"], rows[corner]["vcc_rfout_max_ghz"]
        axis.semilogx(freq / 1e9, gain, color=COLOURS[corner], linewidth=1.2,
                      label=f"{label(corner, settings)}, greatest {largest:.1f} dB at {where * 1e3:.0f} MHz")
        axis.plot(where, largest, "o", color=COLOURS[corner], markersize=4)
    axis.set_xlim(SUPPLY_BAND[0] / 1e9, SUPPLY_BAND[1] / 1e9)
    ticks = [0.01, 0.03, 0.1, 0.3, 1, 3, 10, 20]
    axis.set_xticks(ticks, labels=[f"{tick:g}" for tick in ticks])
    axis.minorticks_off()
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("VCC to RFOUT (dB)")
    axis.legend(fontsize=8)
    return save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vartwa.supply",
                                     description="Supply rejection curve from the runs of make psrr")
    parser.add_argument("runs", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("png", type=Path, help="picture to write")
    args = parser.parse_args(argv)

    try:
        settings = corner_settings()
        curves = {corner: read_curve(args.runs, corner) for corner in CORNERS}
        rows = {corner: supply_figures(*curve) for corner, curve in curves.items()}
        text = figure_table(rows)
        (args.runs / "figures.txt").write_text(text)
        args.png.parent.mkdir(parents=True, exist_ok=True)
        written = plot(curves, settings, rows, read_limits()["psrr_target"], args.png)
    except (RunError, TableError, measure.MeasureError, OSError) as exc:
        print(f"supply: {exc}", file=sys.stderr)
        return 2
    print(text)
    print(f"{written}  {written.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
