# ------------------------------------------------------------------------------
# test_sizing.py    Gain expression, cell deck, wrdata reader and candidate choice
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from vartwa.sizing import (
    CELL_NETLIST, F_CUTOFF, R_SERIES, Candidate, SizingError, attenuation, cell, deck, gain, image_impedance,
    pick, read_wrdata, rppd_geometry,
)

REPO  = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases" / "sizing"
GM    = 30e-3
Z0    = 50.0


def candidate(corner, nx, n, least_db, c_in=50e-15):
    return Candidate(corner, nx, n, 16.0, 3.5e-3, c_in, 20e-15, GM, Z0, 0.05, 0.02, least_db)


# ------------------------------------------------------------------------------
# Gain expression
# ------------------------------------------------------------------------------

def test_lossless_lines_give_gm_z0_n_squared():
    assert gain(GM, Z0, Z0, 0.0, 0.0, 6) == pytest.approx(20.25, rel=1e-12)
    assert 10 * math.log10(gain(GM, Z0, Z0, 0.0, 0.0, 6)) == pytest.approx(13.064, abs=1e-3)
    assert gain(GM, 40.0, 60.0, 0.0, 0.0, 6) == pytest.approx(GM**2 * 2400 * 36 / 4, rel=1e-12)


def test_gm_error_of_two_is_seen():
    assert gain(2 * GM, Z0, Z0, 0.0, 0.0, 6) == pytest.approx(81.0, rel=1e-12)
    assert gain(GM / 2, Z0, Z0, 0.1, 0.1, 6) == pytest.approx(gain(GM, Z0, Z0, 0.1, 0.1, 6) / 4, rel=1e-12)
    assert abs(gain(2 * GM, Z0, Z0, 0.0, 0.0, 6) - 20.25) > 1.0


def test_equal_attenuation_takes_the_limit():
    limit = gain(GM, Z0, Z0, 0.1, 0.1, 6)
    assert limit == pytest.approx(0.5625 * 36 * math.exp(-1.2), rel=1e-12)
    assert limit == pytest.approx(6.099183, rel=1e-6)
    assert gain(GM, Z0, Z0, 0.1 + 1e-9, 0.1, 6) == pytest.approx(limit, rel=1e-6)
    assert gain(GM, Z0, Z0, 0.1, 0.1 + 1e-9, 6) == pytest.approx(limit, rel=1e-6)


def test_base_and_collector_attenuation_swap():
    # (exp(-0.3) - exp(-0.12))^2 / 0.03^2 * 0.5625
    forward = gain(GM, Z0, Z0, 0.05, 0.02, 6)
    reverse = gain(GM, Z0, Z0, 0.02, 0.05, 6)
    assert forward == reverse
    assert forward == pytest.approx(13.341161, rel=1e-6)
    assert gain(GM, Z0, Z0, 0.0, 0.2, 4) == gain(GM, Z0, Z0, 0.2, 0.0, 4)


def test_optimum_cell_count_is_one_over_attenuation():
    counts = range(1, 31)
    gains  = [gain(GM, Z0, Z0, 0.1, 0.1, n) for n in counts]
    assert counts[int(np.argmax(gains))] == 10


# ------------------------------------------------------------------------------
# Line and cell values
# ------------------------------------------------------------------------------

def test_line_constants():
    assert F_CUTOFF == pytest.approx(39.789e9, rel=1e-4)
    assert image_impedance(0.0) == pytest.approx(50.0, rel=1e-12)
    assert image_impedance(F_CUTOFF / 2) == pytest.approx(50.0 / math.sqrt(0.75), rel=1e-12)
    assert R_SERIES == pytest.approx(2.0944, rel=1e-4)
    assert attenuation(R_SERIES, 0.0, Z0) == pytest.approx(0.020944, rel=1e-4)
    assert attenuation(0.0, 4e-3, Z0) == pytest.approx(0.1, rel=1e-12)


def test_emitter_resistor_geometry():
    assert rppd_geometry(16.0) == pytest.approx((20.0, 0.976), abs=1e-3)
    width, length = rppd_geometry(8.0)
    assert width == 40.0 and length >= 0.5
    with pytest.raises(SizingError):
        rppd_geometry(0.0)


def cell_netlist():
    if not CELL_NETLIST.is_file():
        pytest.fail("the gain cell's netlist (make netlists) is needed")
    return CELL_NETLIST.read_text()


def test_deck_follows_the_corner(monkeypatch):
    cell_netlist()
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    text = deck("slow", 8, 6)
    for line in ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", ".temp 85", "npn13G2 Nx=8", "l=0.976u"):
        assert line in text
    assert "vcas   vcas  0     1.975" in text
    assert "iref   vcc   rc    0.0004375" in text
    assert "xcell  b c vcas 0 vartwa_cell" in text


def test_cell_is_the_schematic_with_nx_and_re_set():
    schematic = [line for line in cell_netlist().split("\n") if line and not line.startswith("*")]
    subcircuit, ports = cell(4, 40.0, 1.234)
    lines = subcircuit.split("\n")
    assert ports == "b c vcas 0"
    assert [line for line in lines if "npn13G2" in line] == [
        "XQ1 MID BI E VSS npn13G2 Nx=4", "XQ2 C CB MID VSS npn13G2 Nx=4"]
    assert "XRE E VSS VSS rppd w=40.000u l=1.234u m=1 b=0" in lines
    assert not [line for line in lines if line.split()[0] in ("XCPB", "XCPC")]
    untouched = [line for line in schematic if line.split()[0] not in ("XQ1", "XQ2", "XRE", "XCPB", "XCPC")]
    assert [line for line in lines if line.split()[0] not in ("XQ1", "XQ2", "XRE")] == untouched


@pytest.mark.parametrize("change", [
    ("XRE ", "XRX "),
    ("XCPB ", "XCPX "),
    ("Nx=8", ""),
    (".subckt vartwa_cell B C VCAS VSS", ".subckt vartwa_cell B C VCAS"),
    (".subckt vartwa_cell", ".subckt other_cell"),
])
def test_cell_that_cannot_be_rebuilt_fails(tmp_path, change):
    netlist = tmp_path / "vartwa_cell.spice"
    netlist.write_text(cell_netlist().replace(*change))
    with pytest.raises(SizingError):
        cell(8, 20.0, 0.976, netlist)


def test_missing_cell_netlist_fails(tmp_path):
    with pytest.raises(SizingError):
        cell(8, 20.0, 0.976, tmp_path / "absent.spice")


# ------------------------------------------------------------------------------
# wrdata reader
# ------------------------------------------------------------------------------

def test_reader_builds_complex_vectors():
    frequency, y11, y21, y22 = read_wrdata(CASES / "good.txt")
    assert frequency == pytest.approx(np.arange(1, 21) * 1e9, rel=1e-12)
    assert y11[0] == pytest.approx(4.20016409e-05 + 1.99295847e-04j, rel=1e-9)
    assert y21[-1] == pytest.approx(2.36024358e-02 - 1.02420852e-02j, rel=1e-9)
    assert y22[-1] == pytest.approx(3.52861209e-05 + 1.86248323e-03j, rel=1e-9)


@pytest.mark.parametrize("name", ["garbled.txt", "short.txt", "narrow.txt", "complex.txt", "skipped.txt",
                                  "empty.txt", "missing.txt"])
def test_reader_rejects_bad_files(name):
    with pytest.raises(SizingError):
        read_wrdata(CASES / name)


# ------------------------------------------------------------------------------
# Candidate choice
# ------------------------------------------------------------------------------

def test_pick_best_least_gain_in_either_order():
    table = [
        candidate("slow", 4, 6, 10.7),
        candidate("slow", 6, 8, 11.5),
        candidate("slow", 8, 6, 11.4),
        candidate("slow", 10, 4, 12.0, c_in=165e-15),
        candidate("typ", 8, 8, 13.1),
        candidate("fast", 4, 3, 14.9),
    ]
    for rows in (table, table[::-1]):
        chosen = pick(rows, margin_db=0)
        assert (chosen.nx, chosen.n) == (6, 8)
    assert (pick(table, corner="typ").nx, pick(table, corner="typ").n) == (8, 8)


def test_pick_near_tie_goes_to_fewer_cells_in_either_order():
    table = [
        candidate("slow", 6, 8, 11.54),
        candidate("slow", 6, 7, 11.51),
        candidate("slow", 8, 6, 11.41),
        candidate("slow", 6, 6, 11.40),
        candidate("slow", 8, 5, 11.31),
    ]
    for rows in (table, table[::-1]):
        chosen = pick(rows)
        assert (chosen.nx, chosen.n) == (8, 6)


def test_pick_ties_go_to_fewer_cells():
    table = [candidate("slow", 8, 7, 11.4), candidate("slow", 8, 6, 11.4)]
    assert pick(table).n == pick(table[::-1]).n == 6


def test_pick_without_padded_candidate_fails():
    with pytest.raises(SizingError):
        pick([candidate("slow", 10, 3, 12.0, c_in=170e-15), candidate("typ", 4, 3, 9.0)])
