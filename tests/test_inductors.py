# ------------------------------------------------------------------------------
# test_inductors.py    Q of the line inductor forms from ngspice AC
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from vartwa.ngspice import Session

ROOT      = Path(__file__).resolve().parent.parent
INDUCTORS = ROOT / "design/spice/vartwa_inductors.spice"
GHZ       = 1e9


def impedance(form, inductance=0.4e-9):
    """Z of one line inductor, from 1 to 60 GHz in 1 GHz steps."""
    session = Session()
    session.load("\n".join([
        "* line inductor alone",
        f'.include "{INDUCTORS}"',
        "I1 0 a dc 0 ac 1",
        f"X1 a 0 {form} l={inductance}",
    ]))
    session.command(f"ac lin 60 {GHZ} {60 * GHZ}")
    frequency = np.real(session.vector("frequency"))
    return frequency, session.vector("v(a)")


def at(frequency, values, point):
    index = int(np.argmin(abs(frequency - point)))
    assert frequency[index] == pytest.approx(point, rel=1e-9)
    return values[index]


def skin_q(point):
    return 12 * math.sqrt(point / (10 * GHZ))


# ---------------------------------------------------------------- series form
def test_series_form_q_rises_linearly():
    frequency, z = impedance("vartwa_lline")
    q = z.imag / z.real
    for point, expected in ((1 * GHZ, 1.2), (10 * GHZ, 12.0), (20 * GHZ, 24.0)):
        assert at(frequency, q, point) == pytest.approx(expected, rel=1e-3)


# ---------------------------------------------------------------- skin form
def test_skin_form_q_follows_the_square_root():
    frequency, z = impedance("vartwa_lline_skin")
    q = z.imag / z.real
    assert at(frequency, q, 10 * GHZ) == pytest.approx(12.0, rel=0.005)
    assert at(frequency, q, 1 * GHZ) == pytest.approx(skin_q(1 * GHZ), rel=0.07)
    assert at(frequency, q, 20 * GHZ) == pytest.approx(skin_q(20 * GHZ), rel=0.03)


def test_skin_form_resistance_and_inductance():
    frequency, z = impedance("vartwa_lline_skin")
    r10 = 2 * math.pi * 10 * GHZ * 0.4e-9 / 12
    band = (frequency >= 1 * GHZ) & (frequency <= 60 * GHZ)
    assert np.all(abs(z.real[band] / (r10 * np.sqrt(frequency[band] / (10 * GHZ))) - 1) < 0.06)
    assert at(frequency, z.imag, 10 * GHZ) / (2 * math.pi * 10 * GHZ) == pytest.approx(0.4e-9, rel=0.005)


def test_skin_form_scales_with_inductance():
    frequency, full = impedance("vartwa_lline_skin", 0.4e-9)
    _, half = impedance("vartwa_lline_skin", 0.2e-9)
    assert half == pytest.approx(full / 2, rel=1e-6)
    assert at(frequency, half.imag / half.real, 20 * GHZ) == pytest.approx(skin_q(20 * GHZ), rel=0.03)
