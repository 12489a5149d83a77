# ------------------------------------------------------------------------------
# touchstone.py    S-parameter tables and Touchstone files
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import numpy as np

from .crossings import RunError, read_figures, run_folder
from .tables import TableError, read_table, write_table

# Touchstone 1 lists a two-port's parameters as S11 S21 S12 S22, and the run
# table keeps that order so that a swap shows in both.
ORDER   = ("s11", "s21", "s12", "s22")
HEADER  = ["frequency_hz", *(f"{name}_{part}" for name in ORDER for part in ("re", "im"))]
OPTIONS = "# GHz S RI R 50"
CORNERS = ("typ", "slow", "fast")


def _checked(freq, sparams, where):
    missing = [name for name in ORDER if name not in sparams]
    if missing:
        raise TableError(f"{where}: no {', '.join(missing)}")
    try:
        freq   = np.asarray(freq, dtype=float)
        values = {name: np.asarray(sparams[name], dtype=complex) for name in ORDER}
    except (TypeError, ValueError) as exc:
        raise TableError(f"{where}: {exc}") from None
    if freq.ndim != 1 or freq.size == 0:
        raise TableError(f"{where}: no frequency vector")
    if not np.all(np.isfinite(freq)) or freq[0] <= 0.0 or np.any(np.diff(freq) <= 0.0):
        raise TableError(f"{where}: frequencies must be positive and strictly increasing")
    if any(value.shape != freq.shape or not np.all(np.isfinite(value)) for value in values.values()):
        raise TableError(f"{where}: S-parameters differ in length from the frequencies or are not finite")
    return freq, values


# ------------------------------------------------------------------------------
# Run table
# ------------------------------------------------------------------------------

def write_sparams(path, freq, sparams):
    """Write frequency and the complex S11, S21, S12 and S22, keyed s11..s22, as CSV."""
    freq, values = _checked(freq, sparams, path)
    columns = [freq]
    for name in ORDER:
        columns += [values[name].real, values[name].imag]
    write_table(path, HEADER, columns)


def read_sparams(path):
    """Frequency in Hz and a dict of complex S-parameters from a table of write_sparams."""
    table = read_table(path, HEADER)
    sparams = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ORDER}
    return _checked(table["frequency_hz"], sparams, path)


# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------

def s2p_text(freq, sparams, comments=()):
    """Touchstone version 1 text of a two-port, frequency in GHz, real and imaginary parts."""
    freq, values = _checked(freq, sparams, "s2p")
    lines = [f"! {line}" for line in comments] + [OPTIONS]
    for index, frequency in enumerate(freq):
        parts = [f"{frequency / 1e9:.10g}"]
        for name in ORDER:
            value = values[name][index]
            parts += [f"{value.real:.10g}", f"{value.imag:.10g}"]
        lines.append(" ".join(parts))
    return "\n".join(lines) + "\n"


def write_s2p(path, freq, sparams, comments=()):
    Path(path).write_text(s2p_text(freq, sparams, comments))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vartwa.touchstone",
                                     description="Touchstone files from the sp runs of signoff sim")
    parser.add_argument("runs", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("out", type=Path, help="folder for vartwa_CORNER.s2p")
    args = parser.parse_args(argv)

    try:
        written = []
        for corner in CORNERS:
            folder = run_folder(args.runs, "sp", corner)
            freq, sparams = read_sparams(folder / "sparams.csv")
            figures = read_figures(folder)
            if "trim_code" not in figures:
                raise RunError(f"{folder}: no figure trim_code")
            comments = [f"VARTWA, {corner} corner, trim code {figures['trim_code']:.0f}",
                        "Extracted layout of vartwa_core with the inductor models, 50 ohm ports",
                        "Made by make touchstone from signoff sim signoff/vartwa.toml sp"]
            args.out.mkdir(parents=True, exist_ok=True)
            path = args.out / f"vartwa_{corner}.s2p"
            write_s2p(path, freq, sparams, comments)
            written.append(path)
    except (TableError, RunError, OSError) as exc:
        print(f"touchstone: {exc}", file=sys.stderr)
        return 2
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
