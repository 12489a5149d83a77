# ------------------------------------------------------------------------------
# test_eyes.py    Eye pictures from made-up prbs runs
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from vartwa import bench, eyes
from vartwa.tables import write_table

DELAY = 97.5e-12


def make_run(folder, short=False):
    """Ideal NRZ records, delayed by DELAY, as the prbs bench leaves them at typ."""
    run = folder / "spec/prbs/typ"
    run.mkdir(parents=True)
    lines = ["choke_nh = 15"]
    for name, pattern in bench.PATTERNS.items():
        bits = pattern()
        span = bench.PRBS_PERIODS * bits.size * bench.BIT_TIME + (0 if short else bench.PRBS_DELAY)
        time = np.arange(0, span, bench.BIT_TIME / bench.EYE_POINTS)
        points = np.array(bench.nrz_points(bits, 0.3))
        volts = -np.interp((time - DELAY) % (bits.size * bench.BIT_TIME), points[:, 0], points[:, 1])
        write_table(run / f"{name}.csv", eyes.HEADER, [time[:-40] if short else time, volts[:-40] if short else volts])
        lines += [f"{name}_delay_ps = {DELAY * 1e12 + 30}", f"{name}_eye_pct = 100"]
    (run / "command.log").write_text("\n".join(lines) + "\n")
    return run


def test_eye_picture_of_known_runs(tmp_path, capsys):
    make_run(tmp_path / "runs")
    png = tmp_path / "png/eye.png"
    assert eyes.main([str(tmp_path / "runs"), str(png)]) == 0
    assert 0 < png.stat().st_size < 300_000
    assert "eye.png" in capsys.readouterr().out


def test_traces_centre_each_bit_on_its_sampling_instant():
    bits = bench.prbs7()
    time = np.arange(0, 2 * bits.size * bench.BIT_TIME, 1e-12)
    points = np.array(bench.nrz_points(bits, 1.0))
    volts = np.interp(time % (bits.size * bench.BIT_TIME), points[:, 0], points[:, 1])
    offset, lines = eyes.traces(time, volts, bench.BIT_TIME / 2)
    middle = lines[:, np.argmin(np.abs(offset))]
    assert offset[0] == pytest.approx(-bench.BIT_TIME) and lines.shape[0] >= 2 * bits.size - 2
    assert np.allclose(np.abs(middle), 1.0)
    # the first bit's trace would start before the record, so the traces begin at bit 1
    assert np.array_equal(middle[:bits.size - 1] > 0, bits[1:] == 1)


@pytest.mark.parametrize("garble", ["figure", "table", "short", "missing"])
def test_garbled_run_fails(tmp_path, capsys, garble):
    run = make_run(tmp_path / "runs", short=garble == "short")
    if garble == "figure":
        (run / "command.log").write_text((run / "command.log").read_text().replace("run31_eye_pct", "run31_eye"))
    elif garble == "table":
        (run / "prbs7.csv").write_text("time_s,rfout_v\n0,nan\n1e-12,0.1\n")
    elif garble == "missing":
        (run / "run31.csv").unlink()
    assert eyes.main([str(tmp_path / "runs"), str(tmp_path / "eye.png")]) == 2
    assert "eyes:" in capsys.readouterr().err
    assert not (tmp_path / "eye.png").exists()
