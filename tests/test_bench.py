# ------------------------------------------------------------------------------
# test_bench.py    HBT netlist walk and the trim re-read check
# ------------------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

from vartwa import bench
from vartwa.ngspice import SimulationError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/bench"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")


# ---------------------------------------------------------------- netlist walk
def test_walk_finds_every_hbt_with_its_nodes():
    found = bench.hbts([CASES / "hbt_walk.spice"], ports=["in", "out", "vcc", "0"])
    assert sorted(found) == [
        ("xdut.xp1.xqa", "out", "in", "xdut.xp1.mid"),
        ("xdut.xp1.xqb", "xdut.xp1.mid", "in", "0"),
        ("xdut.xq3", "vcc", "vcc", "out"),
    ]


def test_walk_without_top_cell_fails(tmp_path):
    netlist = tmp_path / "no_top.spice"
    netlist.write_text((CASES / "hbt_walk.spice").read_text().replace("vartwa", "other"))
    with pytest.raises(SimulationError):
        bench.hbts([netlist])


def test_walk_of_missing_file_fails():
    with pytest.raises(OSError):
        bench.hbts([CASES / "absent.spice"])


# ---------------------------------------------------------------- re-read check
def kit_header(folder, seed):
    sections = {"MOSlv": "mos_tt_mismatch", "MOShv": "mos_tt_mismatch", "RES": "res_typ_mismatch",
                "CAP": "cap_typ_mismatch", "HBT": "hbt_typ_mismatch"}
    lines = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".option seed={seed}", ".temp 25", ".param vdd=2.5"]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def environment(tmp_path, monkeypatch):
    cells = sorted((ROOT / "build/netlist").glob("vartwa_*.spice"))
    if not cells or not MODELS.is_dir():
        pytest.fail("the leaf netlists (make netlists) and the kit's models are needed")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(path.read_text() for path in cells))
    monkeypatch.setenv("SIGNOFF_HEADER", str(kit_header(tmp_path, 7)))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    monkeypatch.delenv("SIGNOFF_TRIM_CODE", raising=False)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    return tmp_path


def test_reread_of_the_same_netlist_passes(environment, capsys):
    run = bench.Bench("RSRC rfin 0 50\nRLOAD rfout 0 50")
    run.trim()
    run.reread()
    assert "reread_error = 0" in capsys.readouterr().out


def test_reread_of_a_netlist_with_one_cell_fewer_fails(environment):
    run = bench.Bench("RSRC rfin 0 50\nRLOAD rfout 0 50")
    run.trim()
    fewer = environment / "vartwa_fewer.spice"
    fewer.write_text("\n".join(line for line in bench.MACRO[1].read_text().split("\n") if not line.startswith("XC6 ")))
    run.session.load(run.deck.replace(str(bench.MACRO[1]), str(fewer)))
    with pytest.raises(SimulationError):
        run.reread()


# ---------------------------------------------------------------- bench outcomes
def test_out_of_range_sample_is_measured_and_counted(environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_IREF", "50e-6")
    assert bench.main(["sp"]) == 0
    out = capsys.readouterr().out
    assert "trim_code = 15" in out
    assert "trim_out_of_range = 1" in out
    assert "s21_8db_pass = " in out


def test_garbled_netlist_exits_non_zero(environment, monkeypatch, capsys):
    garbled = environment / "garbled.spice"
    garbled.write_text(".subckt vartwa_cell B C VCAS VSS\nXQ1 MID B E VSS npn13G2_typo Nx=8\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(garbled))
    assert bench.main(["sp"]) == 1
    assert "Error" in capsys.readouterr().err


def test_unknown_bench_is_refused(capsys):
    assert bench.main(["ac"]) == 2
