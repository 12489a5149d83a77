# ------------------------------------------------------------------------------
# test_layout_build.py    The layout build: a stopped script and KLayout's temporary folder
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/layout_build"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


# Magic exits 0 when its script stops on an error, so the old .mag of an earlier
# build must not survive to satisfy make.
def test_a_stopped_script_fails_the_build_and_leaves_no_mag(tmp_path):
    tool("magic")
    shutil.copy(ROOT / "Makefile", tmp_path)
    (tmp_path / "layout").mkdir()
    for name in ("common.tcl", "pcells.py"):
        shutil.copy(ROOT / "layout" / name, tmp_path / "layout")
    shutil.copy(CASES / "stops.tcl", tmp_path / "layout/vartwa_damp.tcl")
    old = tmp_path / "build/layout/vartwa_damp.mag"
    old.parent.mkdir(parents=True)
    old.write_text("magic\ntech ihp-sg13g2\n<< end >>\n")
    os.utime(old, (0, 0))
    done = subprocess.run(["make", "build/layout/vartwa_damp.mag"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode != 0, done.stdout + done.stderr
    assert not old.exists()
    assert "stops before any save" in (tmp_path / "build/layout/vartwa_damp.log").read_text()


def test_magic_exits_0_when_its_script_stops(tmp_path):
    # The same case without the Makefile's removal keeps the old file: the
    # removal, not Magic, is what makes the build fail.
    magic = tool("magic")
    (tmp_path / "build/layout").mkdir(parents=True)
    (tmp_path / "layout").mkdir()
    shutil.copy(CASES / "stops.tcl", tmp_path / "layout/vartwa_damp.tcl")
    old = tmp_path / "build/layout/vartwa_damp.mag"
    old.write_text("magic\ntech ihp-sg13g2\n<< end >>\n")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    done = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "../../layout/vartwa_damp.tcl"],
                          cwd=tmp_path / "build/layout", stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0
    assert "stops before any save" in done.stdout + done.stderr
    assert old.exists()


def test_each_klayout_run_has_a_temporary_folder_of_its_own(tmp_path):
    done = subprocess.run([tool("tclsh"), str(CASES / "pcells_probe.tcl"), str(ROOT / "layout/common.tcl")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.split("\n")
    runs = [line.split() for line in lines if line.startswith("run ")]
    assert runs == [["run", str(tmp_path / "vartwa_one_tmp"), "1"],
                    ["run", str(tmp_path / "vartwa_two_tmp"), "1"]]
    assert not [line for line in lines if line.startswith("left ")]


def test_the_probe_fails_without_common_tcl(tmp_path):
    done = subprocess.run([tool("tclsh"), str(CASES / "pcells_probe.tcl"), str(tmp_path / "missing.tcl")],
                          cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "run " not in done.stdout
