# ------------------------------------------------------------------------------
# test_crossings.py    Run conditions, figure logs and misses of the corner tables
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vartwa import crossings
from vartwa.crossings import RunError, check_limits, conditions, misses, read_figures, run_folder

ROOT = Path(__file__).resolve().parent.parent

CONFIG = {"corner": [{"name": "slow_cold", "vdd": 2.25, "temp": -40}, {"name": "fast_hot", "vdd": 2.25, "temp": 85}]}


# ---------------------------------------------------------------- conditions
def test_conditions_name_every_corner_and_combination():
    assert conditions(CONFIG, {}) == ["slow_cold", "fast_hot"]
    assert conditions(CONFIG, {"corners": ["fast_hot"], "at": {"vdd": 2.75, "temp": -40}}) == [
        "fast_hot temp=-40 vdd=2.75"]
    assert conditions(CONFIG, {"corners": ["slow_cold"], "at": {"temp": [-40, 85]}}) == [
        "slow_cold temp=-40", "slow_cold temp=85"]
    assert run_folder("out", "sp", "fast_hot temp=-40 vdd=2.75") == Path("out/spec/sp/fast_hot_temp_-40_vdd_2.75")


# ---------------------------------------------------------------- misses
def test_misses_respect_the_side_of_the_limit():
    assert misses({"min": 9}, 8.99)
    assert not misses({"min": 9}, 9.0)
    assert misses({"max": -8}, -7.9)
    assert not misses({"max": -8}, -8.1)
    assert not misses({"max": -8}, 8.1 - 16.2)
    assert misses({"min": -0.05, "max": 0.05}, 0.06)


def test_limits_must_be_locked_ones():
    check_limits([{"name": "s21", "figure": "sp.s21_min_db", "min": 9}])
    check_limits([{"name": "vce", "figure": "dc.vce_max_v", "max": 1.4}])
    with pytest.raises(RunError):
        check_limits([{"name": "s21", "figure": "sp.s21_min_db", "min": 8}])
    with pytest.raises(RunError):
        check_limits([{"name": "s21", "figure": "sp.s21_min_db", "max": 9}])


def test_crossings_configuration_holds_only_locked_limits():
    config = crossings.load(ROOT / "benches/crossings.toml")
    check_limits(config["spec"])
    assert len(config["corner"]) <= 5


# ---------------------------------------------------------------- logs
def test_figures_are_read_from_the_run_log(tmp_path):
    (tmp_path / "command.log").write_text("trim_code = 7\ns21_min_db = 12.755\nvce_max_device: xdut.xc1.xq2\n")
    assert read_figures(tmp_path) == {"trim_code": 7.0, "s21_min_db": 12.755}
    (tmp_path / "command.log").unlink()
    (tmp_path / "run.log").write_text("dac_span_low = 6.9856e-01\n")
    assert read_figures(tmp_path) == {"dac_span_low": pytest.approx(0.69856)}


@pytest.mark.parametrize("text", ["", "Error: SimulationError: no convergence\n", "s21_min_db = nan\n"])
def test_failed_run_is_an_error(tmp_path, text):
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(RunError):
        read_figures(tmp_path)


def test_missing_run_is_an_error(tmp_path):
    with pytest.raises(RunError):
        read_figures(tmp_path / "absent")


def test_table_lists_a_miss_and_a_trim_out_of_range(tmp_path):
    config = tmp_path / "corners.toml"
    config.write_text('[[corner]]\nname = "hot"\nvdd = 2.25\ntemp = 85\n\n'
                      '[[spec]]\nname = "s21"\nfigure = "sp.s21_min_db"\nmin = 9\n')
    logs = {"sp": ("command.log", {name: 1.0 for bench, name in crossings.CROSSING_FIGURES if bench == "sp"}),
            "dc": ("command.log", {name: 1.0 for bench, name in crossings.CROSSING_FIGURES if bench == "dc"}),
            "dac": ("run.log", {name: 1.0 for bench, name in crossings.CROSSING_FIGURES if bench == "dac"})}
    logs["sp"][1].update(s21_min_db=8.5, trim_code=15)
    for bench, (log, figures) in logs.items():
        folder = tmp_path / "out/spec" / bench / "hot"
        folder.mkdir(parents=True)
        (folder / log).write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    text, found = crossings.crossings_table(config, tmp_path / "out")
    assert "2.25 V 85 C" in text
    assert found == ["s21: s21_min_db = 8.5 (>= 9) at hot", "trim: code 15 out of range at hot"]


# ---------------------------------------------------------------- side-by-side runs
def sp_runs(folder, s21):
    """sp logs at every corner and code end, with the least S21 of each corner given."""
    for corner in crossings.SKIN_CORNERS:
        for where in (corner, f"{corner} trim_code=0", f"{corner} trim_code=15"):
            path = run_folder(folder, "sp", where)
            path.mkdir(parents=True)
            values = {name: 1.0 for name in crossings.SKIN_FIGURES}
            values["s21_min_db"] = s21[corner]
            path.joinpath("command.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return folder


def test_compare_puts_each_run_under_its_label(tmp_path):
    low = sp_runs(tmp_path / "low", {"typ": 11.5, "slow": 9.25, "fast": 13.5})
    high = sp_runs(tmp_path / "high", {"typ": 11.75, "slow": 9.75, "fast": 13.25})
    lines = crossings.compare_table([("0.95 l", low), ("1.05 l", high)]).split("\n")
    assert lines[0].split()[:2] == ["corner", "figure"] and "0.95 l" in lines[0] and "1.05 l" in lines[0]
    slow = next(line for line in lines if line.startswith("slow") and "s21_min_db" in line)
    assert slow.split()[-2:] == ["9.25", "9.75"]
    assert len(lines) == 1 + 3 * (len(crossings.SKIN_FIGURES) + 2)
    again = crossings.compare_table([("1.05 l", high), ("0.95 l", low)]).split("\n")
    slow = next(line for line in again if line.startswith("slow") and "s21_min_db" in line)
    assert slow.split()[-2:] == ["9.75", "9.25"]


def test_compare_with_a_missing_run_fails(tmp_path):
    low = sp_runs(tmp_path / "low", {"typ": 11.5, "slow": 9.25, "fast": 13.5})
    with pytest.raises(RunError):
        crossings.compare_table([("0.95 l", low), ("1.05 l", tmp_path / "absent")])
    assert crossings.main(["compare", f"low={low}", f"high={tmp_path / 'absent'}"]) == 2
    with pytest.raises(SystemExit):
        crossings.main(["compare", str(low)])


def stability_runs(folder, mu_by_code):
    for code, mu in mu_by_code.items():
        where = "fast" if code == "trim" else f"fast_trim_code_{code}"
        run = folder / "spec" / "sp" / where
        run.mkdir(parents=True)
        run.joinpath("command.log").write_text(
            f"mu_min = 1.02\nmu_min_100 = {mu}\nmu_min_100_ghz = 33.3\nk_min_100 = 1.5\nk_min_100_ghz = 80\n"
            "s21_peak_db = 16.5\ns21_peak_ghz = 33.4\n")
    return folder


def test_stability_table_gives_each_code_of_each_run(tmp_path):
    drawn = stability_runs(tmp_path / "drawn", {"trim": 1.06, "0": 1.08, "15": 1.04})
    mirrored = stability_runs(tmp_path / "mirrored", {"trim": 0.97, "0": 1.01, "15": 0.93})
    lines = crossings.stability_table([("drawn", drawn), ("mirrored", mirrored)]).split("\n")
    assert lines[0].split()[:4] == ["run", "code", "mu_min", "mu_min_100"]
    assert [line.split()[:2] for line in lines[1:]] == [["drawn", "trim"], ["drawn", "0"], ["drawn", "15"],
                                                       ["mirrored", "trim"], ["mirrored", "0"], ["mirrored", "15"]]
    assert [line.split()[3] for line in lines[1:]] == ["1.06", "1.08", "1.04", "0.97", "1.01", "0.93"]


def test_stability_table_without_a_code_fails(tmp_path):
    drawn = stability_runs(tmp_path / "drawn", {"trim": 1.06, "0": 1.08})
    with pytest.raises(RunError):
        crossings.stability_table([("drawn", drawn)])
    assert crossings.main(["stability", f"drawn={drawn}"]) == 2
