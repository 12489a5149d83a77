# ------------------------------------------------------------------------------
# sizing.py    Cell count and emitter size from the gain expression
# ------------------------------------------------------------------------------

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import attenuation, constant_k_impedance, gain
from .ngspice import FAULT, SimulationError, start_up

ROOT = Path(__file__).resolve().parent.parent

# ---------------------------------------------------------------- lines
SECTION_L = 0.40e-9
SECTION_C = 160e-15
Z_LINE    = math.sqrt(SECTION_L / SECTION_C)
F_CUTOFF  = 1 / (math.pi * math.sqrt(SECTION_L * SECTION_C))
R_SERIES  = 2 * math.pi * 10e9 * SECTION_L / 12     # Q of 12 at 10 GHz

# ---------------------------------------------------------------- cells
BUDGET         = 21e-3
DEGENERATION   = 3.5e-3 * 16.0
V_COLLECTOR    = 2.3
EMITTERS       = (4, 6, 8, 10)
CELL_COUNTS    = (3, 4, 5, 6, 7, 8)
BIAS_TOLERANCE = 0.25
MARGIN_DB      = 0.2            # near tie of least gain, in dB
SHEET          = 292.0          # rppd ohm per square, typical corner
HEAD           = 35.0           # rppd ohm um of contact
MIN_LENGTH     = 0.5
WIDTH          = 20.0

# ---------------------------------------------------------------- gain cell
# The padding caps are left out, so that Cin and Cout are the cell's own and the
# choice can keep them below the section capacitance.
CELL_NETLIST = ROOT / "build" / "netlist" / "vartwa_cell.spice"
CELL_NODES   = {"b": "b", "c": "c", "vcas": "vcas", "vss": "0"}
PADDING      = ("xcpb", "xcpc")
EMITTER      = "xre"

# ---------------------------------------------------------------- analysis
FREQUENCIES = np.arange(1, 21) * 1e9
K_REPORT    = 9                 # 10 GHz
K_EDGE      = 19                # 20 GHz
COLUMNS     = ("frequency", "re11", "im11", "re21", "im21", "re22", "im22")

# corner: mos, passives and hbt, supply, temperature
CORNERS = {
    "typ":  ("tt", "typ", 2.50,  25),
    "slow": ("ss", "wcs", 2.25,  85),
    "fast": ("ff", "bcs", 2.75, -40),
}

# The port sources carry their 50 ohm at DC too, hence the bias tees. Tees of 1 H
# and 1 F leave visible noise in Im(Y); 1 mH loads a port by 0.16 uS at 1 GHz.
DECK = """\
sizing cell {corner} Nx={nx} n={n}
.lib {models}/cornerMOSlv.lib mos_{mos}
.lib {models}/cornerMOShv.lib mos_{mos}
.lib {models}/cornerRES.lib res_{passive}
.lib {models}/cornerCAP.lib cap_{passive}
.lib {models}/cornerHBT.lib hbt_{passive}
.temp {temp}

* ideal supplies and base reference
vcc    vcc   0     {vcc}
vcas   vcas  0     {vcas}
vcol   vcol  0     {vcol}
iref   vcc   rc    {iref}
xqr    rc    vbb   er    0     npn13G2 Nx=1
xrr    er    0     0     rppd w={ref_w:.3f}u l={ref_l:.3f}u b=0 m=1
ebuf   vbb   0     rc    0     1

* ideal bias tees and ports
lbase  vbb   b     1m
lcol   vcol  c     1m
cbase  p1    b     1u
ccol   p2    c     1u
vp1    p1    0     dc 0 ac 1 portnum 1 z0 50
vp2    p2    0     dc 0 ac 0 portnum 2 z0 50

* gain cell from its schematic, without padding
{cell}
xcell  {ports} vartwa_cell

.control
op
let icell = -i(vcol)
print icell
sp lin 20 1e9 20e9
let re11 = real(y_1_1)
let im11 = imag(y_1_1)
let re21 = real(y_2_1)
let im21 = imag(y_2_1)
let re22 = real(y_2_2)
let im22 = imag(y_2_2)
set wr_singlescale
set wr_vecnames
wrdata y.txt re11 im11 re21 im21 re22 im22
.endc
.end
"""


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Candidate:
    corner:      str
    nx:          int
    n:           int
    resistance:  float     # RE
    current:     float     # simulated cell current
    c_in:        float     # Im(Y11)/omega at 10 GHz
    c_out:       float     # Im(Y22)/omega at 10 GHz
    gm:          float     # |Y21| at 10 GHz
    z_line:      float     # image impedance at 10 GHz
    a_base:      float     # Np per section at 20 GHz
    a_collector: float     # Np per section at 20 GHz
    least_db:    float     # 1 to 20 GHz


# ------------------------------------------------------------------------------
# Gain expression
# ------------------------------------------------------------------------------
# The study uses the model's gain expression on matched constant-k lines, with
# the attenuations from the cell's input and output conductance.

def image_impedance(frequency):
    return constant_k_impedance(frequency, SECTION_L, SECTION_C)


def least_gain_db(frequency, y11, y21, y22, n):
    gains = [gain(abs(y21[k]), image_impedance(f), image_impedance(f),
                  attenuation(R_SERIES, y11[k].real, Z_LINE), attenuation(R_SERIES, y22[k].real, Z_LINE), n)
             for k, f in enumerate(frequency)]
    return 10 * math.log10(min(gains))


# ------------------------------------------------------------------------------
# Cell simulation
# ------------------------------------------------------------------------------

def rppd_geometry(resistance):
    """Width and length in um, widened from 20 um until the length reaches 0.5 um."""
    if not resistance > 0:
        raise SizingError(f"rppd of {resistance!r} ohm")
    width = WIDTH
    while (resistance - HEAD / width) * width / SHEET < MIN_LENGTH:
        width *= 2
    return width, (resistance - HEAD / width) * width / SHEET


def cell(nx, re_w, re_l, path=CELL_NETLIST):
    """The gain cell's subcircuit from its netlist, with Nx and RE set and the padding left out."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise SizingError(f"{path}: {exc}") from None
    match = re.search(r"(?ims)^\.subckt\s+vartwa_cell\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise SizingError(f"{path}: no .subckt vartwa_cell")
    lines = re.sub(r"\n\+", " ", match[0]).split("\n")

    ports = [word.lower() for word in lines[0].split()[2:] if "=" not in word]
    if sorted(ports) != sorted(CELL_NODES):
        raise SizingError(f"{path}: vartwa_cell has ports {' '.join(ports)}, expected {' '.join(CELL_NODES)}")

    kept, seen, devices = [], set(), 0
    for line in lines:
        words = line.split()
        name = words[0].lower() if words else ""
        if name in PADDING:
            seen.add(name)
            continue
        if re.search(r"(?i)\snpn13g2(\s|$)", line):
            line, count = re.subn(r"(?i)\bnx=\S+", f"Nx={nx}", line)
            if count != 1:
                raise SizingError(f"{path}: {words[0]} gives no Nx")
            devices += 1
        if name == EMITTER:
            line, count = re.subn(r"(?i)\bw=\S+(\s+)l=\S+", rf"w={re_w:.3f}u\g<1>l={re_l:.3f}u", line)
            if count != 1:
                raise SizingError(f"{path}: {words[0]} gives no w and l")
            seen.add(name)
        kept.append(line)

    missing = [name.upper() for name in (*PADDING, EMITTER) if name not in seen]
    if missing or devices != 2:
        raise SizingError(f"{path}: expected {', '.join(name.upper() for name in (*PADDING, EMITTER))} "
                          f"and two npn13G2, missing {' '.join(missing) or 'none'}, {devices} npn13G2")
    return "\n".join(line for line in kept if not line.startswith("*")), " ".join(CELL_NODES[port] for port in ports)


def deck(corner, nx, n, cell_netlist=CELL_NETLIST):
    mos, passive, vcc, temp = CORNERS[corner]
    current    = BUDGET / n
    resistance = DEGENERATION / current
    re_w, re_l   = rppd_geometry(resistance)
    ref_w, ref_l = rppd_geometry(resistance * nx)
    subcircuit, ports = cell(nx, re_w, re_l, cell_netlist)
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    return DECK.format(corner=corner, nx=nx, n=n, models=models, mos=mos, passive=passive, temp=temp,
                       vcc=vcc, vcas=vcc / 2 + 0.85, vcol=V_COLLECTOR, iref=current / nx,
                       ref_w=ref_w, ref_l=ref_l, cell=subcircuit, ports=ports)


def read_wrdata(path):
    """Frequency and complex Y11, Y21, Y22 from one wrdata file of real columns."""
    try:
        rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    except (OSError, UnicodeDecodeError) as exc:
        raise SizingError(f"{path}: {exc}") from None
    if not rows or tuple(rows[0]) != COLUMNS:
        raise SizingError(f"{path}: header is not '{' '.join(COLUMNS)}'")

    narrow = [k for k, row in enumerate(rows[1:], start=1) if len(row) != len(COLUMNS)]
    if narrow:
        raise SizingError(f"{path} data row {narrow[0]}: {len(rows[narrow[0]])} columns, expected {len(COLUMNS)}")
    try:
        table = np.array(rows[1:], dtype=float).reshape(-1, len(COLUMNS))
    except ValueError:
        raise SizingError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise SizingError(f"{path}: a value is not finite")
    if table.shape[0] != len(FREQUENCIES) or not np.allclose(table[:, 0], FREQUENCIES, rtol=1e-9, atol=0):
        raise SizingError(f"{path}: frequencies are not 1 to 20 GHz in 1 GHz steps")

    return table[:, 0], table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4], table[:, 5] + 1j * table[:, 6]


def simulate(corner, nx, n, folder):
    run = Path(folder, f"{corner}_nx{nx}_n{n}")
    run.mkdir(parents=True, exist_ok=True)
    (run / "y.txt").unlink(missing_ok=True)
    (run / "cell.sp").write_text(deck(corner, nx, n))

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(Path(folder).resolve()), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "cell.sp"], cwd=run, capture_output=True, text=True,
                                env=environment, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise SimulationError(f"{run}: {exc}") from None
    log = result.stdout + result.stderr
    (run / "cell.log").write_text(log)
    faults = [line.strip() for line in log.split("\n") if FAULT.search(line)]
    if faults or result.returncode:
        raise SimulationError(f"{run}: {faults[0] if faults else f'ngspice exit status {result.returncode}'}")

    # bias reached
    match = re.search(r"^icell\s*=\s*(\S+)", result.stdout, re.M)
    if not match:
        raise SimulationError(f"{run}: no cell current in the log")
    current = float(match[1])
    if not abs(current / (BUDGET / n) - 1) < BIAS_TOLERANCE:
        raise SimulationError(f"{run}: cell current {current * 1e3:.3f} mA, set for {BUDGET / n * 1e3:.3f} mA")
    return current, read_wrdata(run / "y.txt")


def evaluate(corner, nx, n, current, vectors):
    frequency, y11, y21, y22 = vectors
    omega = 2 * math.pi * frequency[K_REPORT]
    return Candidate(corner, nx, n, DEGENERATION / (BUDGET / n), current,
                     y11[K_REPORT].imag / omega, y22[K_REPORT].imag / omega, abs(y21[K_REPORT]),
                     image_impedance(frequency[K_REPORT]),
                     attenuation(R_SERIES, y11[K_EDGE].real, Z_LINE), attenuation(R_SERIES, y22[K_EDGE].real, Z_LINE),
                     least_gain_db(frequency, y11, y21, y22, n))


def sweep(folder, jobs):
    if "PDK_ROOT" not in os.environ:
        raise SizingError("PDK_ROOT is not set")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1"] + start_up()) + "\n")

    keys = [(corner, nx, n) for corner in CORNERS for nx in EMITTERS for n in CELL_COUNTS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda key: evaluate(*key, *simulate(*key, folder)), keys))


# ------------------------------------------------------------------------------
# Choice and tables
# ------------------------------------------------------------------------------

def pick(candidates, corner="slow", limit=SECTION_C, margin_db=MARGIN_DB):
    """Fewest cells whose least gain at the corner lies within the margin of the best.

    The gain expression leaves out the terminations and the ports, and its optimum is flat,
    so a shorter line, with less ripple and area, wins a near tie.
    """
    padded = [c for c in candidates if c.corner == corner and c.c_in < limit]
    if not padded:
        raise SizingError(f"no {corner} candidate below {limit * 1e15:.0f} fF")
    best = max(c.least_db for c in padded)
    near = [c for c in padded if c.least_db >= best - margin_db]
    return max(near, key=lambda c: (-c.n, c.least_db, -c.nx))


def candidate_table(candidates):
    header = ["corner", "Nx", "n", "RE_ohm", "I_mA", "Cin_fF", "Cout_fF", "least_gain_dB"]
    rows = [[c.corner, c.nx, c.n, f"{c.resistance:.2f}", f"{c.current * 1e3:.3f}", f"{c.c_in * 1e15:.1f}",
             f"{c.c_out * 1e15:.1f}", f"{c.least_db:.2f}"] for c in candidates]
    return header, rows


def corner_table(candidates, chosen):
    header = ["corner", "Nx", "n", "I_mA", "gm_10GHz_mS", "Z0_10GHz_ohm", "a_base_20GHz_Np", "a_coll_20GHz_Np",
              "least_S21_dB"]
    rows = [[c.corner, c.nx, c.n, f"{c.current * 1e3:.3f}", f"{c.gm * 1e3:.1f}", f"{c.z_line:.2f}",
             f"{c.a_base:.4f}", f"{c.a_collector:.4f}", f"{c.least_db:.2f}"]
            for c in candidates if (c.nx, c.n) == (chosen.nx, chosen.n)]
    return header, rows


def aligned(header, rows):
    lines  = [header] + [[str(value) for value in row] for row in rows]
    widths = [max(len(line[i]) for line in lines) for i in range(len(header))]
    return "\n".join("  ".join(value.rjust(width) for value, width in zip(line, widths)) for line in lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vartwa.sizing")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "sizing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    try:
        candidates = sweep(args.folder, args.jobs)
        chosen = pick(candidates)
    except (SizingError, SimulationError) as exc:
        print(f"sizing: {exc}", file=sys.stderr)
        return 1
    tables = [candidate_table(candidates), corner_table(candidates, chosen)]

    print(aligned(*tables[0]))
    print(f"\nchosen: Nx = {chosen.nx}, n = {chosen.n}, least gain {chosen.least_db:.2f} dB at the {chosen.corner} corner\n")
    print(aligned(*tables[1]))

    if args.out:
        with open(args.out, "w", newline="") as handle:
            writer = csv.writer(handle)
            for number, (header, rows) in enumerate(tables):
                if number:
                    writer.writerow([])
                writer.writerows([header] + rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
