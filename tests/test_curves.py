# ------------------------------------------------------------------------------
# test_curves.py    Band figures and plots from made-up run folders
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from vartwa import curves, measure
from vartwa.tables import write_table
from vartwa.touchstone import write_sparams
from vartwa.trim import HEADER as TRIM_HEADER

GHZ    = 1e9
SWEEP  = np.linspace(0.1, 60.0, 600) * GHZ
LOW    = np.logspace(7, 9, 101)
CORNER = {"typ": 40e6, "slow": 25e6, "fast": 60e6}
SPREAD = {"typ": 10e-12, "slow": -16e-12, "fast": 4e-12}
CASES  = Path(__file__).parent / "cases/curves"


def delay_at(corner, hz):
    return 50e-12 + SPREAD[corner] / (19 * GHZ) * hz


def sparams(freq, s21):
    return {"s11": np.full(freq.size, 0.1 + 0.05j), "s21": s21, "s12": np.full(freq.size, 0.01 + 0j),
            "s22": np.full(freq.size, 0.2 - 0.1j)}


def make_runs(folder):
    """Runs of the three corners whose answers are known.

    The linear sweep holds S21 at 4 with a delay of 50 ps plus a slope that sets the spread
    from 1 to 20 GHz. The logarithmic sweep holds a first-order high-pass of gain 4.
    """
    for corner in curves.CORNERS:
        sp = folder / "spec/sp" / corner
        sp.mkdir(parents=True)
        slope = SPREAD[corner] / (19 * GHZ)
        phase = 2 * np.pi * (50e-12 * SWEEP + slope / 2 * SWEEP ** 2)
        write_sparams(sp / "sparams.csv", SWEEP, sparams(SWEEP, 4 * np.exp(-1j * phase)))
        ratio = 1j * LOW / CORNER[corner]
        write_sparams(sp / "sparams_low.csv", LOW, sparams(LOW, 4 * ratio / (1 + ratio)))
        write_table(sp / "trim.csv", TRIM_HEADER, [np.arange(16), 1.2e-3 + 0.07e-3 * np.arange(16)])
        (sp / "command.log").write_text("trim_code = 7\n")

        noise = folder / "spec/noise" / corner
        noise.mkdir(parents=True)
        write_table(noise / "noise.csv", ["frequency_hz", "nf_db"], [np.arange(1, 21) * GHZ, np.linspace(6, 4, 20)])

        p1db = folder / "spec/p1db" / corner
        p1db.mkdir(parents=True)
        p_in = np.arange(-25.0, 0.1, 2.5)
        p_out = p_in + 13 - 0.05 * (p_in + 25) ** 1.5
        write_table(p1db / "compression.csv", ["input_dbm", "output_dbm", "gain_db"], [p_in, p_out, p_out - p_in])
        (p1db / "command.log").write_text("op1db_dbm = 6.9\nip1db_dbm = -5.1\n")


def test_corners_come_from_the_included_limits():
    settings = curves.corner_settings()
    assert settings["slow"]["process"] == "ss" and settings["fast"]["temp"] == -40
    assert curves.label("typ", settings) == "typ (tt, 2.5 V, 25 C)"
    assert curves.label("slow", settings, at_trim=True) == "slow (ss, IREF 90 uA)"


@pytest.mark.parametrize("corner", curves.CORNERS)
def test_band_figures_of_known_runs(tmp_path, corner):
    make_runs(tmp_path)
    mean, edge, spread, least, greatest, edge_delay = curves.band_figures(curves.Run(tmp_path, corner))
    assert mean == pytest.approx(20 * math.log10(4), abs=1e-9)
    assert edge == pytest.approx(CORNER[corner] / math.sqrt(10 ** 0.3 - 1), rel=1e-3)
    assert spread == pytest.approx(abs(SPREAD[corner]), rel=1e-6)
    ends = sorted([delay_at(corner, 3 * GHZ), delay_at(corner, 20 * GHZ)])
    assert (least, greatest) == pytest.approx(ends, rel=1e-6)
    assert edge_delay == pytest.approx(delay_at(corner, 1 * GHZ), rel=1e-6)


@pytest.mark.parametrize("slope", [0.5e-12 / GHZ, -0.5e-12 / GHZ])
def test_delay_range_of_a_sloped_delay(slope):
    # 40 ps at 0 Hz, so 41.5 and 50 ps at 3 and 20 GHz, or 38.5 and 30 ps falling
    phase = 2 * np.pi * (40e-12 * SWEEP + slope / 2 * SWEEP ** 2)
    least, greatest = curves.delay_range(SWEEP, np.exp(-1j * phase), 3 * GHZ, 20 * GHZ)
    ends = sorted([40e-12 + slope * 3 * GHZ, 40e-12 + slope * 20 * GHZ])
    assert (least, greatest) == pytest.approx(ends, rel=1e-9)


def test_delay_range_refuses_a_short_or_broken_sweep():
    s21 = np.exp(-2j * np.pi * 40e-12 * SWEEP)
    with pytest.raises(measure.MeasureError, match="does not cover"):
        curves.delay_range(SWEEP[:100], s21[:100], 3 * GHZ, 20 * GHZ)
    s21[300] = np.nan
    with pytest.raises(measure.MeasureError):
        curves.delay_range(SWEEP, s21, 3 * GHZ, 20 * GHZ)


def test_limits_come_from_the_configuration():
    assert curves.read_limits() == {"s21": 9.0, "s21_target": 10.5, "s11": -8.0, "s22": -8.0, "mu": 1.0,
                                    "noise_figure": 7.0, "p1db": -5.0, "psrr_target": -10.0}


def test_missing_or_garbled_limit_fails():
    # the limits file alone lacks the design target, which the configuration adds
    with pytest.raises(curves.RunError, match="no row s21_target"):
        curves.read_limits(curves.ROOT / "signoff/vartwa.limits.toml")
    with pytest.raises(curves.RunError, match="row s21_target has no number min"):
        curves.read_limits(CASES / "garbled_limit.toml")


def test_plots_and_band_table(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    assert curves.main([str(tmp_path / "runs"), str(tmp_path / "png")]) == 0
    pictures = sorted(path.name for path in (tmp_path / "png").iterdir())
    assert pictures == sorted(["s21.png", "s11.png", "s22.png", "s21_low.png", "mu.png", "noise_figure.png",
                               "group_delay.png", "compression.png", "dac.png"])
    assert all(0 < (tmp_path / "png" / name).stat().st_size < curves.SIZE_LIMIT for name in pictures)

    rows = {line.split()[0]: line.split()[1:] for line in (tmp_path / "runs/figures.txt").read_text().split("\n")
            if line.split() and line.split()[0] in curves.CORNERS}
    assert rows["slow"] == ["12.041", f"{25 / math.sqrt(10 ** 0.3 - 1):.2f}", "16.00", "33.16", "47.47", "49.16"]
    assert rows["fast"][2] == "4.00"
    assert "between 52 and 61 ps (typ), 33 and 47 ps (slow) and 51 and 54 ps (fast)" in capsys.readouterr().out


def test_plots_without_a_limit_fail(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    config = curves.ROOT / "signoff/vartwa.limits.toml"
    assert curves.main([str(tmp_path / "runs"), str(tmp_path / "png"), "--config", str(config)]) == 2
    assert "no row s21_target" in capsys.readouterr().err


@pytest.mark.parametrize("remove", ["spec/noise/slow/noise.csv", "spec/sp/fast/sparams_low.csv",
                                    "spec/p1db/typ/command.log", "spec/sp/typ/trim.csv",
                                    "spec/sp/slow/sparams.csv"])
def test_missing_table_fails(tmp_path, capsys, remove):
    make_runs(tmp_path / "runs")
    (tmp_path / "runs" / remove).unlink()
    assert curves.main([str(tmp_path / "runs"), str(tmp_path / "png")]) == 2
    assert "curves:" in capsys.readouterr().err


def test_trim_readings_out_of_order_fail(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    path = tmp_path / "runs/spec/sp/slow/trim.csv"
    write_table(path, TRIM_HEADER, [np.arange(16)[::-1], 1.2e-3 + 0.07e-3 * np.arange(16)])
    assert curves.main([str(tmp_path / "runs"), str(tmp_path / "png")]) == 2
    assert "codes are not 0 to 15" in capsys.readouterr().err


def test_low_sweep_without_its_corner_fails(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    flat = sparams(LOW, np.full(LOW.size, 4.0 + 0j))
    write_sparams(tmp_path / "runs/spec/sp/typ/sparams_low.csv", LOW, flat)
    assert curves.main([str(tmp_path / "runs"), str(tmp_path / "png")]) == 2
    assert "never 3 dB" in capsys.readouterr().err


# ---------------------------------------------------------------- datasheet table
def test_datasheet_table_of_known_runs(tmp_path):
    make_runs(tmp_path / "runs")
    document = tmp_path / "datasheet.rst"
    document.write_text((CASES / "datasheet.rst").read_text())
    assert curves.main([str(tmp_path / "runs"), str(tmp_path / "png"), "--datasheet", str(document)]) == 0
    text = document.read_text()
    assert text.startswith("6. Typical curves\n") and text.endswith("\nText after the table.\n")
    assert "old table" not in text
    body = text.split(curves.TABLE_BEGIN)[1].split(curves.TABLE_END)[0]
    cells = [line.strip(" *-") for line in body.split("\n") if line.strip().startswith(("* -", "- "))]
    rows = {cells[i]: cells[i + 1:i + 4] for i in range(4, len(cells), 4)}
    # S21 of 4 is 12.04 dB; a first-order corner sits where the high-pass is 3 dB under it;
    # the slow corner's delay falls by 16 ps and the fast one's rises by 4 ps over 1 to 20 GHz
    assert rows["slow"] == ["12.04", f"{25 / math.sqrt(10 ** 0.3 - 1):.0f}", "16.0"]
    assert rows["fast"] == ["12.04", f"{60 / math.sqrt(10 ** 0.3 - 1):.0f}", "4.0"]
    assert rows["typ"][2] == "10.0"
    assert "between 52 and 61 ps (typ), 33 and 47 ps (slow) and 51 and 54 ps (fast)" in " ".join(body.split())
    assert max(len(line) for line in body.split("\n")) <= 90


@pytest.mark.parametrize("case", ["datasheet_two_tables.rst", None])
def test_datasheet_without_one_pair_of_markers_fails(tmp_path, capsys, case):
    make_runs(tmp_path / "runs")
    document = tmp_path / "datasheet.rst"
    text = (CASES / case).read_text() if case else "6. Typical curves\n\nNo table here.\n"
    document.write_text(text)
    assert curves.main([str(tmp_path / "runs"), str(tmp_path / "png"), "--datasheet", str(document)]) == 2
    assert "no single pair of curves table markers" in capsys.readouterr().err
    assert document.read_text() == text


def test_missing_datasheet_fails(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    assert curves.main([str(tmp_path / "runs"), str(tmp_path / "png"), "--datasheet",
                        str(tmp_path / "missing.rst")]) == 2
    assert "curves:" in capsys.readouterr().err
