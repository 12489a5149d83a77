# ------------------------------------------------------------------------------
# test_model_table.py    Model agreement table of the datasheet
# ------------------------------------------------------------------------------

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "model_table"
module = importlib.util.spec_from_file_location("model_table", ROOT / "doc/model_table.py")
model_table = importlib.util.module_from_spec(module)
module.loader.exec_module(model_table)


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASES / "run", copy)
    (copy / "spec/model/fast/command.log").write_text((CASES / "run/spec/model/typ/command.log").read_text())
    return copy


def test_figures_reads_name_value_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("Note: ngspice\nmodel_s21_min_db = 9.7504\ns21_min_db = 9.7296\n")
    assert model_table.figures(log) == {"model_s21_min_db": 9.7504, "s21_min_db": 9.7296}


def test_a_garbled_value_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("s21_min_db = nine\n")
    with pytest.raises(model_table.TableError, match="not a number"):
        model_table.figures(log)


def test_the_table_puts_each_corner_under_its_own_columns(run):
    text = model_table.table(run)
    rows = text.split("   * - ")
    least = rows[2].split("\n")
    assert [line.strip(" -") for line in least[1:7]] == ["11.67", "11.65", "9.75", "9.73", "11.67", "11.65"]
    assert "0.031" in rows[-1] and rows[-1].count("0.031") == 3


def test_a_missing_figure_fails():
    with pytest.raises(model_table.TableError, match="fast gives no nf_10ghz_db"):
        model_table.table(CASES / "run")


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(model_table.TableError):
        model_table.table(tmp_path)


def test_splice_keeps_the_text_around_the_table(run, tmp_path):
    sheet = tmp_path / "datasheet.rst"
    shutil.copy(CASES / "datasheet.rst", sheet)
    model_table.splice(run, sheet)
    model_table.splice(run, sheet)
    text = sheet.read_text()
    assert text.startswith("Intro.") and text.rstrip().endswith("After.")
    assert text.count(".. list-table::") == 1


def test_a_document_without_markers_fails(run, tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text("no markers\n")
    with pytest.raises(model_table.TableError, match="markers"):
        model_table.splice(run, sheet)
