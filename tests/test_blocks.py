# ------------------------------------------------------------------------------
# test_blocks.py    Macro parsing, hold branches and block extraction
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from vartwa import blocks
from vartwa.blocks import CELLS, LOAD_OHMS, SENSE_OHM, TAPS, Ports
from vartwa.model import BOLTZMANN, KELVIN, ModelError
from vartwa.ngspice import SimulationError

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/blocks"
MACRO = ROOT / "tests/cases/blocks/macro.spice"      # the macro's form, with section values fixed here
PRODUCT = ROOT / "design/spice/vartwa.spice"
GHZ   = 1e9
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


@pytest.mark.parametrize("text, value", [("{0.4n}", 0.4e-9), ("15n", 15e-9), ("4e-10", 4e-10),
                                         ("{lsec*1e-3}", 0.4e-12), ("{2*3}", 6.0)])
def test_evaluate_literal_with_suffix_or_exponent(text, value):
    assert blocks.evaluate(text, PARAMETERS) == close(value)


@pytest.mark.parametrize("text", ["{lgate}", "{lsec*k}", "{}", "{lsec/2", '{__import__("os")}',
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
    assert parameters == close({"lsec": 0.4e-9, "lendg": 0.40e-9, "lendd": 0.42e-9, "lchoke": 15e-9, "lmain": 1.0})


def test_product_macro_reads_with_every_section():
    ports, parameters, inductors = blocks.macro_parts(PRODUCT.read_text())
    assert ports == PORTS
    assert {"lsec", "lendg", "lendd", "lchoke", "wire", "lmain"} <= set(parameters)
    assert len(inductors) == 15 and all(inductor.henry > 0 for inductor in inductors)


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


def skin_copy(text):
    return text.replace("vartwa_lloss l=", "vartwa_lloss_skin l=").replace("lmain=1", "lmain=0.939")


def test_skin_sections_read_as_whole_skin_models():
    series = macro()[2]
    skin = blocks.macro_parts(skin_copy(MACRO.read_text()))[2]
    assert [(inductor.name, inductor.nodes, inductor.henry) for inductor in skin] == \
           [(inductor.name, inductor.nodes, inductor.henry) for inductor in series]
    assert {inductor.model for inductor in skin} == {"vartwa_lline_skin", "vartwa_choke"}


def test_whole_section_instance_still_reads():
    inductors = blocks.macro_parts((CASES / "whole_section.spice").read_text())[2]
    assert inductors == [blocks.Inductor("xlg1", ("g1", "g2"), "vartwa_lline_skin", close(0.4e-9))]


def test_couplings_are_evaluated_with_lmain():
    text = MACRO.read_text()
    assert blocks.couplings(text) == [("kg1g2", close(-0.0259)), ("kg1d1", close(0.00086)),
                                      ("kd5d6", close(-0.0245))]
    assert blocks.couplings(skin_copy(text))[0] == ("kg1g2", close(-0.0259 / 0.939))


def test_product_couplings_stay_below_one():
    found = blocks.couplings(PRODUCT.read_text())
    assert len(found) == 91 and all(abs(value) < 0.1 for _name, value in found)


def test_coupling_of_one_or_more_fails():
    with pytest.raises(SimulationError, match="KG1G2"):
        blocks.couplings((CASES / "strong_coupling.spice").read_text())


def test_hold_switches_the_coupling_off_and_back():
    session = Recorder()
    ports = Ports(macro()[2], blocks.couplings(MACRO.read_text()))
    ports.hold(session, True)
    assert session.commands[-3:] == ["alter k.xdut.kg1g2 = 0", "alter k.xdut.kg1d1 = 0", "alter k.xdut.kd5d6 = 0"]
    ports.hold(session, False)
    assert session.commands[-3:] == ["alter k.xdut.kg1g2 = -0.0259", "alter k.xdut.kg1d1 = 0.00086",
                                     "alter k.xdut.kd5d6 = -0.0245"]
    assert sum(command.startswith("alter chold") for command in session.commands) == 2 * len(ports.nodes)


class Recorder:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


@pytest.mark.parametrize("case", ["no_subckt", "no_l", "unknown_parameter", "no_inductors", "garbled_value",
                                  "winding_mismatch", "no_winding"])
def test_garbled_macro_fails(case):
    with pytest.raises(SimulationError):
        blocks.macro_parts((CASES / f"{case}.spice").read_text())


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


# ------------------------------------------------------------------------------
# Held nodes
# ------------------------------------------------------------------------------
# Four inductor copies: 0.4 nH (sections and base end), 0.2 nH (half
# sections), the 15 nH choke and 0.42 nH (collector end).

FREQUENCY = np.array([1.0, 6.5, 12.0, 20.0]) * GHZ
OMEGA     = 2 * np.pi * FREQUENCY


def inductor_impedance(model, henry, omega=OMEGA):
    """Impedance of an inductor model, with a resistance that sets each copy apart."""
    ohm_per_henry = {"vartwa_lline": 3.1e9, "vartwa_lline_skin": 3.6e9, "vartwa_choke": 2.7e8}[model]
    return ohm_per_henry * henry + 1j * omega * henry


def test_ports_nodes_and_copies():
    ports = Ports(macro()[2])
    assert len(ports.nodes) == 2 + 16 + 4
    assert ports.nodes[:2] == ["rfin", "rfout"] and ports.nodes[2] == "t_g0" and ports.nodes[17] == "t_dout"
    assert sorted(ports.copies.values()) == ["b1", "b2", "b3", "b4"]
    assert ports.index("rfout") == 1 and ports.index("gt") == 9 and ports.index("dt") == 10
    assert ports.index("b1") == 18

    henry = {name: value for (_model, value), name in ports.copies.items()}
    found = {inductor.name: inductor for inductor in ports.inductors}
    for name, wanted in (("xlg3", 0.4e-9), ("xld0", 0.2e-9), ("xch", 15e-9), ("xld6", 0.42e-9)):
        assert henry[ports.nodes[ports.copy(found[name])]] == close(wanted)
    assert ports.copy(found["xlg0"]) == ports.copy(found["xld4"])


def test_ports_deck_holds_every_node():
    ports = Ports(macro()[2])
    deck = ports.deck().split("\n")
    count = len(ports.nodes)
    assert sum(line.startswith("CHOLD") for line in deck) == count
    assert sum(line.startswith("RSNS") and line.endswith("noisy=0") for line in deck) == count
    assert f"CHOLD{count - 1} b4 q{count - 1} {blocks.FREE_FARAD}" in deck
    assert "Xb3 b3 0 vartwa_choke l=1.5e-08" in deck
    assert any(line.startswith("VP1 rfin 0") for line in deck)


class HoldBench:
    """Held-node AC runs of a known Y-matrix, as ngspice would give them."""

    def __init__(self, admittance, names):
        self.admittance = admittance
        self.names = names
        self.count = admittance.shape[1]
        self.drive = np.zeros(self.count)
        self.port_on = True
        self.results = {}

    def command(self, text):
        match = re.fullmatch(r"alter (vd(\d+)|vp1) acmag = ([01])", text)
        if match and match[2] is not None:
            self.drive[int(match[2])] = float(match[3])
        elif match:
            self.port_on = match[3] == "1"
        elif text.startswith("ac lin "):
            self.run()
        elif text != "delete all" and not text.startswith("save "):
            raise AssertionError(f"unexpected command '{text}'")

    def run(self):
        assert not self.port_on and self.drive.sum() == 1
        hold = blocks.SENSE_OHM + 1 / (1j * OMEGA * blocks.HOLD_FARAD)
        matrix = self.admittance + np.eye(self.count)[None] / hold[:, None, None]
        volts = np.linalg.solve(matrix, self.drive[None, :, None] / hold[:, None, None])[:, :, 0]
        amps = (self.drive[None] - volts) / hold[:, None]
        sensed = volts + amps / (1j * OMEGA[:, None] * blocks.HOLD_FARAD)
        self.results = {"frequency": FREQUENCY.astype(complex)}
        for k, name in enumerate(self.names):
            self.results[f"v(q{k})"] = sensed[:, k]
            self.results[f"v({name})"] = volts[:, k]

    def vector(self, name):
        return self.results[name]


def test_held_admittance_is_recovered():
    ports = Ports(macro()[2])
    rng = np.random.default_rng(4)
    count = len(ports.nodes)
    wanted = (rng.normal(size=(4, count, count)) + 1j * rng.normal(size=(4, count, count))) * 1e-3
    wanted += np.eye(count)[None] * 0.05
    session = HoldBench(wanted, ports.nodes)
    frequency, measured = ports.admittance(session, "ac lin 4 1e9 20e9")
    assert frequency == close(FREQUENCY)
    assert np.max(np.abs(measured - wanted)) < 1e-9 * np.max(np.abs(wanted))
    assert session.port_on and not session.drive.any()


# ------------------------------------------------------------------------------
# Core admittance and blocks
# ------------------------------------------------------------------------------

CORE = ["rfin", "rfout", *TAPS]


def held(core, ports, z0=50.0):
    """Held-node Y-matrix of a known core with the macro's inductors and the port loads."""
    count = len(ports.nodes)
    matrix = np.zeros((len(FREQUENCY), count, count), complex)
    at = [ports.index(name) for name in CORE]
    matrix[:, np.array(at)[:, None], np.array(at)[None, :]] = core
    matrix[:, ports.index("rfin"), ports.index("rfin")] += 1 / z0
    matrix[:, ports.index("rfout"), ports.index("rfout")] += 1 / z0
    for (model, henry), node in ports.copies.items():
        matrix[:, ports.index(node), ports.index(node)] = 1 / inductor_impedance(model, henry)
    for inductor in ports.inductors:
        branch = 1 / inductor_impedance(inductor.model, inductor.henry)
        ends = [ports.index(node) for node in inductor.nodes if node in CORE]
        for a in ends:
            matrix[:, a, a] += branch
        if len(ends) == 2:
            matrix[:, ends[0], ends[1]] -= branch
            matrix[:, ends[1], ends[0]] -= branch
    return matrix


def test_core_admittance_takes_out_inductors_and_port_loads():
    ports = Ports(macro()[2])
    rng = np.random.default_rng(8)
    shape = (len(FREQUENCY), len(CORE), len(CORE))
    core = (rng.normal(size=shape) + 1j * rng.normal(size=shape)) * 1e-2
    found, position = blocks.core_admittance(held(core, ports), ports)
    assert position == {name: i for i, name in enumerate(CORE)}
    assert np.max(np.abs(found - core)) < 1e-12


def known_core(rng):
    """A core of six cells, DC blocks, terminations and the damping resistor."""
    count = len(FREQUENCY)
    at = {name: i for i, name in enumerate(CORE)}
    core = np.zeros((count, len(CORE), len(CORE)), complex)

    def small(*shape):
        return (rng.uniform(0.5, 2.0, shape) + 1j * rng.uniform(-1.0, 1.0, shape)) * 1e-3

    def stamp(names, matrix):
        for row, a in enumerate(names):
            for column, b in enumerate(names):
                core[:, at[a], at[b]] += matrix[:, row, column]

    parts = {"cells": small(CELLS, count, 2, 2), "dc_in": small(count, 2, 2), "dc_out": small(count, 2, 2),
             "y_base_term": small(count), "y_collector_term": small(count),
             "y_damping": np.full(count, 1 / 300.0, complex)}
    parts["cells"][:, :, 1, 0] += 0.04
    for k in range(1, CELLS + 1):
        stamp([f"g{k}", f"d{k}"], parts["cells"][k - 1])
    stamp(["rfin", "g0"], parts["dc_in"])
    stamp(["rfout", "dout"], parts["dc_out"])
    damping = parts["y_damping"][:, None, None] * np.array([[1, -1], [-1, 1]])
    stamp(["d6", "dout"], damping)
    core[:, at["gt"], at["gt"]] += parts["y_base_term"]
    core[:, at["dt"], at["dt"]] += parts["y_collector_term"]
    return core, parts


def test_blocks_from_a_known_core():
    ports = Ports(macro()[2])
    core, parts = known_core(np.random.default_rng(12))
    found = blocks.blocks(FREQUENCY, held(core, ports), ports, 27.0)

    for name, value in parts.items():
        assert np.max(np.abs(getattr(found, name) - value)) < 1e-15, name
    assert found.temperature == 27.0

    impedances = {"z_section": 0.4e-9, "z_base_end": 0.40e-9, "z_base_half": 0.2e-9, "z_collector_half": 0.2e-9,
                  "z_collector_end": 0.42e-9}
    for name, henry in impedances.items():
        assert getattr(found, name) == close(inductor_impedance("vartwa_lline", henry)), name
    assert found.z_choke == close(inductor_impedance("vartwa_choke", 15e-9))


def test_damping_leaves_cell_6_and_the_dc_block_once():
    ports = Ports(macro()[2])
    core, parts = known_core(np.random.default_rng(12))
    found = blocks.blocks(FREQUENCY, held(core, ports), ports, 27.0)
    damping = parts["y_damping"]

    # neither left in nor taken twice
    for value, wanted in ((found.cells[5, :, 1, 1], parts["cells"][5, :, 1, 1]),
                          (found.dc_out[:, 1, 1], parts["dc_out"][:, 1, 1])):
        assert np.max(np.abs(value - wanted)) < 1e-15
        assert np.min(np.abs(value - (wanted + damping))) > 1e-3
        assert np.min(np.abs(value - (wanted - damping))) > 1e-3
    assert found.cells[4, :, 1, 1] == close(parts["cells"][4, :, 1, 1])


@pytest.mark.parametrize("name, model, henry", [("xlg3", "vartwa_lline", 0.41e-9), ("xld2", "vartwa_lline", 0.39e-9),
                                                 ("xlg1", "vartwa_lline_skin", 0.4e-9)])
def test_unequal_line_sections_are_refused(name, model, henry):
    inductors = [inductor if inductor.name != name else blocks.Inductor(name, inductor.nodes, model, henry)
                 for inductor in macro()[2]]
    ports = Ports(inductors)
    assert len(ports.copies) == 5
    core, _parts = known_core(np.random.default_rng(12))
    with pytest.raises(ModelError):
        blocks.blocks(FREQUENCY, held(core, ports), ports, 27.0)


def test_missing_inductor_between_taps_fails():
    inductors = [inductor for inductor in macro()[2] if inductor.name != "xld6"]
    ports = Ports(inductors)
    core, _parts = known_core(np.random.default_rng(12))
    with pytest.raises(SimulationError):
        blocks.blocks(FREQUENCY, held(core, ports), ports, 27.0)


# ------------------------------------------------------------------------------
# Cell noise
# ------------------------------------------------------------------------------
# Inductors on each tap: both neighbours of a base or collector tap.

TONE       = 10 * GHZ
NEIGHBOURS = {"g1": (0.40e-9, 0.4e-9), "g6": (0.4e-9, 0.2e-9), "d1": (0.2e-9, 0.4e-9), "d6": (0.4e-9, 0.42e-9),
              **{f"{line}{k}": (0.4e-9, 0.4e-9) for line in "gd" for k in range(2, CELLS)}}


class NoiseBench:
    """Noise readings at the sense resistors from known cell noise and inductor noise."""

    def __init__(self, ports, admittance, base, collector, cross, temperature, garble=None):
        self.ports, self.y = ports, admittance
        kelvin = temperature + KELVIN
        omega = 2 * np.pi * TONE

        def inductor_noise(tap):
            return sum(4 * BOLTZMANN * kelvin * (1 / inductor_impedance("vartwa_lline", henry, omega)).real
                       for henry in NEIGHBOURS[tap])

        self.taps = {}
        for k in range(1, CELLS + 1):
            total_base = base[k - 1] + inductor_noise(f"g{k}")
            total_collector = collector[k - 1] + inductor_noise(f"d{k}")
            covariance = np.array([[total_base, cross[k - 1]], [np.conj(cross[k - 1]), total_collector]])
            self.taps[ports.index(f"g{k}")] = ("base", k, covariance)
            self.taps[ports.index(f"d{k}")] = ("collector", k, covariance)
        self.loads = {}
        self.readings = 0
        self.garble = garble
        self.value = None

    def command(self, text):
        alter = re.fullmatch(r"alter rsns(\d+) = (\S+)", text)
        noise = re.fullmatch(r"noise v\(q(\d+)\) vp1 lin 2 (\S+) (\S+)", text)
        if alter:
            self.loads[int(alter[1])] = float(alter[2])
        elif noise:
            assert float(noise[2]) == TONE and float(noise[3]) > TONE
            self.value = self.reading(int(noise[1]))
            self.readings += 1
        elif text != "delete all":
            raise AssertionError(f"unexpected command '{text}'")

    def reading(self, sense):
        kind, k, covariance = self.taps[sense]
        if kind == "base":
            assert self.loads.get(sense, SENSE_OHM) == SENSE_OHM
            amps = covariance[0, 0].real
        else:
            base = self.ports.index(f"g{k}")
            ohm = self.loads.get(base, SENSE_OHM)
            if ohm == SENSE_OHM:
                amps = covariance[1, 1].real
            else:
                # collector current with the base tap loaded: ic + t ib
                t = -self.y[sense, base] / (self.y[base, base] + 1 / ohm)
                weights = np.array([t, 1.0])
                amps = np.real(weights @ covariance @ np.conj(weights))
        return math.sqrt(amps) * SENSE_OHM

    def noise_spectrum_plot(self):
        return f"noise{self.readings}"

    def vector(self, name):
        assert name == f"noise{self.readings}.onoise_spectrum"
        if self.garble is not None and self.readings == self.garble[0]:
            return self.garble[1]
        return np.array([self.value, self.value])


def noise_case(rng):
    ports = Ports(macro()[2])
    count = len(ports.nodes)
    admittance = (rng.normal(size=(count, count)) + 1j * rng.normal(size=(count, count))) * 2e-3
    for (model, henry), node in ports.copies.items():
        admittance[ports.index(node), ports.index(node)] = 1 / inductor_impedance(model, henry, 2 * np.pi * TONE)
    for k in range(1, CELLS + 1):
        admittance[ports.index(f"d{k}"), ports.index(f"g{k}")] = 0.04 * np.exp(-0.2j)
    base = 6e-23 * rng.uniform(0.8, 1.25, CELLS)
    collector = 3.2e-22 * rng.uniform(0.8, 1.25, CELLS)
    cross = 0.6 * np.sqrt(base * collector) * np.exp(1j * rng.uniform(0.4, 1.2, CELLS) * rng.choice([-1, 1], CELLS))
    return ports, admittance, base, collector, cross


@pytest.mark.parametrize("temperature", [-40.0, 85.0])
def test_cell_noise_is_recovered(temperature):
    ports, admittance, base, collector, cross = noise_case(np.random.default_rng(21))
    session = NoiseBench(ports, admittance, base, collector, cross, temperature)
    found = blocks.cell_noise(session, ports, admittance, TONE, temperature)

    assert found[0] == close(base, 1e-9)
    assert found[1] == close(collector, 1e-9)
    assert found[2].real == close(cross.real, 1e-9)
    assert found[2].imag == close(cross.imag, 1e-9)
    assert session.readings == CELLS * (2 + len(LOAD_OHMS))
    assert all(ohm == SENSE_OHM for ohm in session.loads.values())


def test_cell_noise_tells_the_correlation_from_its_conjugate():
    ports, admittance, base, collector, cross = noise_case(np.random.default_rng(21))
    found = blocks.cell_noise(NoiseBench(ports, admittance, base, collector, np.conj(cross), 27.0),
                              ports, admittance, TONE, 27.0)
    assert found[2] == close(np.conj(cross), 1e-9)
    assert np.min(np.abs(found[2] - cross)) > 0.1 * np.min(np.abs(cross))


@pytest.mark.parametrize("reading, value", [(1, np.nan), (2, np.inf), (3, np.nan), (16, np.nan)])
def test_cell_noise_refuses_a_garbled_reading(reading, value):
    ports, admittance, base, collector, cross = noise_case(np.random.default_rng(21))
    session = NoiseBench(ports, admittance, base, collector, cross, 27.0, garble=(reading, np.array([value] * 2)))
    with pytest.raises((SimulationError, ModelError)):
        blocks.cell_noise(session, ports, admittance, TONE, 27.0)


def test_cell_noise_of_an_empty_reading_fails():
    ports, admittance, base, collector, cross = noise_case(np.random.default_rng(21))
    session = NoiseBench(ports, admittance, base, collector, cross, 27.0, garble=(3, np.array([])))
    with pytest.raises((SimulationError, ModelError, IndexError)):
        blocks.cell_noise(session, ports, admittance, TONE, 27.0)
