# ------------------------------------------------------------------------------
# test_pending_table.py    Open items spliced into the datasheet
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "pending"
module = importlib.util.spec_from_file_location("pending_table", ROOT / "doc/pending_table.py")
pending_table = importlib.util.module_from_spec(module)
module.loader.exec_module(pending_table)


def test_rows_in_order():
    rows = pending_table.read_pending(CASES / "pending")
    assert rows == [("first_item", "unmet in a run: 8.6 dB against 9 dB"),
                    ("second:spec:row", "tool: the command cannot read the view")]


def test_splice_replaces_old_text(tmp_path):
    document = tmp_path / "datasheet.rst"
    shutil.copy(CASES / "datasheet.rst", document)
    assert pending_table.splice(CASES / "pending", document) == 2
    text = document.read_text()
    assert "stale text" not in text
    assert "   * - first_item\n     - unmet in a run: 8.6 dB against 9 dB" in text
    assert text.index("first_item") < text.index("second:spec:row") < text.index("12. Next")
    assert pending_table.splice(CASES / "pending", document) == 2
    assert document.read_text() == text


def test_empty_list(tmp_path):
    empty = tmp_path / "pending"
    empty.write_text("# nothing open\n\n")
    document = tmp_path / "datasheet.rst"
    shutil.copy(CASES / "datasheet.rst", document)
    assert pending_table.splice(empty, document) == 0
    assert "Nothing is open." in document.read_text()


def test_row_without_reason_fails():
    with pytest.raises(pending_table.PendingError, match="line 2"):
        pending_table.read_pending(CASES / "no_reason")


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending_table.PendingError):
        pending_table.read_pending(tmp_path / "absent")


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text("1. Description\n==============\n")
    with pytest.raises(pending_table.PendingError, match="markers"):
        pending_table.splice(CASES / "pending", document)
    assert document.read_text() == "1. Description\n==============\n"


def test_command_line_fails_on_garbled_list(tmp_path):
    document = tmp_path / "datasheet.rst"
    shutil.copy(CASES / "datasheet.rst", document)
    assert pending_table.main([str(CASES / "no_reason"), str(document)]) == 1
    assert pending_table.main([str(CASES / "pending")]) == 2
