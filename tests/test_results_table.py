# ------------------------------------------------------------------------------
# test_results_table.py    Results table spliced into README and datasheet
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/results"

module = importlib.util.spec_from_file_location("results_table", ROOT / "doc/results_table.py")
results_table = importlib.util.module_from_spec(module)
module.loader.exec_module(results_table)


@pytest.fixture
def documents(tmp_path):
    paths = [tmp_path / "README.md", tmp_path / "datasheet.rst"]
    shutil.copy(CASES / "readme.md", paths[0])
    shutil.copy(CASES / "datasheet.rst", paths[1])
    return paths


def update(table, documents, config="amp.toml"):
    return results_table.update(CASES / table / "spec/table.md", config, documents, root=CASES)


# ---------------------------------------------------------------- known table
def test_known_table_in_both_formats(documents):
    update("run", documents)
    readme, datasheet = (path.read_text() for path in documents)

    assert "(signoff 1.6c, verdict OPEN)" in readme and "`signoff run amp.toml`" in readme
    assert "| s21 | S21, least from 1 to 20 GHz | at least 9 | 9.7296 | dB | slow | 9.7296 | 13.733 | met " \
           "| extracted layout |" in readme
    assert "|  | dB |  |  |  | not measured | model |" in readme
    assert "| met on the schematic | schematic |" in readme
    assert "stale text" not in readme
    assert readme.startswith("# Amplifier\n\nBefore the table.") and readme.endswith("After the table.\n")

    assert "``signoff run amp.toml``" in datasheet
    assert "   * - ``model_s21``\n     - Largest S21 difference" in datasheet
    assert "     - not measured\n     - model\n" in datasheet
    assert ".. list-table::" in datasheet and "stale text" not in datasheet


def test_splice_repeats_exactly(documents):
    update("run", documents)
    first = [path.read_text() for path in documents]
    update("run", documents)
    assert [path.read_text() for path in documents] == first


# ---------------------------------------------------------------- failures
def test_missing_table_fails(documents):
    before = [path.read_text() for path in documents]
    with pytest.raises(results_table.ResultsError, match="table.md"):
        update("absent", documents)
    assert [path.read_text() for path in documents] == before


def test_garbled_table_fails(documents):
    with pytest.raises(results_table.ResultsError, match="line 4 is not a row of 8 cells"):
        update("garbled", documents)


def test_rows_of_another_configuration_fail(documents):
    with pytest.raises(results_table.ResultsError, match="figure or unit of row dac_span_low"):
        update("run", documents, config="swapped.toml")


def test_document_without_markers_fails(documents, tmp_path):
    plain = tmp_path / "plain.rst"
    plain.write_text("No markers here.\n")
    with pytest.raises(results_table.ResultsError, match="markers"):
        update("run", [documents[0], plain])
    assert "stale text" in documents[0].read_text()
