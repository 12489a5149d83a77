# ------------------------------------------------------------------------------
# test_geometry.py    The wiring geometry table and both of its readers
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

from vartwa import wiring
from vartwa.wiring import WiringError, read_geometry

ROOT   = Path(__file__).resolve().parent.parent
TABLE  = ROOT / "layout/vartwa_core_geometry.txt"
CASES  = ROOT / "tests/cases/geometry"
BROKEN = {
    "missing_rows.txt":  "missing rows .*topmetal2_bottom",
    "garbled_value.txt": "line 3: '11.2.3' is not a number",
    "word_value.txt":    "line 3: 'inf' is not a number",
    "short_row.txt":     "line 3: a row needs a name, a value and a unit",
    "wrong_unit.txt":    "line 3: 'topmetal2_bottom' is in um, not nm",
    "duplicate_row.txt": "line 4: row 'topmetal2_bottom' given twice",
    "unknown_row.txt":   "line 3: unknown row 'topmetal3_bottom'",
}


# ---------------------------------------------------------------- the committed table
def test_table_gives_the_process_stack():
    # TSTI 0.40 + TILD0 0.64 to Metal1, then each metal and isolator in turn
    geometry = read_geometry()
    assert geometry["metal1_bottom"] == pytest.approx(1.04)
    assert geometry["topmetal1_bottom"] == pytest.approx(6.43)
    assert geometry["topmetal2_bottom"] == pytest.approx(11.23)
    assert geometry["topmetal2_thickness"] == pytest.approx(3.0)
    assert geometry["cell_pitch"] == pytest.approx(80.0)


def test_each_bottom_sits_above_the_metal_below():
    geometry = read_geometry()
    for lower, upper in zip(wiring.METALS, wiring.METALS[1:]):
        top = geometry[f"{lower}_bottom"] + geometry[f"{lower}_thickness"]
        assert geometry[f"{upper}_bottom"] > top, upper


def test_gaps_to_the_plane():
    # plane top 4.06 + 0.49; Metal1 top 1.04 + 0.42 under the plane's bottom at 3.03
    assert wiring.PLANE_TOP == pytest.approx(4.55)
    assert wiring.GAP_TOP2 == pytest.approx(11.23 - 4.55)
    assert wiring.GAP_TOP1 == pytest.approx(6.43 - 4.55)
    assert wiring.GAP_METAL1 == pytest.approx(3.03 - 1.46)


def test_kit_sets_come_from_the_table():
    assert wiring.KIT["topmetal2"] == (0.011, 0.0145, 0.0075)
    assert wiring.KIT["via1"] == (9.0, 20.0, 5.0)
    assert wiring.KIT["topvia2"] == (1.1, 2.2, 0.5)


def test_rows_in_any_order_and_with_comments(tmp_path):
    rows = [line for line in TABLE.read_text().split("\n") if line.split()[:1] and not line.startswith("#")]
    shuffled = tmp_path / "table.txt"
    shuffled.write_text("\n".join(reversed(rows)) + "\n")
    assert read_geometry(shuffled) == read_geometry()


# ---------------------------------------------------------------- broken tables
@pytest.mark.parametrize("name, message", sorted(BROKEN.items()))
def test_python_reader_fails_on_a_broken_table(name, message):
    with pytest.raises(WiringError, match=message):
        read_geometry(CASES / name)


def test_python_reader_fails_on_an_absent_table(tmp_path):
    with pytest.raises(WiringError, match="cannot read the geometry table"):
        read_geometry(tmp_path / "absent.txt")


def test_magic_reader_fails_on_every_broken_table(tmp_path):
    # The layout script reads the table with layout/geometry.tcl, so each case
    # is read there and one row is asked for.
    cases = [TABLE] + [CASES / name for name in sorted(BROKEN)]
    script = tmp_path / "read.tcl"
    script.write_text(
        f"source {ROOT / 'layout/geometry.tcl'}\n"
        f"foreach case {{{' '.join(str(case) for case in cases)}}} {{\n"
        "    if {[catch {read_geometry $case; geometry topmetal2_bottom um} message]} {\n"
        "        puts \"read: [file tail $case] failed: $message\"\n"
        "    } else {\n"
        "        puts \"read: [file tail $case] gave $message\"\n"
        "    }\n"
        "}\n"
        "quit -noprompt\n")
    run = subprocess.run(["magic", "-dnull", "-noconsole", str(script)], stdin=subprocess.DEVNULL,
                         capture_output=True, text=True, timeout=60, cwd=tmp_path)
    results = dict(re.findall(r"(?m)^read: (\S+) (.*)$", run.stdout))
    assert set(results) == {case.name for case in cases}, run.stdout + run.stderr
    assert results[TABLE.name] == "gave 11.23"
    for name in BROKEN:
        assert results[name].startswith("failed: "), name
