# ------------------------------------------------------------------------------
# blocks.py    Block simulations of the macro for the model
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import BOLTZMANN, KELVIN, Blocks, ModelError
from .ngspice import SimulationError

# ---------------------------------------------------------------- taps of the core
BASE_TAPS      = ["g0", "g1", "g2", "g3", "g4", "g5", "g6", "gt"]
COLLECTOR_TAPS = ["dt", "d1", "d2", "d3", "d4", "d5", "d6", "dout"]
TAPS           = BASE_TAPS + COLLECTOR_TAPS
CELLS          = 6

# ---------------------------------------------------------------- bench values
HOLD_FARAD  = 1e-6      # node to its hold source during the block runs
FREE_FARAD  = 1e-21     # node let go, 2.6 Gohm at 60 GHz
SENSE_OHM   = 1e-3      # noiseless, reads a tap's short-circuit noise current
LOAD_OHMS   = (50.0, 200.0)     # base tap loads that give the cells' noise correlation
INDUCTOR_MODELS = ("vartwa_lline", "vartwa_lline_skin", "vartwa_choke")
LOSS_MODELS     = {"vartwa_lloss": "vartwa_lline", "vartwa_lloss_skin": "vartwa_lline_skin"}
INSTANCE        = "xdut"     # the macro's instance in the benches
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass(frozen=True)
class Inductor:
    name:  str
    nodes: tuple
    model: str
    henry: float


NUMBER = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def number(text):
    match = re.fullmatch(rf"(?i)([-+]?{NUMBER})(meg|[fpnumkg])?[a-z]*", text.strip())
    if not match:
        raise SimulationError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def evaluate(expression, parameters):
    """A value of the macro, plain (15n) or braced ({lsec/2}), from its parameters."""
    text = expression.strip()
    if text.startswith("{") != text.endswith("}"):
        raise SimulationError(f"cannot evaluate '{expression}'")
    text = text.strip("{}")
    tokens = re.findall(rf"(?i){NUMBER}(?:meg|[fpnumkg])?[a-z]*|[a-z_]\w*|[-+*/()]|\s+|.", text)
    python = []
    for token in tokens:
        if re.fullmatch(rf"(?i){NUMBER}[a-z]*", token):
            python.append(repr(number(token)))
        elif re.fullmatch(r"(?i)[a-z_]\w*", token):
            if token.lower() not in parameters:
                raise SimulationError(f"cannot evaluate '{expression}': no parameter {token}")
            python.append(repr(parameters[token.lower()]))
        elif re.fullmatch(r"[-+*/()]|\s+", token):
            python.append(token)
        else:
            raise SimulationError(f"cannot evaluate '{expression}'")
    try:
        return float(eval("".join(python), {"__builtins__": {}}))
    except (SyntaxError, ZeroDivisionError, TypeError) as exc:
        raise SimulationError(f"cannot evaluate '{expression}': {exc}") from None


def macro_body(text):
    """The macro's header words and the lines of its body, continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    header = re.search(r"(?im)^\.subckt\s+vartwa\s+(.*)$", joined)
    if not header:
        raise SimulationError("no .subckt vartwa in the macro")
    end = joined.lower().find(".ends vartwa", header.end())
    if end < 0:
        raise SimulationError("the macro has no .ends vartwa")
    return header[1].split(), joined[header.end():end].split("\n")


def macro_parts(text):
    """The macro's header, its default parameters and its inductor instances.

    A line section is either a whole-section instance (vartwa_lline) or an inline main
    winding LG1 followed by its loss XLG1 (vartwa_lloss); both give one Inductor of the
    whole section, named after the instance, with the model that the block runs copy.
    """
    words, body = macro_body(text)
    ports = [word.lower() for word in words if "=" not in word]
    parameters = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            parameters[name.lower()] = number(value)

    windings, inductors = {}, []
    for line in body:
        words = line.split()
        if len(words) >= 4 and words[0][0] in "lL":
            windings[words[0].lower()] = (words[1].lower(), words[2].lower(), words[3])
    for line in body:
        words = line.split()
        if len(words) < 4 or words[0][0] not in "xX":
            continue
        model = words[3].lower()
        if model not in INDUCTOR_MODELS and model not in LOSS_MODELS:
            continue
        settings = dict(word.split("=", 1) for word in words[4:] if "=" in word)
        if "l" not in settings:
            raise SimulationError(f"{words[0]} gives no l")
        name, nodes, henry = words[0].lower(), (words[1].lower(), words[2].lower()), evaluate(settings["l"], parameters)
        if model in LOSS_MODELS:
            winding = windings.get(name[1:])
            if winding is None or winding[1] != nodes[0]:
                raise SimulationError(f"{words[0]} has no main winding {name[1:].upper()} ending at {nodes[0]}")
            main = evaluate(winding[2], parameters)
            if not math.isclose(main, henry * parameters.get("lmain", 1.0), rel_tol=1e-9):
                raise SimulationError(f"{name[1:].upper()} is {main:.6g} H, not lmain times {words[0]}'s l")
            nodes, model = (winding[0], nodes[1]), LOSS_MODELS[model]
        inductors.append(Inductor(name, nodes, model, henry))
    if not inductors:
        raise SimulationError("no inductor models in the macro")
    return ports, parameters, inductors


def couplings(text):
    """The macro's K lines, as (name, coefficient) with the coefficient evaluated."""
    words, body = macro_body(text)
    parameters = {word.split("=", 1)[0].lower(): number(word.split("=", 1)[1]) for word in words if "=" in word}
    found = []
    for line in body:
        words = line.split()
        if words and words[0][0] in "kK":
            if len(words) != 4:
                raise SimulationError(f"{words[0]} is not a K line of two inductors and a coefficient")
            value = evaluate(words[3], parameters)
            if not abs(value) < 1:
                raise SimulationError(f"{words[0]} couples by {value:.6g}, not less than 1")
            found.append((words[0].lower(), value))
    return found


def tapped(text):
    """The macro with the core's taps brought out as ports after its own."""
    lines = text.split("\n")
    for index, line in enumerate(lines):
        if re.match(r"(?i)^\.subckt\s+vartwa\s", line):
            lines[index] = line.rstrip() + " " + " ".join(tap.upper() for tap in TAPS)
            return "\n".join(lines)
    raise SimulationError("no .subckt vartwa in the macro")


class Ports:
    """The nodes that the block simulations hold: RFIN and RFOUT, the core's taps, and a copy
    of each inductor model of the macro, alone between a node and ground.

    Each node has a hold branch (capacitor, noiseless sense resistor, source) that is let go
    while the whole macro runs, and otherwise holds it at AC ground or drives it with 1 V.
    """

    def __init__(self, inductors, couplings=()):
        self.inductors = inductors
        self.couplings = list(couplings)
        self.copies = {}
        for inductor in inductors:
            self.copies.setdefault((inductor.model, inductor.henry), f"b{len(self.copies) + 1}")
        self.nodes = ["rfin", "rfout", *(f"t_{tap}" for tap in TAPS), *self.copies.values()]

    def index(self, name):
        return self.nodes.index(name if name in ("rfin", "rfout") or name.startswith("b") else f"t_{name}")

    def copy(self, inductor):
        return self.index(self.copies[(inductor.model, inductor.henry)])

    def deck(self):
        lines = ["VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50", "VP2 rfout 0 dc 0 ac 0 portnum 2 z0 50"]
        for (model, henry), node in self.copies.items():
            lines.append(f"X{node} {node} 0 {model} l={henry:.6g}")
        for k, node in enumerate(self.nodes):
            lines += [f"CHOLD{k} {node} q{k} {FREE_FARAD}", f"RSNS{k} q{k} r{k} {SENSE_OHM} noisy=0",
                      f"VD{k} r{k} 0 dc 0 ac 0"]
        return "\n".join(lines)

    # The spirals' coupling is switched off while the nodes are held. Each section then lies
    # between two held taps, and core_admittance takes out its own branch alone, so a mutual
    # term would stay in the core's Y-matrix.
    def hold(self, session, held):
        for k in range(len(self.nodes)):
            session.command(f"alter chold{k} = {HOLD_FARAD if held else FREE_FARAD}")
        for name, value in self.couplings:
            session.command(f"alter k.{INSTANCE}.{name} = {0 if held else value!r}")

    def admittance(self, session, sweep):
        """Y-matrix of the held nodes, one AC run for each node driven with the rest held."""
        count = len(self.nodes)
        volts, amps = [], []
        session.command("alter vp1 acmag = 0")
        for driven in range(count):
            session.command(f"alter vd{driven} acmag = 1")
            session.command("delete all")
            session.command("save " + " ".join(f"v({node}) v(q{k})" for k, node in enumerate(self.nodes)))
            session.command(sweep)
            session.command(f"alter vd{driven} acmag = 0")
            volts.append([session.vector(f"v({node})") for node in self.nodes])
            amps.append([((k == driven) - session.vector(f"v(q{k})")) / SENSE_OHM for k in range(count)])
        session.command("alter vp1 acmag = 1")
        frequency = np.real(session.vector("frequency"))
        # (F, node, run), so that Y V = I
        volts = np.transpose(np.array(volts), (2, 1, 0))
        amps = np.transpose(np.array(amps), (2, 1, 0))
        return frequency, amps @ np.linalg.inv(volts)


def core_admittance(y, ports, z0=50.0):
    """The Y-matrix of RFIN, RFOUT and the taps with the macro's inductors, the choke and the
    port sources' own 50 ohm taken out, so that only the drawn core is left."""
    keep = [ports.index(name) for name in ("rfin", "rfout", *TAPS)]
    core = y[:, keep][:, :, keep].copy()
    position = {name: i for i, name in enumerate(("rfin", "rfout", *TAPS))}
    core[:, 0, 0] -= 1 / z0
    core[:, 1, 1] -= 1 / z0
    for inductor in ports.inductors:
        branch = y[:, ports.copy(inductor), ports.copy(inductor)]
        inside = [position[node] for node in inductor.nodes if node in position]
        for a in inside:
            core[:, a, a] -= branch
        if len(inside) == 2:
            core[:, inside[0], inside[1]] += branch
            core[:, inside[1], inside[0]] += branch
        elif len(inside) != 1:
            raise SimulationError(f"{inductor.name} reaches no tap")
    return core, position


def inductor_between(ports, y, a, b=None):
    """Impedance of the macro's inductor model between two taps, or from a tap to a supply."""
    for inductor in ports.inductors:
        if (b is None and inductor.model == "vartwa_choke" and a in inductor.nodes) or \
           (b is not None and set(inductor.nodes) == {a, b}):
            return 1 / y[:, ports.copy(inductor), ports.copy(inductor)]
    raise SimulationError(f"no inductor model between {a} and {b or 'a supply'}")


def blocks(frequency, y, ports, temperature):
    """The model's block parameters from the held-node Y-matrix."""
    core, at = core_admittance(y, ports)

    def pair(a, b):
        return core[:, [at[a], at[b]]][:, :, [at[a], at[b]]]

    y_damping = -core[:, at["d6"], at["dout"]]
    cells = np.stack([pair(f"g{k}", f"d{k}") for k in range(1, CELLS + 1)])
    cells[-1, :, 1, 1] -= y_damping
    dc_out = pair("rfout", "dout")
    dc_out[:, 1, 1] -= y_damping

    sections = [inductor_between(ports, y, f"{line}{k}", f"{line}{k + 1}") for line in "gd" for k in range(1, CELLS)]
    z_section = np.mean(sections, axis=0)
    spread = max(np.max(np.abs(z / z_section - 1)) for z in sections)
    if spread > 1e-6:
        raise ModelError(f"the line sections differ by {spread:.2g}, so the lines are not uniform")

    return Blocks(frequency=frequency, cells=cells, z_section=z_section,
                  z_base_end=inductor_between(ports, y, "g0", "g1"),
                  z_base_half=inductor_between(ports, y, "g6", "gt"),
                  z_collector_half=inductor_between(ports, y, "dt", "d1"),
                  z_collector_end=inductor_between(ports, y, "d6", "dout"),
                  z_choke=inductor_between(ports, y, "dt"), y_damping=y_damping,
                  dc_in=pair("rfin", "g0"), dc_out=dc_out,
                  y_base_term=core[:, at["gt"], at["gt"]], y_collector_term=core[:, at["dt"], at["dt"]],
                  temperature=temperature).check()


def noise_density(session, node, source, frequency):
    session.command(f"noise v({node}) {source} lin 2 {frequency} {frequency * 1.001}")
    value = session.vector(session.noise_spectrum_plot() + ".onoise_spectrum")[0]
    if not np.isfinite(value):
        raise SimulationError(f"noise at {node} reads {value}")
    return float(np.real(value)) ** 2


def cell_noise(session, ports, y, frequency, temperature):
    """Short-circuit noise currents of each cell at its base and collector taps, and their
    correlation, at one frequency with every node held.

    y is the held-node Y-matrix at that frequency. The macro's line inductors stay between
    the held taps, so their thermal noise is taken out of each tap's reading. The correlation
    comes from the collector current with the base tap loaded by each of LOAD_OHMS in turn
    (noiseless): |ic + t ib|^2 with t = -y21 / (y_bb + 1/R). Returns (base, collector, cross),
    cross = E[ib conj(ic)], in A^2/Hz.
    """
    kelvin = temperature + KELVIN

    def inductors(tap):
        return sum(4 * BOLTZMANN * kelvin * y[ports.copy(inductor), ports.copy(inductor)].real
                   for inductor in ports.inductors if tap in inductor.nodes)

    base, collector, cross = [], [], []
    session.command("delete all")
    for k in range(1, CELLS + 1):
        g, d = ports.index(f"g{k}"), ports.index(f"d{k}")
        ib2 = noise_density(session, f"q{g}", "vp1", frequency) / SENSE_OHM**2
        ic2 = noise_density(session, f"q{d}", "vp1", frequency) / SENSE_OHM**2
        rows, values = [], []
        for ohm in LOAD_OHMS:
            session.command(f"alter rsns{g} = {ohm}")
            measured = noise_density(session, f"q{d}", "vp1", frequency) / SENSE_OHM**2
            t = -y[d, g] / (y[g, g] + 1 / ohm)
            rows.append([2 * t.real, -2 * t.imag])
            values.append(measured - ic2 - abs(t)**2 * ib2)
        session.command(f"alter rsns{g} = {SENSE_OHM}")
        real, imaginary = np.linalg.solve(np.array(rows), np.array(values))
        base.append(ib2 - inductors(f"g{k}"))
        collector.append(ic2 - inductors(f"d{k}"))
        cross.append(real + 1j * imaginary)
    return np.array(base), np.array(collector), np.array(cross)
