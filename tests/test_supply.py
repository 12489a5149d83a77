# ------------------------------------------------------------------------------
# test_supply.py    Supply rejection figures and plot from made-up runs
# ------------------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from vartwa import supply
from vartwa.tables import write_table

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/supply"
FREQ  = np.logspace(7, math.log10(20e9), 166)
PEAK  = {"typ": (0.75, 64), "slow": (0.5, 60), "fast": (0.9, 70)}     # peak gain, point of the peak


def make_runs(folder):
    """A band-pass of known peak gain and frequency for each corner."""
    for corner, (gain, index) in PEAK.items():
        run = folder / "spec/psrr" / corner
        run.mkdir(parents=True)
        ratio = FREQ / FREQ[index]
        curve = 20 * np.log10(gain / np.abs(1 + 1j * 0.8 * (ratio - 1 / ratio)))
        write_table(run / "psrr.csv", supply.HEADER, [FREQ, curve])


def rows(folder):
    lines = (folder / "figures.txt").read_text().split("\n")
    return {line.split()[0]: line.split()[1:] for line in lines if line.split() and line.split()[0] in PEAK}


def test_plot_and_figures_of_known_runs(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    png = tmp_path / "png/supply_rejection.png"
    assert supply.main([str(tmp_path / "runs"), str(png)]) == 0
    assert 0 < png.stat().st_size < 300_000
    found = rows(tmp_path / "runs")
    for corner, (gain, index) in PEAK.items():
        assert found[corner][0] == f"{20 * math.log10(gain):.2f}"
        assert found[corner][1] == f"{FREQ[index] / 1e6:.1f}"
    assert found["slow"][0] == "-6.02" and found["fast"][0] == "-0.92"
    ratio = FREQ[100] / FREQ[64]       # the first point from 1 GHz up
    assert found["typ"][2] == f"{20 * math.log10(0.75 / abs(1 + 0.8j * (ratio - 1 / ratio))):.2f}"
    assert "max_db" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["psrr_nan.csv", "psrr_header.csv", "psrr_short.csv"])
def test_garbled_table_fails(tmp_path, capsys, case):
    make_runs(tmp_path / "runs")
    shutil.copy(CASES / case, tmp_path / "runs/spec/psrr/slow/psrr.csv")
    assert supply.main([str(tmp_path / "runs"), str(tmp_path / "supply.png")]) == 2
    assert "supply:" in capsys.readouterr().err
    assert not (tmp_path / "supply.png").exists()


def test_missing_corner_fails(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    (tmp_path / "runs/spec/psrr/fast/psrr.csv").unlink()
    assert supply.main([str(tmp_path / "runs"), str(tmp_path / "supply.png")]) == 2
    assert "supply:" in capsys.readouterr().err
