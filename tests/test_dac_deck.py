# ------------------------------------------------------------------------------
# test_dac_deck.py    The trim deck takes IREF from the corner alone
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

from vartwa.ngspice import start_up

ROOT   = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
CELLS  = [*sorted((ROOT / "build/netlist").glob("vartwa_*.spice")),
          ROOT / "design/spice/vartwa_biasgen.spice", ROOT / "design/spice/vartwa_core.spice"]


def run_deck(folder, params):
    """The deck as signoff runs it: kit header and corner parameters, the cells, then the deck."""
    if not MODELS.is_dir() or not all(path.is_file() for path in CELLS):
        pytest.fail("the leaf netlists (make netlists) and the kit's models are needed")
    sections = {"MOSlv": "mos_tt", "MOShv": "mos_tt", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ"}
    header = [f".lib {MODELS}/corner{name}.lib {section}" for name, section in sections.items()]
    header += [".temp 25", *(f".param {name}={value}" for name, value in params.items())]
    body = (ROOT / "benches/dac.sp").read_text().split("\n", 1)[1]
    deck = "* dac deck\n" + "\n".join(header) + "\n" + "".join(f".include {path}\n" for path in CELLS) + body
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ)
    environment.pop("SPICE_USERINIT_DIR", None)
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *start_up()]) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout + result.stderr


def nominal_ma(log):
    match = re.search(r"^dac_nominal_ma\s*=\s*(\S+)", log, re.M)
    assert match, log[-2000:]
    return float(match[1])


def test_deck_without_iref_stops(tmp_path):
    status, log = run_deck(tmp_path, {"vdd": 2.5})
    assert status != 0
    assert "Undefined parameter [iref]" in log
    assert "dac_nominal_ma" not in log


def test_deck_follows_the_corner_iref(tmp_path):
    status, log = run_deck(tmp_path, {"vdd": 2.5, "iref": 100e-6})
    assert status == 0
    typical = nominal_ma(log)
    assert typical == pytest.approx(1.67, abs=0.1)
    status, log = run_deck(tmp_path, {"vdd": 2.5, "iref": 90e-6})
    assert status == 0
    assert nominal_ma(log) == pytest.approx(0.9 * typical, rel=0.02)
