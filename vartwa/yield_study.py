# ------------------------------------------------------------------------------
# yield_study.py    Large yield study on the model
# ------------------------------------------------------------------------------
#
# `make yield` runs the model bench at the slow corner for every trim code
# without mismatch and on fixed-seed mismatch samples, each with
# VARTWA_RECORD=1, then this script. It writes doc/curves/yield.png.

import argparse
import re
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from . import blocks, measure, model, trim
from .bench import BAND, PASS_S21, REPLICA_TARGET, TOP
from .crossings import RunError
from .curves import HEIGHT, WIDTH, save
from .ngspice import SimulationError
from .tables import TableError, splice_between

CODES       = range(16)
DRAWS       = 10000
SEED        = 1
PERCENTILES = (0.1, 1, 5, 50)
EXTEND      = 0.2


class StudyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------

def load(path):
    try:
        with np.load(path) as data:
            record = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError) as exc:
        raise StudyError(f"{path}: {exc}") from None
    needed = ("frequency", "admittance", "readings", "code", "cell_currents", "temperature", "model_s21")
    missing = [name for name in needed if name not in record]
    if missing:
        raise StudyError(f"{path}: no {', '.join(missing)}")
    if record["readings"].shape != (16,) or not np.all(record["readings"] > 0):
        raise StudyError(f"{path}: replica readings are not 16 positive currents")
    if not np.all(record["cell_currents"] > 0):
        raise StudyError(f"{path}: a cell current is not positive")
    return record


def code_records(folder):
    """The records of the nominal sweep, by trim code; every code must be there."""
    found = {}
    for path in Path(folder).glob("**/record.npz"):
        match = re.search(r"trim_code_(\d+)(\.0)?$", path.parent.name)
        if match:
            found[int(match[1])] = load(path)
    missing = [code for code in CODES if code not in found]
    if missing:
        raise StudyError(f"{folder}: no record for codes {missing}")
    return [found[code] for code in CODES]


def sample_records(folder):
    paths = sorted(Path(folder).glob("**/*sample_*/record.npz"))
    if len(paths) < 30:
        raise StudyError(f"{folder}: {len(paths)} mismatch records, at least 30 needed")
    return [load(path) for path in paths]


# ------------------------------------------------------------------------------
# Block parameters against the cell current
# ------------------------------------------------------------------------------

class Sweep:
    """Nominal blocks at every trim code, with each cell's Y-parameters as a function of its current."""

    def __init__(self, records, ports):
        self.frequency = records[0]["frequency"]
        for record in records:
            if not np.allclose(record["frequency"], self.frequency, rtol=1e-9):
                raise StudyError("the code sweep's records differ in frequency")
        self.blocks = [blocks.blocks(self.frequency, record["admittance"], ports, float(record["temperature"]))
                       for record in records]
        self.readings = records[0]["readings"]
        self.currents = np.array([record["cell_currents"] for record in records])     # (code, cell)
        order = np.argsort(self.currents, axis=0)
        for cell in range(self.currents.shape[1]):
            if np.any(np.diff(self.currents[order[:, cell], cell]) <= 0):
                raise StudyError(f"cell {cell + 1}'s current does not rise with the code")

    def cells(self, currents):
        """Y-parameters of each cell at the given currents, linear between the codes.

        A cell's own mismatch can put it beyond the currents of codes 0 and 15, so the
        end pairs are extended by up to EXTEND of the end current.
        """
        result = []
        for cell, current in enumerate(currents):
            order = np.argsort(self.currents[:, cell])
            axis = self.currents[order, cell]
            if not axis[0] * (1 - EXTEND) <= current <= axis[-1] * (1 + EXTEND):
                raise StudyError(f"cell {cell + 1} at {current * 1e3:.3f} mA lies outside the code sweep")
            above = int(np.clip(np.searchsorted(axis, current), 1, len(axis) - 1))
            low, high = order[above - 1], order[above]
            weight = (current - self.currents[low, cell]) / (self.currents[high, cell] - self.currents[low, cell])
            result.append((1 - weight) * self.blocks[low].cells[cell] + weight * self.blocks[high].cells[cell])
        return np.array(result)

    def least_s21(self, code, currents):
        parts = self.blocks[code]
        varied = model.Blocks(**{**parts.__dict__, "cells": self.cells(currents)})
        s21_db = measure.db(model.Amplifier(varied).s21())
        return measure.band_min(self.frequency, s21_db, *BAND)[0]


def deviations(sweep, record):
    """Log deviations of a sample's replica readings and of its cells' currents from nominal."""
    code = int(record["code"])
    return np.concatenate([np.log(record["readings"] / sweep.readings),
                           np.log(record["cell_currents"] / sweep.currents[code])])


def trimmed(sweep, deviation):
    readings = sweep.readings * np.exp(deviation[:16])
    code = trim.pick_code(dict(zip(CODES, readings)), REPLICA_TARGET).code
    return code, sweep.currents[code] * np.exp(deviation[16:])


def residual_steps(sweep, deviation):
    """Replica reading at the picked code less the target, in mean DAC steps."""
    readings = sweep.readings * np.exp(deviation[:16])
    result = trim.pick_code(dict(zip(CODES, readings)), REPLICA_TARGET)
    return (result.reading - REPLICA_TARGET) / result.step


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study(codes_folder, samples_folder, draws=DRAWS, seed=SEED):
    _, _, inductors = blocks.macro_parts(TOP.read_text())
    sweep = Sweep(code_records(codes_folder), blocks.Ports(inductors))
    samples = sample_records(samples_folder)

    # each sample rebuilt from its deviations against its own block simulations
    spread = np.array([deviations(sweep, record) for record in samples])
    again = [trimmed(sweep, deviation) for deviation in spread]
    if any(code != int(record["code"]) for (code, _), record in zip(again, samples)):
        raise StudyError("a rebuilt sample trims to another code than its bench run")
    rebuilt = np.array([sweep.least_s21(code, currents) for code, currents in again])
    own = np.array([measure.band_min(record["frequency"], measure.db(record["model_s21"]), *BAND)[0]
                    for record in samples])

    # draws from the samples' spread
    generator = np.random.default_rng(seed)
    drawn = generator.multivariate_normal(spread.mean(axis=0), np.cov(spread, rowvar=False), size=draws)
    results = [trimmed(sweep, deviation) for deviation in drawn]
    least = np.array([sweep.least_s21(code, currents) for code, currents in results])
    return {"samples": len(samples), "rebuilt": rebuilt, "own": own, "draws": draws, "seed": seed,
            "least": least, "codes": np.array([code for code, _ in results]),
            "sample_residual": np.array([residual_steps(sweep, deviation) for deviation in spread]),
            "draw_residual": np.array([residual_steps(sweep, deviation) for deviation in drawn])}


def summary(result):
    least, draws = result["least"], result["draws"]
    passed = int(np.sum(least >= PASS_S21))
    share = passed / draws
    bound = confidence(passed, draws)
    error = result["rebuilt"] - result["own"]
    lines = [f"mismatch samples        {result['samples']}",
             f"rebuilt less own S21    mean {error.mean():+.4f} dB, largest {np.abs(error).max():.4f} dB",
             f"draws                   {draws} (seed {result['seed']})",
             f"yield, S21 >= {PASS_S21:g} dB    {passed} of {draws} ({100 * share:.2f} %, {bound})",
             f"least S21 mean, sigma   {least.mean():.3f} dB, {least.std(ddof=1):.3f} dB",
             f"least S21 lowest        {least.min():.3f} dB",
             *(f"least S21 {p:>4g} %       {np.percentile(least, p):.3f} dB" for p in PERCENTILES),
             f"trim codes              {np.min(result['codes'])} to {np.max(result['codes'])}",
             f"trim residual, samples  largest {np.abs(result['sample_residual']).max():.3f} of a mean step",
             f"trim residual, draws    largest {np.abs(result['draw_residual']).max():.3f} of a mean step, "
             f"{int(np.sum(np.abs(result['draw_residual']) > 0.5))} of {draws} beyond half a step"]
    return "\n".join(lines)


TABLE_BEGIN = ".. yield: generated by python3 -m vartwa.yield_study from the runs of make yield"
TABLE_END   = ".. end of yield table"


def confidence(passed, draws):
    share = passed / draws
    # all passing gives no spread to the normal interval, so its exact lower bound is used
    if passed == draws:
        return f"at least {100 * 0.05 ** (1 / draws):.2f} % at 95 % confidence"
    return f"+/- {100 * 1.96 * np.sqrt(share * (1 - share) / draws):.2f} %"


def datasheet_table(result):
    least, draws = result["least"], result["draws"]
    passed = int(np.sum(least >= PASS_S21))
    points = [p for p in PERCENTILES if p < 50]
    residual = np.abs(result["draw_residual"])
    rows = [
        (f"Draws with least S21 of {PASS_S21:g} dB or more", f"{passed} of {draws} ({confidence(passed, draws)})"),
        ("Least S21, mean and standard deviation", f"{least.mean():.3f} dB, {least.std(ddof=1):.3f} dB"),
        ("Least S21, lowest draw", f"{least.min():.3f} dB"),
        (f"Least S21, {', '.join(f'{p:g} %' for p in points[:-1])} and {points[-1]:g} % points",
         f"{', '.join(f'{np.percentile(least, p):.3f}' for p in points[:-1])} and "
         f"{np.percentile(least, points[-1]):.3f} dB"),
        ("Trim codes drawn", f"{np.min(result['codes'])} to {np.max(result['codes'])}"),
        ("Trim residual, largest over the mismatch samples",
         f"{np.abs(result['sample_residual']).max():.3f} of a mean step"),
        ("Trim residual, largest over the draws",
         f"{residual.max():.3f} of a mean step, {int(np.sum(residual > 0.5))} of {draws} beyond half a step"),
    ]
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Value"]
    for figure, value in rows:
        lines += [f"   * - {figure}", f"     - {value}"]
    return "\n".join(lines)


def splice(result, document):
    try:
        splice_between(document, TABLE_BEGIN, TABLE_END, datasheet_table(result), "yield table")
    except TableError as error:
        raise StudyError(str(error)) from None


def plot(result, path):
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT))
    axis.hist(result["least"], bins=40, color="tab:red", alpha=0.8)
    axis.axvline(PASS_S21, color="black", linestyle="--", linewidth=1)
    axis.grid(True, color="0.85", linewidth=0.6)
    axis.set_xlabel("Least S21 from 1 to 20 GHz (dB)")
    axis.set_ylabel("Draws")
    figure.suptitle(f"Model yield study, slow corner, 2.25 V, 85 C, {result['draws']} draws", fontsize=11)
    figure.text(0.01, 0.01, "Model on block simulations of the extracted core of vartwa_core, after trim.\n"
                "Made by make yield with python3 -m vartwa.yield_study.", fontsize=6.5, color="0.3", va="bottom")
    return save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m vartwa.yield_study")
    parser.add_argument("codes", type=Path, help="runs of the model bench at every trim code, no mismatch")
    parser.add_argument("samples", type=Path, help="runs of the model bench on mismatch samples")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--datasheet", type=Path, help="document whose yield table is rewritten")
    args = parser.parse_args(argv)
    if args.draws < 100:
        parser.error("--draws must be at least 100")
    try:
        result = study(args.codes, args.samples, args.draws, args.seed)
    except (StudyError, model.ModelError, SimulationError, trim.TrimError, measure.MeasureError,
            OSError) as error:
        print(f"yield_study: {error}", file=sys.stderr)
        return 1
    print(summary(result))
    if args.datasheet:
        try:
            splice(result, args.datasheet)
        except (StudyError, OSError) as error:
            print(f"yield_study: {error}", file=sys.stderr)
            return 1
    if args.plot:
        try:
            plot(result, args.plot)
        except (RunError, OSError) as error:
            print(f"yield_study: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
