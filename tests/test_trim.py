# ------------------------------------------------------------------------------
# test_trim.py    Trim code selection against known readings
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from vartwa.trim import (CURRENT_RANGE, EXIT_INPUT, EXIT_OUT_OF_RANGE, TrimError, TrimResult, pick_code,
                         read_readings)

REPO     = Path(__file__).resolve().parents[1]
CASES    = REPO / "tests" / "cases" / "trim"
NOMINAL  = 3.6e-3
STEP     = 0.04 * NOMINAL
UNIT     = 2.0 ** -20      # tie readings are whole multiples, so distances are exact
TIE_GOAL = 3775 * UNIT


def nominal_readings():
    return {k: NOMINAL * (0.70 + 0.04 * k) for k in range(16)}


# ------------------------------------------------------------------------------
# Selection
# ------------------------------------------------------------------------------

def test_known_current_gives_code_7():
    target = NOMINAL * (0.70 + 7 * 0.04)
    for readings in (read_readings(CASES / "nominal.csv"), nominal_readings()):
        result = pick_code(readings, target)
        assert result.code == 7
        assert result.reading == pytest.approx(3.528e-3, rel=1e-12)
        assert abs(result.residual) < 1e-12
        assert result.step == pytest.approx(STEP, rel=1e-9)
        assert result.out_of_range is False


def test_target_nearer_code_8():
    result = pick_code(read_readings(CASES / "nominal.csv"), 3.65e-3)
    assert result.code == 8
    assert result.residual == pytest.approx((3.672e-3 - 3.65e-3) / 3.65e-3, rel=1e-9)


def test_uneven_readings_in_any_order():
    ascending = dict(read_readings(CASES / "uneven_shuffled.csv"))
    ascending = [(k, ascending[k]) for k in range(16)]
    results = {
        pick_code(read_readings(CASES / "uneven_shuffled.csv"), NOMINAL),
        pick_code(read_readings(CASES / "uneven_reversed.csv"), NOMINAL),
        pick_code(ascending, NOMINAL),
        pick_code(dict(reversed(ascending)), NOMINAL),
    }
    assert len(results) == 1
    result = results.pop()
    assert result.code == 8
    assert result.reading == pytest.approx(3.64e-3, rel=1e-12)
    assert result.residual == pytest.approx(0.04 / 3.6, rel=1e-9)
    assert result.step == pytest.approx((4.69e-3 - 2.51e-3) / 15, rel=1e-9)


def test_target_beyond_code_15():
    result = pick_code(nominal_readings(), 1.5 * NOMINAL)
    assert (result.code, result.out_of_range) == (15, True)
    assert result.residual == pytest.approx(1.30 / 1.50 - 1.0, rel=1e-9)


def test_target_below_code_0():
    result = pick_code(read_readings(CASES / "nominal.csv"), 0.5 * NOMINAL)
    assert (result.code, result.out_of_range) == (0, True)
    assert result.residual == pytest.approx(0.70 / 0.50 - 1.0, rel=1e-9)


@pytest.mark.parametrize("offset, outside", [(0.49, False), (0.51, True), (-0.49, False), (-0.51, True)])
def test_half_step_edge(offset, outside):
    code   = 15 if offset > 0 else 0
    target = nominal_readings()[code] + offset * STEP
    result = pick_code(nominal_readings(), target)
    assert (result.code, result.out_of_range) == (code, outside)


def test_exact_tie_goes_to_higher_reading():
    readings = {k: (2635 + 152 * k) * UNIT for k in range(16)}
    assert TIE_GOAL - readings[7] == readings[8] - TIE_GOAL
    sources = [
        read_readings(CASES / "tie.csv"),
        read_readings(CASES / "tie_reversed.csv"),
        readings,
        dict(reversed(list(readings.items()))),
    ]
    for source in sources:
        result = pick_code(source, TIE_GOAL)
        assert result.code == 8
        assert result.reading == 3851 * UNIT


def test_non_monotonic_dac_still_picks_nearest():
    readings = nominal_readings()
    readings[4], readings[5] = readings[5], readings[4]
    assert pick_code(readings, readings[4]).code == 4


def test_result_is_frozen():
    result = pick_code(nominal_readings(), NOMINAL)
    assert isinstance(result, TrimResult)
    with pytest.raises(AttributeError):
        result.code = 3


def test_numeric_text_is_accepted():
    readings = {k: f"{v!r}" for k, v in nominal_readings().items()}
    assert pick_code(readings, "3.528e-3").code == 7


# ------------------------------------------------------------------------------
# Rejected input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", [
    "missing_code.csv", "negative.csv", "repeated.csv", "nan.csv", "code_16.csv",
])
def test_bad_readings_file(name):
    readings = read_readings(CASES / name)
    with pytest.raises(TrimError):
        pick_code(readings, NOMINAL)


@pytest.mark.parametrize("name", [
    "garbled.csv", "wrong_header.csv", "short_row.csv", "absent.csv",
])
def test_unreadable_file(name):
    with pytest.raises(TrimError):
        read_readings(CASES / name)


def test_missing_code():
    readings = nominal_readings()
    del readings[9]
    with pytest.raises(TrimError, match="9"):
        pick_code(readings, NOMINAL)


def test_repeated_code_with_equal_values():
    pairs = list(nominal_readings().items())
    with pytest.raises(TrimError, match="5"):
        pick_code(pairs + [pairs[5]], NOMINAL)


@pytest.mark.parametrize("value", [None, True, "3.6mA", math.nan, math.inf, -3.6e-3, 0.0, [3.6e-3]])
def test_bad_reading_value(value):
    readings = nominal_readings()
    readings[6] = value
    with pytest.raises(TrimError):
        pick_code(readings, NOMINAL)


@pytest.mark.parametrize("code", [-1, 16, 7.0, "7", True])
def test_bad_code(code):
    pairs = [(k, v) for k, v in nominal_readings().items() if k != 7]
    with pytest.raises(TrimError):
        pick_code(pairs + [(code, 3.528e-3)], NOMINAL)


@pytest.mark.parametrize("target", [0.0, -3.6e-3, None, "abc", math.nan, False])
def test_bad_target(target):
    with pytest.raises(TrimError):
        pick_code(nominal_readings(), target)


@pytest.mark.parametrize("target", [3.528, 3528.0, 0.099e-3, 10.1e-3])
def test_target_outside_plausible_range(target):
    with pytest.raises(TrimError, match="plausible range"):
        pick_code(nominal_readings(), target)


@pytest.mark.parametrize("target", [CURRENT_RANGE[0], CURRENT_RANGE[1]])
def test_target_at_range_ends_is_taken(target):
    result = pick_code(nominal_readings(), target)
    assert result.code == (0 if target < NOMINAL else 15)
    assert result.out_of_range is True


def test_readings_in_ma_refused():
    readings = {k: v * 1e3 for k, v in nominal_readings().items()}
    with pytest.raises(TrimError, match="code 0"):
        pick_code(readings, NOMINAL)


@pytest.mark.parametrize("readings", [None, 3.6e-3, [(1, 2, 3)], [3.6e-3] * 16])
def test_garbled_container(readings):
    with pytest.raises(TrimError):
        pick_code(readings, NOMINAL)


def test_falling_dac_is_a_fault():
    readings = {k: NOMINAL * (1.30 - 0.04 * k) for k in range(16)}
    with pytest.raises(TrimError, match="step"):
        pick_code(readings, NOMINAL)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "vartwa.trim", *map(str, args)],
                          cwd=REPO, capture_output=True, text=True, timeout=60)


def test_cli_good_file():
    done = run_cli(CASES / "nominal.csv", "3.528e-3")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 3
    assert lines[0] == "trim_code = 7"
    name, value = lines[1].split(" = ")
    assert name == "trim_residual" and abs(float(value)) < 1e-12
    assert lines[2] == "trim_out_of_range = 0"


@pytest.mark.parametrize("target, code", [(1.5 * NOMINAL, 15), (0.5 * NOMINAL, 0)])
def test_cli_out_of_range_exits_non_zero(target, code):
    done = run_cli(CASES / "nominal.csv", target)
    assert done.returncode == EXIT_OUT_OF_RANGE
    assert done.stdout.splitlines()[0] == f"trim_code = {code}"
    assert done.stdout.splitlines()[2] == "trim_out_of_range = 1"
    assert "cannot be trimmed" in done.stderr


def test_cli_in_range_at_code_15_exits_zero():
    done = run_cli(CASES / "nominal.csv", nominal_readings()[15] + 0.4 * STEP)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[0] == "trim_code = 15"
    assert done.stdout.splitlines()[2] == "trim_out_of_range = 0"


@pytest.mark.parametrize("target", ["3.528", "3528"])
def test_cli_target_in_wrong_unit(target):
    done = run_cli(CASES / "nominal.csv", target)
    assert done.returncode == EXIT_INPUT
    assert done.stdout == ""
    assert "plausible range" in done.stderr and "in A" in done.stderr


def test_cli_readings_in_ma():
    done = run_cli(CASES / "nominal_ma.csv", "3.528e-3")
    assert done.returncode == EXIT_INPUT
    assert done.stdout == ""
    assert "code 0" in done.stderr and "plausible range" in done.stderr


def test_cli_garbled_file():
    done = run_cli(CASES / "garbled.csv", "3.6e-3")
    assert done.returncode == EXIT_INPUT
    assert done.stdout == ""
    assert "3.384mA" in done.stderr


def test_cli_missing_argument():
    assert run_cli(CASES / "nominal.csv").returncode == EXIT_INPUT
