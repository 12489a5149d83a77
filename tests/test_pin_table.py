# ------------------------------------------------------------------------------
# test_pin_table.py    Pin positions read from a Magic layout
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/pins"

module = importlib.util.spec_from_file_location("pin_table", ROOT / "doc/pin_table.py")
pin_table = importlib.util.module_from_spec(module)
module.loader.exec_module(pin_table)


# ---------------------------------------------------------------- label lines
def test_known_label_line():
    label = pin_table.parse_label("rlabel metal6 63520 10950 63570 17940 0 RFOUT")
    assert (label.name, label.layer, label.box) == ("RFOUT", "TopMetal1", (63520, 10950, 63570, 17940))
    assert pin_table.parse_label("rlabel metal2 s 0 0 50 50 0 IREP").layer == "Metal2"


@pytest.mark.parametrize("line", [
    "rlabel metal6 63520 10950 0 RFOUT",
    "rlabel metal6 63520 10950 x 17940 0 RFOUT",
    "rlabel metal6 63570 10950 63520 17940 0 RFOUT",
    "rlabel poly 0 0 50 50 0 GATE",
    "flabel metal2 0 0 50 50 0 FreeSans 80 0 0 0 IREP",
])
def test_garbled_label_line_fails(line):
    with pytest.raises(pin_table.PinError):
        pin_table.parse_label(line)


# ---------------------------------------------------------------- layout
def test_core_case_in_um():
    layout = pin_table.read_layout(CASES / "core.mag")
    assert layout.unit == pytest.approx(0.005)
    assert layout.box == (0, 0, 2000, 1400)
    assert pin_table.rows(layout) == [["RFIN", "TopMetal1", "left", "0 to 0.5", "0.5 to 4.5"],
                                      ["VSS", "Metal2", "right", "9.5 to 10", "0 to 1"]]
    assert pin_table.rst(layout, "core.mag")[0].startswith("The drawn core measures 10 um by 7 um")


def test_garbled_layout_fails():
    with pytest.raises(pin_table.PinError, match="line 18"):
        pin_table.read_layout(CASES / "garbled.mag")


def test_missing_layout_fails():
    with pytest.raises(pin_table.PinError):
        pin_table.read_layout(CASES / "absent.mag")


def test_splice_needs_markers(tmp_path):
    layout = pin_table.read_layout(CASES / "core.mag")
    document = tmp_path / "datasheet.rst"
    document.write_text(f"Head.\n\n{pin_table.BEGIN}\n\nold\n\n{pin_table.END}\n\nTail.\n")
    pin_table.splice(layout, "core.mag", document)
    text = document.read_text()
    assert "old" not in text and "   * - VSS\n     - Metal2\n     - right" in text and text.endswith("Tail.\n")

    document.write_text("No markers.\n")
    with pytest.raises(pin_table.PinError, match="markers"):
        pin_table.splice(layout, "core.mag", document)
