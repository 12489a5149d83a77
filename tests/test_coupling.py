# ------------------------------------------------------------------------------
# test_coupling.py    Filament mutual inductance and the spirals' placement
# ------------------------------------------------------------------------------

import importlib.util
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from vartwa import coupling
from vartwa.coupling import CouplingError, mutual

ROOT   = Path(__file__).resolve().parent.parent
CASES  = ROOT / "tests/cases/coupling"
CORE   = ROOT / "build/layout/vartwa_core.mag"
MU0    = 4e-7 * math.pi

# ---------------------------------------------------------------- placement rules
CLEARANCE = 5.0         # um, from the row's edge to a PCell's terminal ends
PITCH     = 80.0


# ---------------------------------------------------------------- known answers
def agm_elliptic(k):
    """Complete elliptic integrals K(k) and E(k) by the arithmetic-geometric mean."""
    a, g, c = 1.0, math.sqrt(1 - k * k), k
    total, power = c * c / 2, 0.5
    while abs(c) > 1e-15:
        a, g, c = (a + g) / 2, math.sqrt(a * g), (a - g) / 2
        power *= 2
        total += power * c * c
    first = math.pi / (2 * a)
    return first, first * (1 - total)


def maxwell(a, b, d):
    """Two coaxial circular loops of radii a and b, d apart (um), in H."""
    k = math.sqrt(4 * a * b / ((a + b) ** 2 + d * d))
    first, second = agm_elliptic(k)
    return MU0 * math.sqrt(a * b) * 1e-6 * ((2 / k - k) * first - 2 / k * second)


def parallel(length, d):
    """Two equal parallel straight filaments side by side, d apart (um), in H."""
    ratio = length / d
    return MU0 * length * 1e-6 / (2 * math.pi) * (math.log(ratio + math.sqrt(1 + ratio ** 2))
                                                  - math.sqrt(1 + 1 / ratio ** 2) + 1 / ratio)


def loop(radius, z, sides=240):
    angles = np.arange(sides) * 2 * math.pi / sides
    return np.column_stack([radius * np.cos(angles), radius * np.sin(angles), np.full(sides, z)])


def test_elliptic_integrals_at_known_points():
    assert agm_elliptic(0.0) == pytest.approx((math.pi / 2, math.pi / 2), rel=1e-12)
    assert agm_elliptic(math.sin(math.radians(30))) == pytest.approx((1.685750355, 1.467462209), rel=1e-9)


@pytest.mark.parametrize("a, b, d", [(50.0, 30.0, 20.0), (33.2, 33.2, 5.0), (10.0, 60.0, 40.0)])
def test_coaxial_polygons_match_maxwell(a, b, d):
    assert mutual(loop(a, 0.0), loop(b, d)) == pytest.approx(maxwell(a, b, d), rel=0.01)


@pytest.mark.parametrize("length, d", [(100.0, 10.0), (27.5, 13.6), (10.0, 80.0)])
def test_parallel_filaments_match_the_closed_form(length, d):
    first = [(0.0, 0.0), (length, 0.0)]
    second = [(0.0, d), (length, d)]
    assert mutual(first, second, closed=(False, False)) == pytest.approx(parallel(length, d), rel=1e-6)


def test_reversing_one_filament_flips_the_sign():
    inner, outer = loop(20.0, 0.0), loop(45.0, 12.0)
    forward = mutual(inner, outer)
    assert forward > 0
    assert mutual(inner, outer[::-1]) == pytest.approx(-forward, rel=1e-12)
    assert mutual(inner[::-1], outer[::-1]) == pytest.approx(forward, rel=1e-12)


def test_order_of_a_pair_does_not_change_m():
    first = coupling.octagon(0.0, 0.0, 66.4, "cw")
    second = coupling.octagon(80.0, 10.0, 54.2, "ccw")
    assert mutual(first, second) == pytest.approx(mutual(second, first), rel=1e-12)


def test_side_by_side_loops_of_one_sense_couple_negatively():
    first = coupling.octagon(0.0, 0.0, 66.4, "cw")
    assert mutual(first, coupling.octagon(80.0, 0.0, 66.4, "cw")) < 0
    assert mutual(first, coupling.octagon(80.0, 0.0, 66.4, "ccw")) > 0


@pytest.mark.parametrize("points, closed", [([(0, 0), (0, 0), (1, 0)], False), ([(0, 0)], False),
                                            ([(0, 0), (float("nan"), 1)], False), ([[0, 1, 2, 3]], True)])
def test_garbled_filament_fails(points, closed):
    with pytest.raises(CouplingError):
        mutual(points, [(5, 5), (6, 5)], closed=(closed, False))


def test_touching_filaments_fail():
    with pytest.raises(CouplingError, match="touch"):
        mutual([(0, 0), (10, 0)], [(10, 0), (10, 10)], closed=(False, False))


# ---------------------------------------------------------------- spiral filaments
def test_octagon_has_its_flats_on_the_axes():
    points = coupling.octagon(10.0, 20.0, 66.4, "ccw")
    assert np.ptp(points[:, 0]) == pytest.approx(66.4) and np.ptp(points[:, 1]) == pytest.approx(66.4)
    sides = np.linalg.norm(np.roll(points, -1, axis=0) - points, axis=1)
    assert sides == pytest.approx(np.full(8, 66.4 * math.tan(math.pi / 8)))
    area = 0.5 * np.sum(points[:, 0] * np.roll(points[:, 1], -1) - np.roll(points[:, 0], -1) * points[:, 1])
    assert area > 0
    assert np.array_equal(coupling.octagon(10.0, 20.0, 66.4, "cw"), points[::-1])


def test_line_section_turns_lie_on_the_pcell_centrelines():
    spirals = {spiral.section: spiral for spiral in coupling.read_placement()}
    assert spirals["LG1"].centrelines() == pytest.approx([54.2, 66.4])
    assert spirals["LG1"].outer == pytest.approx(70.4)
    assert spirals["LD0"].centrelines() == pytest.approx([75.7])
    assert spirals["LD0"].outer == pytest.approx(79.7)


# ---------------------------------------------------------------- placement
@pytest.mark.parametrize("case, message", [("missing", "missing: LD3"), ("repeated", "twice: LG2"),
                                           ("garbled_number", "not a number"), ("wrong_sense", "wound cw"),
                                           ("wrong_turns", "3 turns"), ("overlap", "LG4 and LG5 overlap"),
                                           ("wrong_header", "header"), ("unknown_value", "lend"),
                                           ("short_row", "8 fields"), ("not_finite", "not finite"),
                                           ("empty", "header")])
def test_garbled_placement_fails(case, message):
    with pytest.raises(CouplingError, match=message):
        coupling.read_placement(CASES / f"{case}.csv")


def test_missing_placement_fails(tmp_path, capsys):
    with pytest.raises(CouplingError):
        coupling.read_placement(tmp_path / "spirals.csv")
    assert coupling.main(["--placement", str(tmp_path / "spirals.csv")]) == 1
    assert "spirals.csv" in capsys.readouterr().err


def tap_centres():
    spec = importlib.util.spec_from_file_location("pin_table", ROOT / "doc/pin_table.py")
    pins = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pins)
    if not CORE.is_file():
        pytest.fail("build/layout/vartwa_core.mag is missing: run make layout")
    layout = pins.read_layout(CORE)
    x0, y0 = layout.box[:2]
    found = {label.name: ((label.box[0] + label.box[2]) / 2 - x0, label.box[1] - y0, label.box[3] - y0)
             for label in layout.pins() if label.name[0] in "GD"}
    return {name: (x * layout.unit, low * layout.unit, high * layout.unit) for name, (x, low, high) in found.items()}, \
        (layout.box[3] - y0) * layout.unit


def test_placement_keeps_its_rules_at_the_drawn_taps():
    taps, top = tap_centres()
    bottom_edge = taps["G1"][1]
    top_edge = taps["D1"][2]
    spirals = {spiral.section: spiral for spiral in coupling.read_placement()}
    for spiral in spirals.values():
        near, far = coupling.taps(spiral.section)
        reach = coupling.FOOT + spiral.outer / 2 + CLEARANCE
        if spiral.section == "LG0":
            assert spiral.x == pytest.approx(spirals["LG1"].x - PITCH, abs=0.01)
        else:
            assert spiral.x == pytest.approx((taps[near][0] + taps[far][0]) / 2, abs=0.01), spiral.section
        if spiral.line == "base":
            assert spiral.y == pytest.approx(bottom_edge - reach, abs=0.01) and spiral.feet == "up"
        elif spiral.section == "LD0":
            assert spiral.y == pytest.approx(top + reach, abs=0.01) and spiral.feet == "down"
        else:
            assert spiral.y == pytest.approx(top_edge + reach, abs=0.01) and spiral.feet == "down"


# ---------------------------------------------------------------- K lines
@pytest.fixture(scope="module")
def product():
    spirals = coupling.read_placement()
    henries = coupling.inductances(spirals, coupling.MACRO.read_text())
    return spirals, henries, coupling.pairs(spirals, henries)


def test_every_pair_is_coupled_once(product):
    _spirals, _henries, found = product
    assert len(found) == 91 and len({(pair.first, pair.second) for pair in found}) == 91


def test_neighbours_couple_most_and_the_rows_change_sign(product):
    _spirals, henries, found = product
    k = {(pair.first, pair.second): pair.k for pair in found}
    assert henries["LG1"] == pytest.approx(0.46e-9) and henries["LG6"] == pytest.approx(0.23e-9)
    assert k[("LG1", "LG2")] == pytest.approx(k[("LD3", "LD4")], rel=1e-9)
    assert k[("LG1", "LG2")] == pytest.approx(-0.0259, abs=0.0005)
    assert -0.003 < k[("LG1", "LG3")] < -0.0015
    assert 0 < k[("LG2", "LD2")] < 0.002
    assert max(abs(value) for value in k.values()) == -min(k.values()) == -k[("LG5", "LG6")]


def test_macro_holds_the_k_lines_of_the_placement(product):
    text = coupling.MACRO.read_text()
    block = text.split(coupling.BEGIN + "\n")[1].split(coupling.END)[0]
    assert block.strip().split("\n") == coupling.k_lines(product[2])


def test_write_replaces_only_the_generated_block(product, tmp_path):
    copy = tmp_path / "vartwa.spice"
    text = coupling.MACRO.read_text()
    copy.write_text(re.sub(r"(?m)^K.*\n", "", text))
    coupling.write_macro(copy, product[2])
    assert copy.read_text() == text


def test_write_without_markers_fails(product, tmp_path):
    copy = tmp_path / "vartwa.spice"
    shutil.copy(coupling.MACRO, copy)
    copy.write_text(copy.read_text().replace(coupling.END, "* end"))
    with pytest.raises(CouplingError, match="markers"):
        coupling.write_macro(copy, product[2])


def test_inductance_matrix_that_is_not_positive_fails(product):
    spirals, _henries, _found = product
    with pytest.raises(CouplingError, match="positive definite"):
        coupling.pairs(spirals[:2], {spiral.section: 1e-12 for spiral in spirals})


def test_placement_value_the_macro_lacks_fails(product):
    spirals = product[0]
    with pytest.raises(CouplingError, match="lendd"):
        coupling.inductances(spirals, coupling.MACRO.read_text().replace(" lendd=0.42n", ""))


# ---------------------------------------------------------------- datasheet table
def test_pair_classes_split_every_pair_once(product):
    classes = dict(coupling.pair_classes(product[2]))
    assert [len(members) for members in classes.values()] == [12, 10, 20, 49]
    assert all(pair.k > 0 for pair in classes["Base and collector"])
    assert all(pair.k < 0 for name, members in classes.items() if name != "Base and collector" for pair in members)


def test_datasheet_table_is_spliced_between_its_markers(product, tmp_path):
    spirals, _henries, found = product
    document = tmp_path / "datasheet.rst"
    document.write_text(f"head\n{coupling.DOC_BEGIN}\nold\n{coupling.DOC_END}\ntail\n")
    coupling.write_datasheet(document, spirals, found)
    text = document.read_text()
    assert "old" not in text and text.startswith("head\n") and text.endswith(f"{coupling.DOC_END}\ntail\n")
    assert "   * - LD0\n     - DT to D1\n     - 251.425\n     - 322.050" in text
    document.write_text("head\n")
    with pytest.raises(CouplingError, match="markers"):
        coupling.write_datasheet(document, spirals, found)
