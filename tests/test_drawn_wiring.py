# ------------------------------------------------------------------------------
# test_drawn_wiring.py    The macro's wiring values against the core's layout log
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from vartwa import wiring

ROOT  = Path(__file__).resolve().parent.parent
LOG   = ROOT / "build/layout/vartwa_core.log"
MACRO = ROOT / "design/spice/vartwa.spice"
SETS  = ("typ", "high", "low")


def printed():
    if not LOG.is_file():
        pytest.fail("build/layout/vartwa_core.log is missing: run make layout")
    text = LOG.read_text()
    figures = {}
    for name in ("GT", "DT"):
        found = re.search(rf"(?m)^tap: {name}\s+([\d.]+) ohm typ\s+([\d.]+) ohm high\s+([\d.]+) ohm low\s+([\d.]+) pH",
                          text)
        if not found:
            pytest.fail(f"no tap line for {name} in the layout log")
        figures[f"rtap{name.lower()}"] = dict(zip(SETS, map(float, found.groups()[:3])))
        figures[f"ltap{name.lower()}"] = float(found[4]) * 1e-12
    for key, label in (("rgnd", "ground"), ("rvcc", "supply")):
        values = {}
        for corner, wiring in (("typ", "typ"), ("slow", "high"), ("fast", "low")):
            found = re.search(rf"(?m)^{label}: {corner}\s+(?:shared )?([\d.]+) ohm", text)
            if not found:
                pytest.fail(f"no {label} line for {corner} in the layout log")
            values[wiring] = float(found[1])
        figures[key] = values
    return figures


def carried():
    values = {}
    for name, high, low, typ in re.findall(
            r"(?m)^\.param\s+(\w+)\s*=\s*\{wire == 1 \? ([\d.]+)\s*: wire == 2 \? ([\d.]+)\s*: ([\d.]+)\}", MACRO.read_text()):
        values[name] = {"typ": float(typ), "high": float(high), "low": float(low)}
    for name, value in re.findall(r"(?m)^\.param\s+(ltap\w+)\s*=\s*([\d.]+)p\s*$", MACRO.read_text()):
        values[name] = float(value) * 1e-12
    return values


def test_macro_carries_what_the_layout_script_prints():
    wanted, have = printed(), carried()
    assert set(wanted) == set(have)
    for name, value in wanted.items():
        assert have[name] == pytest.approx(value, rel=1e-3), name


def test_high_set_lies_above_the_low_set():
    for name, value in printed().items():
        if isinstance(value, dict):
            assert value["low"] < value["typ"] < value["high"], name


def test_cell_via_rows_agree_with_the_cell_wiring():
    # RE's ground row onto the plane is the emitter path's one Via2 term, and
    # the core counts a Via1 and a Via2 row of that size
    rows = [amount for layer, amount in wiring.PATHS["emitter"] if layer == "via2"]
    assert len(rows) == 1
    if not LOG.is_file():
        pytest.fail("build/layout/vartwa_core.log is missing: run make layout")
    text = LOG.read_text()
    for corner, values in (("typ", "typ"), ("slow", "high"), ("fast", "low")):
        found = re.search(rf"(?m)^ground: {corner}\s.*each cell's via rows ([\d.]+) ohm", text)
        assert found, corner
        column = wiring.CORNERS.index(values)
        wanted = (wiring.KIT["via1"][column] + wiring.KIT["via2"][column]) * rows[0]
        assert float(found[1]) == pytest.approx(wanted, abs=6e-4), corner
