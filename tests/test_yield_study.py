# ------------------------------------------------------------------------------
# test_yield_study.py    Records, interpolation and trim of the yield study
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from vartwa import yield_study
from vartwa.bench import REPLICA_TARGET
from vartwa.yield_study import StudyError, Sweep

CASES = Path(__file__).resolve().parent / "cases" / "yield"


def record(**changes):
    values = {"frequency": np.array([1e9, 2e9]), "admittance": np.zeros((2, 3, 3), complex),
              "readings": REPLICA_TARGET * (0.7 + 0.043 * np.arange(16)), "code": 7,
              "cell_currents": np.full(6, 3.3e-3), "temperature": 85.0, "model_s21": np.ones(2, complex)}
    values.update(changes)
    return values


def saved(tmp_path, name="record.npz", **changes):
    path = tmp_path / name
    np.savez(path, **record(**changes))
    return path


# ---------------------------------------------------------------- records
def test_a_whole_record_loads(tmp_path):
    assert yield_study.load(saved(tmp_path))["code"] == 7


def test_a_record_without_readings_fails(tmp_path):
    path = tmp_path / "record.npz"
    values = record()
    del values["readings"]
    np.savez(path, **values)
    with pytest.raises(StudyError, match="readings"):
        yield_study.load(path)


@pytest.mark.parametrize("changes", [{"readings": np.ones(15)}, {"readings": -np.ones(16)},
                                     {"cell_currents": np.array([3e-3, 0, 3e-3, 3e-3, 3e-3, 3e-3])}])
def test_a_garbled_record_fails(tmp_path, changes):
    with pytest.raises(StudyError):
        yield_study.load(saved(tmp_path, **changes))


def test_a_file_that_is_not_a_record_fails():
    with pytest.raises(StudyError):
        yield_study.load(CASES / "not_a_record.npz")


def test_the_code_sweep_needs_every_code(tmp_path):
    for code in range(16):
        if code != 9:
            folder = tmp_path / f"slow_trim_code_{code}.0"
            folder.mkdir()
            saved(folder, code=code)
    with pytest.raises(StudyError, match=r"\[9\]"):
        yield_study.code_records(tmp_path)


# ---------------------------------------------------------------- interpolation and trim
class Parts:
    def __init__(self, value):
        self.cells = np.full((6, 2, 2, 2), value, complex)


def sweep(currents):
    """A sweep whose cells' Y-parameters equal the cell current in mA, so interpolation is checkable."""
    fake = Sweep.__new__(Sweep)
    fake.currents = np.repeat(np.asarray(currents)[:, None], 6, axis=1)
    fake.blocks = [Parts(current * 1e3) for current in currents]
    fake.readings = REPLICA_TARGET * (0.7 + 0.043 * np.arange(16))
    return fake


def test_cells_interpolate_linearly_between_codes():
    fake = sweep(2.4e-3 + 0.1e-3 * np.arange(16))
    cells = fake.cells(np.array([2.45e-3, 2.4e-3, 3.9e-3, 3.0e-3, 2.75e-3, 3.33e-3]))
    assert cells[:, 0, 0, 0].real == pytest.approx([2.45, 2.4, 3.9, 3.0, 2.75, 3.33], rel=1e-12)


def test_cells_extend_past_the_end_codes():
    fake = sweep(2.4e-3 + 0.1e-3 * np.arange(16))
    cells = fake.cells(np.array([4.2e-3, 2.2e-3, 3e-3, 3e-3, 3e-3, 3e-3]))
    assert cells[:2, 0, 0, 0].real == pytest.approx([4.2, 2.2], rel=1e-12)


@pytest.mark.parametrize("current", [4.0e-3 * 1.21, 2.4e-3 * 0.79])
def test_a_current_far_outside_the_sweep_fails(current):
    fake = sweep(2.4e-3 + 0.1e-3 * np.arange(16))
    with pytest.raises(StudyError, match="outside"):
        fake.cells(np.array([3e-3, 3e-3, 3e-3, current, 3e-3, 3e-3]))


def test_trim_picks_the_code_nearest_the_target_in_either_direction():
    fake = sweep(2.4e-3 + 0.1e-3 * np.arange(16))
    nominal = fake.readings
    code = int(np.argmin(np.abs(nominal - REPLICA_TARGET)))
    lower = np.concatenate([np.full(16, np.log(1.043)), np.zeros(6)])
    higher = np.concatenate([np.full(16, np.log(1 / 1.043)), np.zeros(6)])
    assert yield_study.trimmed(fake, np.zeros(22))[0] == code
    assert yield_study.trimmed(fake, lower)[0] < code < yield_study.trimmed(fake, higher)[0]


def test_cell_deviation_scales_the_current_at_the_trimmed_code():
    fake = sweep(2.4e-3 + 0.1e-3 * np.arange(16))
    code, currents = yield_study.trimmed(fake, np.concatenate([np.zeros(16), np.log(np.full(6, 1.02))]))
    assert currents == pytest.approx(fake.currents[code] * 1.02, rel=1e-12)


@pytest.mark.parametrize("factor, steps", [(1.0, 0.001 / 0.043), (1.02, 0.02102 / (0.645 * 1.02 / 15)),
                                           (0.98, -0.01902 / (0.645 * 0.98 / 15))])
def test_trim_residual_is_in_mean_steps_with_its_sign(factor, steps):
    fake = sweep(2.4e-3 + 0.1e-3 * np.arange(16))
    deviation = np.concatenate([np.full(16, np.log(factor)), np.zeros(6)])
    assert yield_study.residual_steps(fake, deviation) == pytest.approx(steps, rel=1e-9)


def result_of(least, sample_residual, draw_residual):
    return {"least": np.asarray(least), "draws": len(least), "codes": np.array([7, 9, 12, 8]),
            "sample_residual": np.asarray(sample_residual), "draw_residual": np.asarray(draw_residual)}


def test_datasheet_table_gives_the_yield_and_the_largest_residual_of_either_sign():
    result = result_of([9.5, 7.9, 9.2, 9.4], [0.1, -0.45], [0.2, -0.52, 0.3, 0.51])
    text = yield_study.datasheet_table(result)
    assert "     - 3 of 4 (+/- " in text
    assert "     - 0.450 of a mean step" in text
    assert "     - 0.520 of a mean step, 2 of 4 beyond half a step" in text
    assert "     - 7 to 12" in text
    flipped = yield_study.datasheet_table(result_of([9.5, 7.9, 9.2, 9.4], [-0.1, 0.45], [-0.2, 0.52, -0.3, -0.51]))
    assert flipped == text


def test_datasheet_splice_needs_its_markers(tmp_path):
    document = tmp_path / "datasheet.rst"
    document.write_text(f"13. The yield study\n\n{yield_study.TABLE_BEGIN}\n\nold\n\n{yield_study.TABLE_END}\n\nafter\n")
    result = result_of([9.5, 9.1, 9.2, 9.4], [0.1], [0.2])
    yield_study.splice(result, document)
    text = document.read_text()
    assert "old" not in text and "4 of 4 (at least" in text and text.endswith("after\n")
    document.write_text("13. The yield study\n")
    with pytest.raises(StudyError, match="markers"):
        yield_study.splice(result, document)
