# ------------------------------------------------------------------------------
# test_wide_space.py    The wide-line spacing check, on known layouts and the drawn core
# ------------------------------------------------------------------------------

from pathlib import Path

import klayout.db as klayout_db
import pytest

from vartwa import wide_space

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/wide_space"
CORE  = ROOT / "build/layout/vartwa_core.gds"


def build(case, tmp_path):
    """A GDS file of one cell, 'checked', from a case's rectangles."""
    layout = klayout_db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("checked")
    for line in (CASES / case).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        metal, *box = line.split()
        index = layout.layer(*wide_space.METALS[int(metal)])
        cell.shapes(index).insert(klayout_db.DBox(*map(float, box)))
    path = tmp_path / (Path(case).stem + ".gds")
    layout.write(str(path))
    return path


def found(case, tmp_path):
    return wide_space.check_file(build(case, tmp_path))["checked"]


def test_the_kit_rules_are_read_from_its_table():
    rules = {name: (metal, width, run, space) for name, metal, width, run, space in wide_space.kit_rules()}
    assert rules["M5.f"] == (5, 10.0, 10.0, 0.6)
    assert rules["M1.f"] == (1, 10.0, 10.0, 0.6)
    assert rules["M2.e"] == (2, 0.39, 1.0, 0.24)
    assert rules["M1.e"] == (1, 0.3, 1.0, 0.22)
    assert sorted(rules) == sorted(f"M{metal}.{letter}" for metal in range(1, 6) for letter in "ef")


def test_two_wide_plates_too_close_are_found_where_they_face(tmp_path):
    assert found("plates.txt", tmp_path) == {"M5.f": [(10.0, 20.15)]}


def test_plates_at_the_limit_pass_and_just_under_it_fail(tmp_path):
    assert found("plates_at_limit.txt", tmp_path) == {}
    assert found("plates_under_limit.txt", tmp_path) == {"M5.f": [(20.295, 10.0)]}


def test_a_line_beside_a_plate_counts_only_over_a_long_run(tmp_path):
    assert found("line_beside_plate.txt", tmp_path) == {"M5.f": [(10.0, -0.15)]}


def test_the_narrow_rule_needs_a_line_wider_than_its_width(tmp_path):
    assert found("narrow_lines.txt", tmp_path) == {"M2.e": [(2.5, 0.61)]}


def test_metal1_has_its_own_rule_names(tmp_path):
    assert found("metal1_plates.txt", tmp_path) == {"M1.f": [(12.25, 6.0)]}


def test_the_gain_cell_with_cpc_0_3_um_above_ccb_is_found(tmp_path):
    assert found("cell_cpc_low.txt", tmp_path) == {"M5.f": [(12.32, 60.75)]}


def test_the_report_names_cell_rule_count_and_places(tmp_path):
    result = {"vartwa_core": {"M5.f": [(280.32, 60.75), (360.32, 60.75), (440.32, 60.75),
                                       (520.32, 60.75)]}}
    lines = wide_space.report(result, wide_space.kit_rules())
    assert lines == ["vartwa_core/M5.f: 4 of 'Min. space beside a line wider than 10.0 um, over a run "
                     "of more than 10.0 um, is 0.6 um' at (280.32, 60.75), (360.32, 60.75), "
                     "(440.32, 60.75) and 1 more"]


def test_the_command_exits_1_with_findings_and_0_without(tmp_path, capsys):
    assert wide_space.main([str(build("plates.txt", tmp_path))]) == 1
    assert "checked/M5.f: 1 of" in capsys.readouterr().out
    assert wide_space.main([str(build("plates_at_limit.txt", tmp_path))]) == 0


def test_a_missing_or_garbled_file_or_an_unknown_cell_cannot_be_checked(tmp_path, capsys):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes((CASES / "garbled_stream.txt").read_bytes())
    with pytest.raises(wide_space.CheckError, match="no such file"):
        wide_space.check_file(tmp_path / "absent.gds")
    with pytest.raises(wide_space.CheckError):
        wide_space.check_file(garbled)
    with pytest.raises(wide_space.CheckError, match="no cell nokit_cell"):
        wide_space.check_file(build("plates.txt", tmp_path), ["nokit_cell"])
    assert wide_space.main([str(garbled)]) == 2
    assert "wide_space:" in capsys.readouterr().err


def test_a_kit_without_its_rule_table_cannot_be_checked(tmp_path):
    with pytest.raises(wide_space.CheckError):
        wide_space.kit_rules(tmp_path)


# The kit's KLayout deck, which signoff's drc runs, does not flag two lines
# that are both wider than the rule's width (design notes, section 4.31); this
# check stands in for it on every cell of the drawn core.
def test_every_cell_of_the_drawn_core_keeps_the_wide_line_spacing():
    if not CORE.is_file():
        pytest.fail("build/layout/vartwa_core.gds is missing: run make layout")
    result = wide_space.check_file(CORE)
    assert {"vartwa_core", "vartwa_cell", "vartwa_biasgen", "vartwa_bterm", "vartwa_cterm",
            "vartwa_dcblock"} <= set(result)
    assert wide_space.report(result, wide_space.kit_rules()) == []
