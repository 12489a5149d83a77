# ------------------------------------------------------------------------------
# model.py    Gain, return loss and noise of the distributed amplifier
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23    # J/K
T_REF     = 290.0           # K, noise figure reference
KELVIN    = 273.15
Z0        = 50.0


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Gain expression
# ------------------------------------------------------------------------------

def gain(gm, z_base, z_collector, a_base, a_collector, n):
    """Power gain of n cells on image-matched lines, Ayasli et al., Sec. II, eq. 1.

    G = gm^2 Zb Zc / 4 * [exp(-ab n) - exp(-ac n)]^2 / (ab - ac)^2, with the attenuations in
    Np per section. It is the limit of line_sum() for small, real attenuations and equal
    phase velocities on the two lines.
    """
    if a_base == a_collector:
        return gm**2 * z_base * z_collector / 4 * n**2 * math.exp(-2 * a_base * n)
    return (gm**2 * z_base * z_collector / 4
            * (math.exp(-a_base * n) - math.exp(-a_collector * n))**2 / (a_base - a_collector)**2)


def attenuation(r_series, g_shunt, z_line):
    """Np per section of a low-loss line, from its series resistance and shunt conductance."""
    return r_series / (2 * z_line) + g_shunt * z_line / 2


def constant_k_impedance(frequency, inductance, capacitance):
    """Image impedance of a lossless constant-k section at its shunt planes."""
    cutoff = 1 / (math.pi * math.sqrt(inductance * capacitance))
    return math.sqrt(inductance / capacitance) / math.sqrt(1 - (frequency / cutoff)**2)


# ------------------------------------------------------------------------------
# Image parameters of one section
# ------------------------------------------------------------------------------
# A section is a pi of series impedance z between two half shunts y/2, so the
# reference planes sit on the cells' taps. cosh(gamma) = 1 + z y / 2, and the
# image impedance at the planes is z / sinh(gamma), which fixes its sign with
# that of gamma.

def propagation(z, y):
    gamma = np.arccosh(1 + z * y / 2)
    return np.where(gamma.real < 0, -gamma, gamma)


def image_impedance(z, y):
    return z / np.sinh(propagation(z, y))


def reflection(z_load, z_image):
    return (z_load - z_image) / (z_load + z_image)


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


class Line:
    """A line of identical sections between two end impedances, seen from its end planes.

    Planes are numbered 0 to sections. green(p, x) is the voltage at plane x for a unit
    current into plane p, with both ends in place.
    """

    def __init__(self, z, y, sections, z_start, z_end):
        self.gamma    = propagation(z, y)
        self.z_image  = image_impedance(z, y)
        self.sections = sections
        self.start    = reflection(z_start, self.z_image)
        self.end      = reflection(z_end, self.z_image)

    def _wave(self, distance):
        return np.exp(-self.gamma * distance)

    def looking_back(self, x):
        bounce = self.start * self._wave(2 * x)
        return self.z_image * (1 + bounce) / (1 - bounce)

    def looking_on(self, x):
        bounce = self.end * self._wave(2 * (self.sections - x))
        return self.z_image * (1 + bounce) / (1 - bounce)

    def transfer(self, p, x):
        m = self.sections
        if x >= p:
            return ((self._wave(x - p) + self.end * self._wave(2 * m - x - p))
                    / (1 + self.end * self._wave(2 * (m - p))))
        return (self._wave(p - x) + self.start * self._wave(p + x)) / (1 + self.start * self._wave(2 * p))

    def green(self, p, x):
        return parallel(self.looking_back(p), self.looking_on(p)) * self.transfer(p, x)


def line_sum(gamma_base, gamma_collector, n):
    """Sum over n cells of the two lines' waves, exp(-gb (k - 1) - gc (n - k)).

    With the ends matched, S21 = -y21 sqrt(Zb Zc) / 2 times this sum, whose squared magnitude
    for small real attenuations is the bracket of eq. 1 over (ab - ac)^2.
    """
    return sum(np.exp(-gamma_base * k - gamma_collector * (n - 1 - k)) for k in range(n))


# ------------------------------------------------------------------------------
# Two-ports
# ------------------------------------------------------------------------------
# Arrays of shape (frequencies, 2, 2); port 1 faces the port of the macro.

def impedance_matrix(admittance):
    return np.linalg.inv(admittance)


def passive_noise(z, temperature):
    """Covariance of the open-circuit noise voltages of a passive network, 4 k T Re(Z), per Hz."""
    return 4 * BOLTZMANN * temperature * z.real


def quadratic(weights, covariance):
    """Noise power of the combination weights . e, for e of the given covariance."""
    return np.real(np.einsum("fi,fij,fj->f", np.conj(weights), covariance, weights))


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

@dataclass
class Blocks:
    """Block parameters of the macro at one corner, from its block simulations.

    cells holds the Y-parameters (base, collector) of each cell with the other taps held,
    the drawn wiring of its taps included. The impedances are the inductor models'. The DC
    blocks are two-ports from the macro's port to the line's end tap.
    """
    frequency:      np.ndarray      # Hz
    cells:          np.ndarray      # (n, F, 2, 2), siemens
    z_section:      np.ndarray      # full section
    z_base_end:     np.ndarray      # input end section, RFIN side
    z_base_half:    np.ndarray      # base line, termination end
    z_collector_half: np.ndarray    # collector line, termination end
    z_collector_end: np.ndarray     # output end section, RFOUT side
    z_choke:        np.ndarray
    y_damping:      np.ndarray      # across the output end section
    dc_in:          np.ndarray      # (F, 2, 2), RFIN then G0
    dc_out:         np.ndarray      # (F, 2, 2), RFOUT then DOUT
    y_base_term:    np.ndarray      # at GT
    y_collector_term: np.ndarray    # at DT
    temperature:    float           # C

    def check(self):
        count = len(self.frequency)
        if self.cells.ndim != 4 or self.cells.shape[1:] != (count, 2, 2) or self.cells.shape[0] < 2:
            raise ModelError(f"cells have shape {self.cells.shape}, not (n, {count}, 2, 2)")
        for name in ("z_section", "z_base_end", "z_base_half", "z_collector_half", "z_collector_end",
                     "z_choke", "y_damping", "y_base_term", "y_collector_term"):
            value = getattr(self, name)
            if value.shape != (count,):
                raise ModelError(f"{name} has shape {value.shape}, not ({count},)")
        for name in ("dc_in", "dc_out"):
            if getattr(self, name).shape != (count, 2, 2):
                raise ModelError(f"{name} has shape {getattr(self, name).shape}, not ({count}, 2, 2)")
        arrays = [getattr(self, name) for name in self.__dataclass_fields__]
        if not all(np.all(np.isfinite(array)) for array in arrays):
            raise ModelError("a block parameter is not finite")
        if np.any(np.diff(self.frequency) <= 0) or self.frequency[0] <= 0:
            raise ModelError("frequencies are not positive and increasing")
        return self


# ------------------------------------------------------------------------------
# The amplifier
# ------------------------------------------------------------------------------

class Amplifier:
    """Both lines with their ends, and the cells between them."""

    def __init__(self, blocks, z0=Z0):
        self.blocks = blocks.check()
        self.z0 = z0
        b = blocks
        self.n = b.cells.shape[0]
        mean = b.cells.mean(axis=0)
        self.y_base, self.y_collector = mean[:, 0, 0], mean[:, 1, 1]
        self.y21 = b.cells[:, :, 1, 0]

        # input end: source, DC block and end section, Thevenin at the first base tap
        self.z_in = impedance_matrix(b.dc_in)
        self.z_in[:, 1, 1] += b.z_base_end
        self.z_source = self.z_in[:, 1, 1] - self.z_in[:, 0, 1] * self.z_in[:, 1, 0] / (self.z_in[:, 0, 0] + z0)
        self.open_circuit = self.z_in[:, 1, 0] / (self.z_in[:, 0, 0] + z0)     # per volt of source emf

        # base termination and collector termination, each through its half section
        self.z_base_term = b.z_base_half + 1 / b.y_base_term
        self.z_collector_term = b.z_collector_half + 1 / (b.y_collector_term + 1 / b.z_choke)

        # output end: end section with its damping resistor, then the DC block into the load
        self.z_out = impedance_matrix(b.dc_out[:, ::-1, ::-1])       # port 1 at DOUT
        self.z_out[:, 0, 0] += 1 / (1 / b.z_collector_end + b.y_damping)
        self.z_load = self.z_out[:, 0, 0] - self.z_out[:, 0, 1] * self.z_out[:, 1, 0] / (self.z_out[:, 1, 1] + z0)

        sections = self.n - 1
        self.base = Line(b.z_section, self.y_base, sections,
                         parallel(self.z_source, 2 / self.y_base), parallel(self.z_base_term, 2 / self.y_base))
        self.collector = Line(b.z_section, self.y_collector, sections,
                              parallel(self.z_collector_term, 2 / self.y_collector),
                              parallel(self.z_load, 2 / self.y_collector))

    # ---------------------------------------------------------------- transfers
    def out_per_tap(self):
        """RFOUT voltage per volt at the last collector tap."""
        z = self.z_out
        return z[:, 1, 0] / (z[:, 0, 0] + z[:, 0, 0] * z[:, 1, 1] / self.z0 - z[:, 0, 1] * z[:, 1, 0] / self.z0)

    def collector_to_out(self, p):
        """RFOUT voltage per unit current into collector tap p."""
        return self.collector.green(p, self.n - 1) * self.out_per_tap()

    def base_to_out(self, p):
        """RFOUT voltage per unit current into base tap p, through every cell."""
        return sum(-self.y21[k] * self.base.green(p, k) * self.collector_to_out(k) for k in range(self.n))

    # ---------------------------------------------------------------- S-parameters
    def s21(self):
        norton = self.open_circuit / self.z_source
        return 2 * norton * self.base_to_out(0)

    def s11(self):
        z_tap = parallel(self.base.looking_on(0), 2 / self.y_base)
        z = self.z_in
        z_port = z[:, 0, 0] - z[:, 0, 1] * z[:, 1, 0] / (z[:, 1, 1] + z_tap)
        return reflection(z_port, self.z0)

    def s22(self):
        z_tap = parallel(self.collector.looking_back(self.n - 1), 2 / self.y_collector)
        z = self.z_out
        z_port = z[:, 1, 1] - z[:, 0, 1] * z[:, 1, 0] / (z[:, 0, 0] + z_tap)
        return reflection(z_port, self.z0)

    # ---------------------------------------------------------------- noise
    def noise_figure_db(self, base_noise, collector_noise, cross, index):
        """Noise figure at frequency index for a source at 290 K.

        The cells' noise is given by their short-circuit noise currents at the two taps,
        base_noise and collector_noise in A^2/Hz, and cross = E[ib conj(ic)], one value for each
        cell. Every passive block adds the thermal noise of its own impedance at the corner
        temperature.
        """
        b = self.blocks
        for name, value in (("base_noise", base_noise), ("collector_noise", collector_noise), ("cross", cross)):
            value = np.asarray(value)
            if value.shape != (self.n,) or not np.all(np.isfinite(value)):
                raise ModelError(f"{name} is not {self.n} finite values, one for each cell")
        temperature = b.temperature + KELVIN
        m = self.n - 1
        added = np.zeros(len(b.frequency))

        # input end, source noiseless: e2 - z21 e1 / (z11 + Z0) at the first base tap
        weights = np.stack([-self.z_in[:, 1, 0] / (self.z_in[:, 0, 0] + self.z0), np.ones(len(b.frequency))], 1)
        added += quadratic(weights, passive_noise(self.z_in, temperature)) * np.abs(self.base_to_out(0) / self.z_source)**2

        # terminations
        added += (4 * BOLTZMANN * temperature * self.z_base_term.real
                  * np.abs(self.base_to_out(m) / self.z_base_term)**2)
        added += (4 * BOLTZMANN * temperature * self.z_collector_term.real
                  * np.abs(self.collector_to_out(0) / self.z_collector_term)**2)

        # line inductors' series resistance, as equal and opposite currents into two taps
        density = 4 * BOLTZMANN * temperature * b.z_section.real / np.abs(b.z_section)**2
        for j in range(m):
            added += density * np.abs(self.base_to_out(j + 1) - self.base_to_out(j))**2
            added += density * np.abs(self.collector_to_out(j + 1) - self.collector_to_out(j))**2

        # cells
        for k in range(self.n):
            through_base, through_collector = self.base_to_out(k), self.collector_to_out(k)
            added += (base_noise[k] * np.abs(through_base)**2 + collector_noise[k] * np.abs(through_collector)**2
                      + 2 * np.real(through_base * np.conj(through_collector) * cross[k]))

        # output end, load noiseless
        z, za = self.z_out, parallel(self.collector.looking_back(m), 2 / self.y_collector)
        determinant = (1 + z[:, 0, 0] / za) * (1 + z[:, 1, 1] / self.z0) - z[:, 0, 1] * z[:, 1, 0] / (za * self.z0)
        weights = np.stack([-z[:, 1, 0] / za, 1 + z[:, 0, 0] / za], 1) / determinant[:, None]
        added += quadratic(weights, passive_noise(z, temperature))

        source = 4 * BOLTZMANN * T_REF * self.z0 * np.abs(self.s21() / 2)**2
        return float(10 * np.log10(1 + added[index] / source[index]))
