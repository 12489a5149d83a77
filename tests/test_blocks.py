# ------------------------------------------------------------------------------
# test_blocks.py    Macro parsing, hold branches and block extraction
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

from vartwa import blocks
from vartwa.blocks import CELLS, TAPS
from vartwa.ngspice import SimulationError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/blocks"
MACRO = ROOT / "design/spice/vartwa.spice"
PORTS = "rfin rfout vcc vss iref trim3 trim2 trim1 trim0 test irep".split()


def close(value, rel=1e-12):
    """Relative tolerance alone, because the default absolute one of 1e-12 passes any noise density."""
    return pytest.approx(value, rel=rel, abs=0)


# ------------------------------------------------------------------------------
# Numbers and expressions
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("0.4n", 4e-10), ("0.40n", 4e-10), ("15n", 15e-9), ("1meg", 1e6),
                                         ("1MEG", 1e6), ("3m", 3e-3), ("2.5", 2.5), (" 15n ", 15e-9),
                                         ("10pF", 10e-12), ("-2k", -2e3), ("1e-9", 1e-9), ("4.2e-1n", 4.2e-10),
                                         ("2g", 2e9), ("7u", 7e-6), ("5f", 5e-15)])
def test_number(text, value):
    assert blocks.number(text) == close(value)


@pytest.mark.parametrize("text", ["", "abc", "n", "0.4 n", "{lsec}", "1,5n", "l=0.4n", "0x10"])
def test_garbled_number_fails(text):
    with pytest.raises(SimulationError):
        blocks.number(text)


@pytest.mark.parametrize("text", ["1.2.3", "."])
def test_number_with_stray_points_fails(text):
    with pytest.raises((SimulationError, ValueError)):
        blocks.number(text)


PARAMETERS = {"lsec": 0.4e-9, "lendd": 0.42e-9, "lchoke": 15e-9}


@pytest.mark.parametrize("text, value", [("{lsec/2}", 0.2e-9), ("{lsec}", 0.4e-9), ("{LSEC/2}", 0.2e-9),
                                         ("{ 2*lsec + lendd }", 1.22e-9), ("{(lchoke - lsec)/4}", 3.65e-9),
                                         ("{0.0000000004}", 0.4e-9), ("15", 15.0)])
def test_evaluate(text, value):
    assert blocks.evaluate(text, PARAMETERS) == close(value)


@pytest.mark.xfail(strict=True, reason="evaluate takes the scale suffix or exponent of a literal (15n, 4e-10) "
                                       "for an unknown parameter name and refuses the value")
@pytest.mark.parametrize("text, value", [("{0.4n}", 0.4e-9), ("15n", 15e-9), ("4e-10", 4e-10),
                                         ("{lsec*1e-3}", 0.4e-12)])
def test_evaluate_literal_with_suffix_or_exponent(text, value):
    assert blocks.evaluate(text, PARAMETERS) == close(value)


@pytest.mark.parametrize("text", ["{lgate}", "{lsec*k}", "{}", "{2*3}", '{__import__("os")}',
                                  "{__import__('os').getcwd()}", "{lsec.__class__}", "{().__class__}",
                                  "{[lsec]}", "{lsec if lsec else 0}", "{lsec; lsec}", "{lambda: lsec}"])
def test_evaluate_refuses_unknown_names_and_code(text):
    with pytest.raises(SimulationError):
        blocks.evaluate(text, PARAMETERS)


# ------------------------------------------------------------------------------
# Macro parts
# ------------------------------------------------------------------------------

def macro():
    return blocks.macro_parts(MACRO.read_text())


def test_macro_ports_and_parameters():
    ports, parameters, _inductors = macro()
    assert ports == PORTS
    assert parameters == close({"lsec": 0.4e-9, "lendg": 0.40e-9, "lendd": 0.42e-9, "lchoke": 15e-9})


def test_macro_inductors():
    _ports, _parameters, inductors = macro()
    found = {inductor.name: inductor for inductor in inductors}
    assert len(inductors) == 15 and len(found) == 15

    choke = found["xch"]
    assert (choke.nodes, choke.model) == (("vcc", "dt"), "vartwa_choke")
    assert choke.henry == close(15e-9)

    ends = {"xlg0": (("g0", "g1"), 0.40e-9), "xlg6": (("g6", "gt"), 0.2e-9),
            "xld0": (("dt", "d1"), 0.2e-9), "xld6": (("d6", "dout"), 0.42e-9)}
    for name, (nodes, henry) in ends.items():
        assert found[name].nodes == nodes and found[name].model == "vartwa_lline"
        assert found[name].henry == close(henry)

    for line in "gd":
        for k in range(1, CELLS):
            inductor = found[f"xl{line}{k}"]
            assert inductor.nodes == (f"{line}{k}", f"{line}{k + 1}")
            assert inductor.henry == close(0.4e-9)


@pytest.mark.parametrize("case", ["no_subckt", "no_l", "unknown_parameter", "no_inductors", "garbled_value"])
def test_garbled_macro_fails(case):
    with pytest.raises(SimulationError):
        blocks.macro_parts((CASES / f"{case}.spice").read_text())


@pytest.mark.xfail(strict=True, reason="evaluate refuses a literal inductance with a scale suffix, so a macro "
                                       "with l=15n cannot be parsed")
def test_macro_with_a_literal_value():
    _ports, _parameters, inductors = blocks.macro_parts((CASES / "literal_value.spice").read_text())
    assert [inductor.henry for inductor in inductors] == close([0.4e-9, 15e-9])


def test_unclosed_macro_fails():
    with pytest.raises((SimulationError, ValueError)):
        blocks.macro_parts((CASES / "no_ends.spice").read_text())


def test_tapped_adds_the_taps_after_the_ports():
    text = MACRO.read_text()
    ports, parameters, inductors = blocks.macro_parts(blocks.tapped(text))
    assert ports == PORTS + TAPS
    assert len(TAPS) == 16
    assert (parameters, inductors) == blocks.macro_parts(text)[1:]
    assert blocks.tapped(text).replace(" " + " ".join(tap.upper() for tap in TAPS), "", 1) == text


def test_tapped_leaves_other_cells_alone():
    text = ".subckt vartwa_core A B\n.ends vartwa_core\n" + MACRO.read_text()
    lines = blocks.tapped(text).split("\n")
    assert lines[:2] == [".subckt vartwa_core A B", ".ends vartwa_core"]
    headers = [line for line in lines if line.startswith(".subckt vartwa ")]
    assert len(headers) == 1 and headers[0].endswith(" IREP " + " ".join(tap.upper() for tap in TAPS))


def test_tapped_without_the_macro_fails():
    with pytest.raises(SimulationError):
        blocks.tapped((CASES / "no_subckt.spice").read_text())
