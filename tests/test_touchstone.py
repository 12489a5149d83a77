# ------------------------------------------------------------------------------
# test_touchstone.py    Run tables and Touchstone files against known text
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from vartwa import touchstone
from vartwa.tables import TableError, read_table, write_table
from vartwa.touchstone import read_sparams, s2p_text, write_sparams

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/touchstone"

FREQ = np.array([1e9, 2.5e9, 20e9])
GOOD = {
    "s11": np.array([0.11 - 0.12j, 0.13 + 0.14j, -0.15 + 0.16j]),
    "s21": np.array([3.21 - 0.22j, -1.5 + 2.75j, 0.25 - 4.125j]),
    "s12": np.array([0.031 + 0.032j, -0.033 + 0.034j, 0.035 - 0.036j]),
    "s22": np.array([0.41 - 0.42j, -0.43 + 0.44j, 0.45 + 0.46j]),
}


# ---------------------------------------------------------------- run table
def test_run_table_is_read_with_each_parameter_in_its_place():
    freq, sparams = read_sparams(CASES / "good.csv")
    assert freq == pytest.approx(FREQ, rel=1e-15)
    for name in touchstone.ORDER:
        assert sparams[name] == pytest.approx(GOOD[name], rel=1e-15)


def test_run_table_round_trip(tmp_path):
    path = tmp_path / "sparams.csv"
    write_sparams(path, FREQ, GOOD)
    assert path.read_text() == (CASES / "good.csv").read_text()
    freq, sparams = read_sparams(path)
    assert freq == pytest.approx(FREQ) and sparams["s12"] == pytest.approx(GOOD["s12"])


@pytest.mark.parametrize("case", ["swapped_header", "short_row", "nan", "garbled", "header_only", "decreasing",
                                  "zero_frequency", "empty", "absent"])
def test_garbled_run_table_fails(case):
    with pytest.raises(TableError):
        read_sparams(CASES / f"{case}.csv")


def test_run_table_refuses_parameters_that_do_not_fit(tmp_path):
    short = dict(GOOD, s21=GOOD["s21"][:2])
    broken = dict(GOOD, s22=np.array([0.1, math.inf, 0.2]))
    for sparams in ({name: GOOD[name] for name in ("s11", "s21", "s22")}, short, broken):
        with pytest.raises(TableError):
            write_sparams(tmp_path / "sparams.csv", FREQ, sparams)
    with pytest.raises(TableError):
        write_sparams(tmp_path / "sparams.csv", ["1e9", "x", "3e9"], GOOD)


# ---------------------------------------------------------------- plain tables
def test_table_round_trip(tmp_path):
    path = tmp_path / "compression.csv"
    write_table(path, ["input_dbm", "output_dbm"], [np.array([-25.0, -22.5]), np.array([-11.96, -9.47])])
    assert path.read_text() == "input_dbm,output_dbm\n-25,-11.96\n-22.5,-9.47\n"
    table = read_table(path, ["input_dbm", "output_dbm"])
    assert list(table["output_dbm"]) == [-11.96, -9.47]
    with pytest.raises(TableError):
        read_table(path, ["output_dbm", "input_dbm"])


def test_table_refuses_uneven_columns(tmp_path):
    with pytest.raises(TableError):
        write_table(tmp_path / "t.csv", ["a", "b"], [np.arange(3), np.arange(2)])
    with pytest.raises(TableError):
        write_table(tmp_path / "t.csv", ["a", "b"], [np.arange(3)])
    with pytest.raises(TableError):
        write_table(tmp_path / "t.csv", ["a"], [np.array([1 + 2j])])


# ---------------------------------------------------------------- Touchstone
def test_touchstone_text_puts_s21_before_s12():
    text = s2p_text(FREQ, GOOD, ["VARTWA, test corner"])
    assert text == (CASES / "good.s2p").read_text()
    first = text.split("\n")[2].split()
    assert first[3:5] == ["3.21", "-0.22"] and first[5:7] == ["0.031", "0.032"]


def test_touchstone_refuses_a_garbled_sweep():
    for freq in (FREQ[::-1], np.array([0.0, 1e9, 2e9]), np.array([1e9, math.nan, 2e9]), FREQ[:2]):
        with pytest.raises(TableError):
            s2p_text(freq, GOOD)


def corner_runs(folder, corners):
    for corner in corners:
        run = folder / "spec/sp" / corner
        run.mkdir(parents=True)
        (run / "sparams.csv").write_text((CASES / "good.csv").read_text())
        (run / "command.log").write_text("trim_code = 7\ns21_min_db = 11.65\n")


def test_files_of_every_corner(tmp_path, capsys):
    corner_runs(tmp_path / "runs", touchstone.CORNERS)
    assert touchstone.main([str(tmp_path / "runs"), str(tmp_path / "out")]) == 0
    for corner in touchstone.CORNERS:
        lines = (tmp_path / "out" / f"vartwa_{corner}.s2p").read_text().split("\n")
        assert lines[0] == f"! VARTWA, {corner} corner, trim code 7"
        assert "# GHz S RI R 50" in lines and lines[-2] == "20 -0.15 0.16 0.25 -4.125 0.035 -0.036 0.45 0.46"


def test_missing_corner_fails(tmp_path, capsys):
    corner_runs(tmp_path / "runs", ["typ", "fast"])
    assert touchstone.main([str(tmp_path / "runs"), str(tmp_path / "out")]) == 2
    assert "slow" in capsys.readouterr().err


def test_run_without_a_trim_code_fails(tmp_path, capsys):
    corner_runs(tmp_path / "runs", touchstone.CORNERS)
    (tmp_path / "runs/spec/sp/fast/command.log").write_text("s21_min_db = 11.65\n")
    assert touchstone.main([str(tmp_path / "runs"), str(tmp_path / "out")]) == 2
    assert "trim_code" in capsys.readouterr().err
