# ------------------------------------------------------------------------------
# test_wiring.py    Gain-cell wiring values and their place in the extraction
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from vartwa import wiring
from vartwa.wiring import WiringError, annotate, corner_of, inductance, resistance

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/wiring"
CORE  = (CASES / "core.spice").read_text()


def line_of(text, name):
    found = [line for line in text.split("\n") if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0].split()


# ---------------------------------------------------------------- values
def test_emitter_path_from_its_cuts_and_squares():
    # Q1's 64 finger cuts, 1.2 squares of Metal2, RE's top row and its two ground rows of 48
    typ  = 9.0 / 64 + 0.088 * 1.2 + 3 * 9.0 / 48
    high = 20.0 / 64 + 0.103 * 1.2 + 3 * 20.0 / 48
    low  = 5.0 / 64 + 0.073 * 1.2 + 3 * 5.0 / 48
    assert resistance("emitter") == pytest.approx(typ, rel=1e-12)
    assert resistance("emitter", "high") == pytest.approx(high, rel=1e-12)
    assert resistance("emitter", "low") == pytest.approx(low, rel=1e-12)


def test_every_element_rises_from_low_to_high():
    for element in wiring.ELEMENTS:
        assert resistance(element, "low") < resistance(element, "typ") < resistance(element, "high")


def test_unknown_corner_fails():
    with pytest.raises(WiringError):
        resistance("emitter", "slow")


def test_wide_strip_tends_to_parallel_plates():
    # 1000 um wide, 1 um over the plane: mu0 h / w
    assert wiring.strip_per_um(1000.0, 1.0, 1e-6) == pytest.approx(4e-7 * math.pi * 1e-3 * 1e-6, rel=0.01)


def test_narrow_strip_follows_the_logarithm():
    # 0.1 um wide, 10 um over the plane, thin: mu0 / 2 pi ln(8 h / w)
    expected = 2e-7 * math.log(800.0) * 1e-6
    assert wiring.strip_per_um(0.1, 10.0, 1e-4) == pytest.approx(expected, rel=0.01)


def test_long_bar_follows_grover():
    # 1 mm of a 1 um square bar: mu0 / 2 pi l (ln(2 l / g) - 1)
    distance = 0.447
    expected = 2e-7 * 1000.0 * (math.log(2000.0 / distance) - 1.0) * 1e-6
    assert wiring.bar(1000.0, 1.0) == pytest.approx(expected, rel=1e-3)


def test_sheet_is_mu0_height_per_square():
    assert wiring.sheet(1.0, 2.0) == pytest.approx(2 * 4e-7 * math.pi * 1e-6, rel=1e-12)


def test_loop_inductance_is_the_sum_of_its_segments():
    total = sum(inductance(element) for element in ("cascode_base", "damping", "base", "collector", "peaking"))
    parts = sum(wiring.segment(*entry) for entries in wiring.LOOP.values() for entry in entries)
    assert total == pytest.approx(parts, rel=1e-12)
    assert inductance("emitter") == 0.0


# ---------------------------------------------------------------- corner from the header
@pytest.mark.parametrize("corner, expected", [("res_typ", "typ"), ("res_wcs", "high"), ("res_bcs", "low")])
def test_corner_from_header(corner, expected):
    header = f"* slow\n.lib /opt/pdk/models/cornerRES.lib {corner}\n.lib /opt/pdk/models/cornerCAP.lib cap_wcs\n"
    assert corner_of(header) == expected


@pytest.mark.parametrize("header", ["* typ\n.lib /m/cornerCAP.lib cap_typ\n",
                                    ".lib /m/cornerRES.lib res_typ\n.lib /m/cornerRES.lib res_wcs\n",
                                    ".lib /m/cornerRES.lib res_mcs\n"])
def test_header_without_one_known_resistor_corner_fails(header):
    with pytest.raises(WiringError):
        corner_of(header)


# ---------------------------------------------------------------- insertion
def test_known_insertion_at_typ():
    text = annotate(CORE, "typ")
    assert line_of(text, "X4")[:4] == ["X4", "xc1_e", "xc1_emitter_wire", "VSS"]
    assert line_of(text, "X3")[:4] == ["X3", "xc1_cbd", "xc1_damping_wire", "VSS"]
    assert line_of(text, "X1")[:4] == ["X1", "xc1_bi", "xc1_base_wire", "VSS"]
    assert line_of(text, "XC1_XQ2")[:5] == ["XC1_XQ2", "xc1_collector_wire", "xc1_cascode_base_wire", "xc1_mid", "VSS"]
    assert line_of(text, "XC1_XQ1")[:5] == ["XC1_XQ1", "xc1_mid", "xc1_bi", "xc1_e", "VSS"]

    emitter = line_of(text, "Rwire_c1_emitter")
    assert emitter[1:3] == ["xc1_emitter_wire", "VSS"]
    assert float(emitter[3]) == pytest.approx(9.0 / 64 + 0.088 * 1.2 + 3 * 9.0 / 48, rel=1e-5)
    assert line_of(text, "Rwire_c1_damping")[1:3] == ["xc1_damping_wire", "xc1_damping_wire_l"]
    damping = line_of(text, "Lwire_c1_damping")
    assert damping[1:3] == ["xc1_damping_wire_l", "VSS"]
    assert float(damping[3]) == pytest.approx(inductance("damping"), rel=1e-5)
    assert line_of(text, "Lwire_c1_cascode_base")[1:3] == ["xc1_cascode_base_wire_l", "xc1_cb"]
    assert line_of(text, "Lwire_c1_base")[1:3] == ["xc1_base_wire_l", "G1"]
    assert line_of(text, "Lwire_c1_collector")[1:3] == ["xc1_collector_wire_l", "D1"]
    assert float(line_of(text, "Lwire_c1_collector")[3]) == pytest.approx(20.0e-12, rel=0.05)
    assert float(line_of(text, "Rwire_c6_collector")[3]) == pytest.approx(resistance("collector"), rel=1e-5)
    assert line_of(text, "X61")[:3] == ["X61", "xc1_collector_pad_wire", "VSS"]
    assert line_of(text, "Rwire_c1_collector_pad")[1:3] == ["xc1_collector_pad_wire", "D1"]

    added = [line for line in text.split("\n") if line.startswith(("Rwire", "Lwire"))]
    assert len(added) == 6 * 12 + 8
    assert text.rstrip().endswith(".ends vartwa_core")


def test_high_corner_takes_high_values():
    typ = float(line_of(annotate(CORE, "typ"), "Rwire_c2_emitter")[3])
    high = float(line_of(annotate(CORE, "high"), "Rwire_c2_emitter")[3])
    assert high == pytest.approx(resistance("emitter", "high"), rel=1e-5) and high > 2 * typ


def test_ground_terminal_found_on_either_end():
    text = annotate(CORE.replace("X4 xc1_e VSS VSS", "X4 VSS xc1_e VSS"))
    assert line_of(text, "X4")[:4] == ["X4", "xc1_emitter_wire", "xc1_e", "VSS"]


def test_missing_device_fails():
    with pytest.raises(WiringError, match="cell 4, RE"):
        annotate(CORE.replace("X19 xc4_e VSS VSS rppd l=0.975u w=20u b=0\n", ""))


def test_duplicated_device_fails():
    extra = "X18 xc4_cbd VSS VSS rsil l=0.5u w=5u b=0\nX99 xc4_cbd VSS VSS rsil l=0.5u w=5u b=0\n"
    with pytest.raises(WiringError, match="cell 4, RDMP"):
        annotate(CORE.replace("X18 xc4_cbd VSS VSS rsil l=0.5u w=5u b=0\n", extra))


def test_collector_pad_found_by_the_collector_net():
    with pytest.raises(WiringError, match="cell 2, CPC"):
        annotate(CORE.replace("X62 D2 VSS cap_cmim", "X62 D3 VSS cap_cmim"))


def test_missing_node_fails():
    with pytest.raises(WiringError, match="xc5_cbd"):
        annotate(CORE.replace("xc5_cbd", "xc5_damp"))


def test_second_annotation_fails():
    with pytest.raises(WiringError):
        annotate(annotate(CORE))


@pytest.mark.parametrize("garble", [
    lambda text: text.replace(".ends vartwa_core", ""),
    lambda text: text.replace("X4 xc1_e VSS VSS rppd", "X4 xc1_e VSS VSS rppd\n+ m=1"),
    lambda text: text.replace("X4 xc1_e VSS VSS rppd l=0.975u w=20u b=0", "X4 rppd"),
    lambda text: text.replace("Cw3 VSS xc3_cbd 4.28569e-14", "Cw3 VSS"),
    lambda text: text.replace("VSS", "GND"),
    lambda text: "",
])
def test_garbled_input_fails(garble):
    with pytest.raises(WiringError):
        annotate(garble(CORE))


def test_command_line_writes_the_copy(tmp_path):
    out = tmp_path / "annotated.spice"
    assert wiring.main([str(CASES / "core.spice"), str(out), "--corner", "low"]) == 0
    assert float(line_of(out.read_text(), "Rwire_c3_base")[3]) == pytest.approx(resistance("base", "low"), rel=1e-5)
    assert wiring.main([str(tmp_path / "absent.spice"), str(out)]) == 1


# ---------------------------------------------------------------- matched row
def test_matched_row_resistors_take_their_ground_row_on_either_end():
    text = annotate(CORE, "typ")
    ohm = resistance("group_emitter", "typ")
    added = [line.split() for line in text.split("\n") if line.startswith("Rwire_group")]
    assert len(added) == 8
    assert all(float(words[3]) == pytest.approx(ohm, rel=1e-5) and words[2] == "VSS" for words in added)
    assert line_of(text, "X90")[1:3] == ["emitter", "group1_wire"]
    assert line_of(text, "X91")[1:3] == ["group2_wire", "emitter_"]


def test_matched_row_path_from_its_cuts_and_squares():
    typ = 9.0 / 8 + 0.088 * 5.0 + 9.0 / 2 + 0.110 * 5.5 / 0.6 + 2 * 9.0 / 5
    assert resistance("group_emitter") == pytest.approx(typ, rel=1e-12)
    assert resistance("group_emitter", "high") > 2 * resistance("group_emitter", "low")


def test_a_missing_matched_row_resistor_fails():
    fewer = "\n".join(line for line in CORE.split("\n") if not line.startswith("X93 "))
    with pytest.raises(WiringError, match="7 emitter resistors"):
        annotate(fewer)
