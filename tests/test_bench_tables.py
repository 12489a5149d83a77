# ------------------------------------------------------------------------------
# test_bench_tables.py    Bench figure tables of the datasheet
# ------------------------------------------------------------------------------

import importlib.util
import re
import shutil
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "bench_tables"
module = importlib.util.spec_from_file_location("bench_tables", ROOT / "doc/bench_tables.py")
bench_tables = importlib.util.module_from_spec(module)
module.loader.exec_module(bench_tables)


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(CASES / "run", copy)
    return copy


def rows(text):
    body = text.split(bench_tables.markers("supply")[0])[1].split(bench_tables.markers("supply")[1])[0]
    cells = [re.sub(r"^(\* )?- ", "", line.strip()) for line in body.split("\n")
             if line.strip().startswith(("* - ", "- "))]
    width = 1 + len(bench_tables.TABLES["supply"].columns)
    return [cells[index:index + width] for index in range(0, len(cells), width)]


def test_supply_table_in_corner_order_then_temperature(run, tmp_path):
    document = tmp_path / "datasheet.rst"
    shutil.copy(CASES / "datasheet.rst", document)
    bench_tables.splice("supply", run, document)
    text = document.read_text()
    assert "stale table" not in text
    table = rows(text)
    assert table[0][:3] == ["Corner", "VCC (V)", "Temperature (C)"]
    assert [row[0] for row in table[1:]] == ["typ", "slow", "slow", "fast"]
    assert table[1] == ["typ", "2.50", "25", "22.74", "56.9", "20.59", "1.268"]
    assert [row[2] for row in table[2:4]] == ["-40", "85"]
    assert table[4][4] == "65.7"
    assert text.index("Corner") < text.index("5. Typical curves")


def test_splice_twice_gives_the_same_text(run, tmp_path):
    document = tmp_path / "datasheet.rst"
    shutil.copy(CASES / "datasheet.rst", document)
    bench_tables.splice("supply", run, document)
    once = document.read_text()
    bench_tables.splice("supply", run, document)
    assert document.read_text() == once


def test_missing_corner_fails(run, tmp_path):
    shutil.rmtree(run / "spec/dc/fast")
    with pytest.raises(bench_tables.TableError, match="fast"):
        bench_tables.table("supply", run)


def test_missing_figure_fails(run):
    log = run / "spec/dc/slow/command.log"
    log.write_text(log.read_text().replace("choke_current_ma = 19.25\n", ""))
    with pytest.raises(bench_tables.TableError, match="choke_current_ma"):
        bench_tables.table("supply", run)


def test_garbled_figure_fails(run):
    log = run / "spec/dc/typ/command.log"
    log.write_text(log.read_text().replace("power_mw = 56.853", "power_mw = 56,853"))
    with pytest.raises(bench_tables.TableError, match="not a number"):
        bench_tables.table("supply", run)


def test_run_without_the_bench_fails(tmp_path):
    with pytest.raises(bench_tables.TableError, match="no run"):
        bench_tables.table("stress", tmp_path)


def test_unknown_table_and_missing_markers_fail(run, tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text("1. Description\n")
    with pytest.raises(bench_tables.TableError, match="markers"):
        bench_tables.splice("supply", run, document)
    assert bench_tables.main(["power", str(run), str(document)]) == 1
    assert bench_tables.main(["supply", str(run)]) == 2


def test_extremes_name_where_the_greatest_lies_in_either_order(run):
    for log, value in (("typ", "1.25"), ("fast", "1.375")):
        path = run / "spec/dc" / log / "command.log"
        path.write_text(path.read_text() + f"vce_ramp_peak_v = {value}\nunpowered_vce_max_v = 2e-6\n"
                        "unpowered_irep_ua = 4.5e-4\n")
    for log, value in (("slow", "1.3"), ("slow_temp_-40_vdd_2.25", "1.28")):
        path = run / "spec/dc" / log / "command.log"
        path.write_text(path.read_text() + f"vce_ramp_peak_v = {value}\nunpowered_vce_max_v = 1e-6\n"
                        "unpowered_irep_ua = 1e-4\n")
    text = bench_tables.table("powerup", run)
    ramp = text.split("over the ramp")[1].split("* -")[0]
    assert "1.250" in ramp and "1.375" in ramp and "fast, 2.75 V, -40 C" in ramp
    assert "0.45" in text and "2.00" in text

    fast = run / "spec/dc/fast/command.log"
    fast.write_text(fast.read_text().replace("vce_ramp_peak_v = 1.375", "vce_ramp_peak_v = 1.125"))
    ramp = bench_tables.table("powerup", run).split("over the ramp")[1].split("* -")[0]
    assert "1.125" in ramp and "1.300" in ramp and "slow, 2.25 V, 85 C" in ramp


# ---------------------------------------------------------------- external parts
def part_rows(text):
    cells = [re.sub(r"^(\* )?- ", "", line.strip()) for line in text.split("\n")
             if line.strip().startswith(("* - ", "- "))]
    return {cells[index]: cells[index + 1:index + 6] for index in range(6, len(cells), 6)}


def test_parts_take_the_macro_values_and_the_largest_current(run):
    rows = part_rows(bench_tables.parts_table(run))
    assert rows["XLD1 to XLD5"][:3] == ["D1 to D6", "0.460", f"{2 * 3.14159265 * 10e9 * 0.46e-9 / 12:.3f}"]
    assert rows["XLD0"][1:] == ["0.230", "1.204", "21.600", "26.0"]
    assert rows["XCH (choke)"][1:] == ["15.000", "2.000", "21.600", "43.2"]
    assert rows["XLD1 to XLD5"][3] == "18.000"
    assert rows["XLG6"][3] == "0.040"
    assert rows["XLD6"][3:] == ["none", "0.0"]
    assert rows["XLG0"][1] == "0.400"


def test_parts_follow_a_changed_macro(run, tmp_path):
    macro = tmp_path / "vartwa.spice"
    macro.write_text(bench_tables.MACRO.read_text().replace("lsec=0.46n", "lsec=0.5n"))
    rows = part_rows(bench_tables.parts_table(run, macro=macro))
    assert rows["XLD0"][1] == "0.250" and rows["XLG1 to XLG5"][1] == "0.500"


def test_parts_fail_on_a_changed_loss_form_or_missing_current(run, tmp_path):
    models = tmp_path / "vartwa_inductors.spice"
    models.write_text(bench_tables.MODELS.read_text().replace("10e9*l/12", "10e9*l/15"))
    with pytest.raises(bench_tables.TableError, match="loss form"):
        bench_tables.parts_table(run, models=models)
    log = run / "spec/dc/fast/command.log"
    log.write_text(log.read_text().replace("choke_current_ma", "choke_ma"))
    with pytest.raises(bench_tables.TableError, match="choke_current_ma"):
        bench_tables.parts_table(run)
