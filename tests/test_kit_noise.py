# ------------------------------------------------------------------------------
# test_kit_noise.py    The kit's poly resistor makes thermal noise in .noise
# ------------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from vartwa.ngspice import Session

MODELS    = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
BOLTZMANN = 1.380649e-23


def test_rppd_noise_is_four_k_t_r(monkeypatch):
    if not MODELS.is_dir():
        pytest.fail("the kit's models are needed")
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    session = Session()
    session.load("\n".join([
        "* rppd thermal noise",
        f".lib {MODELS}/cornerRES.lib res_typ",
        ".temp 27",
        "I1 0 a dc 1m ac 1",
        "XR a 0 0 rppd w=1u l=3.99u b=0 m=1",
    ]))
    session.command("op")
    resistance = session.value("v(a)") / 1e-3
    session.command("noise v(a) i1 lin 2 1e9 1.001e9")
    density = session.vector(session.noise_spectrum_plot() + ".onoise_spectrum")[0] ** 2
    expected = 4 * BOLTZMANN * 300.15 * resistance
    assert 1000 < resistance < 1300
    assert density == pytest.approx(expected, rel=0.05)
