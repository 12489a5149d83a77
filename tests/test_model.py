# ------------------------------------------------------------------------------
# test_model.py    Model against hand values and nodal solves
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from vartwa import bench, model
from vartwa.measure import MeasureError
from vartwa.model import Amplifier, Blocks, Line, ModelError

GHZ       = 1e9
BOLTZMANN = 1.380649e-23
KELVIN    = 273.15
T0        = 290.0
Z0        = 50.0
CELLS     = 6
FREQUENCY = np.array([1.0, 7.3, 13.0, 19.5]) * GHZ


def close(value, rel=1e-12):
    """Relative tolerance alone, because the default absolute one of 1e-12 passes any noise density."""
    return pytest.approx(value, rel=rel, abs=0)


# ------------------------------------------------------------------------------
# Gain expression
# ------------------------------------------------------------------------------

def test_gain_hand_value():
    # gm^2 Zb Zc / 4 = 0.99, (exp(-0.3) - exp(-0.6))^2 / 0.05^2 = 14.7466114
    assert model.gain(0.04, 45.0, 55.0, 0.05, 0.10, 6) == close(14.5991453, 1e-8)
    assert model.gain(0.04, 45.0, 55.0, 0.10, 0.05, 6) == close(14.5991453, 1e-8)


def test_gain_lossless_is_n_squared():
    assert model.gain(0.04, 45.0, 55.0, 0.0, 0.0, 6) == close(0.99 * 36)


@pytest.mark.parametrize("attenuation", [0.0, 0.02, 0.08])
def test_gain_equal_attenuation_is_the_limit(attenuation):
    equal = model.gain(0.04, 45.0, 55.0, attenuation, attenuation, 6)
    for step in (1e-6, -1e-6):
        near = model.gain(0.04, 45.0, 55.0, attenuation, attenuation + step, 6)
        assert equal == close(near, 1e-5)


def test_gain_agrees_with_line_sum_for_small_loss():
    # eq. 1 drops the sum's exp(-a) factors, so the two differ by a few times a
    gm, z_line, n = 0.04, 50.0, 6
    base, collector = 0.004, 0.009
    matched = np.abs(gm * z_line / 2 * model.line_sum(base, collector, n))**2
    assert model.gain(gm, z_line, z_line, base, collector, n) == close(matched, 0.03)


def test_attenuation_hand_value():
    assert model.attenuation(1.5, 0.0, 50.0) == close(0.015)
    assert model.attenuation(0.0, 1e-4, 50.0) == close(0.0025)
    assert model.attenuation(1.5, 1e-4, 50.0) == close(0.0175)


# ------------------------------------------------------------------------------
# Image parameters
# ------------------------------------------------------------------------------

HENRY  = 0.4e-9
FARAD  = HENRY / Z0**2
CUTOFF = 1 / (math.pi * math.sqrt(HENRY * FARAD))      # 39.8 GHz


def section(frequency, ohm=0.0, siemens=0.0):
    omega = 2 * np.pi * frequency
    return ohm + 1j * omega * HENRY, siemens + 1j * omega * FARAD


@pytest.mark.parametrize("frequency", [1 * GHZ, 10 * GHZ, 20 * GHZ, 35 * GHZ])
def test_lossless_constant_k_section(frequency):
    z, y = section(np.array([frequency]))
    ratio = frequency / CUTOFF
    gamma = model.propagation(z, y)[0]
    image = model.image_impedance(z, y)[0]

    assert gamma.real == pytest.approx(0.0, abs=1e-12)
    assert gamma.imag == close(2 * math.asin(ratio))
    assert image.real == close(Z0 / math.sqrt(1 - ratio**2))
    assert image.imag == pytest.approx(0.0, abs=1e-9)
    assert model.constant_k_impedance(frequency, HENRY, FARAD) == close(image.real)


def test_lossy_section_attenuates_forward():
    z, y = section(FREQUENCY, ohm=1.5, siemens=1e-4)
    gamma = model.propagation(z, y)
    image = model.image_impedance(z, y)
    assert np.all(gamma.real > 0) and np.all(gamma.imag > 0)
    assert np.all(image.real > 0)

    # low-loss attenuation well below cutoff
    low = model.propagation(*section(np.array([2 * GHZ]), ohm=0.1, siemens=1e-5))[0]
    assert low.real == close(model.attenuation(0.1, 1e-5, Z0), 1e-2)


def test_reflection_sign():
    assert model.reflection(100.0, 50.0) == close(1 / 3)
    assert model.reflection(25.0, 50.0) == close(-1 / 3)
    assert model.parallel(100.0, 100.0, 50.0) == close(25.0)


# ------------------------------------------------------------------------------
# Line Green's function
# ------------------------------------------------------------------------------

def ladder(z, y, sections, z_start, z_end):
    """Nodal matrix of the pi ladder, shape (F, planes, planes)."""
    planes = sections + 1
    matrix = np.zeros((len(z), planes, planes), complex)
    for plane in range(planes):
        matrix[:, plane, plane] += y if 0 < plane < sections else y / 2
    for plane in range(sections):
        matrix[:, plane, plane] += 1 / z
        matrix[:, plane + 1, plane + 1] += 1 / z
        matrix[:, plane, plane + 1] -= 1 / z
        matrix[:, plane + 1, plane] -= 1 / z
    matrix[:, 0, 0] += 1 / z_start
    matrix[:, sections, sections] += 1 / z_end
    return matrix


def test_green_of_a_matched_line():
    z, y = section(FREQUENCY, ohm=1.5, siemens=2e-4)
    image = model.image_impedance(z, y)
    gamma = model.propagation(z, y)
    line = Line(z, y, 5, image, image)
    for p in range(6):
        for x in range(6):
            wanted = image / 2 * np.exp(-gamma * abs(x - p))
            assert line.green(p, x) == close(wanted, 1e-9)


@pytest.mark.parametrize("sections", [1, 3, 5])
def test_green_of_a_mismatched_line(sections):
    z, y = section(FREQUENCY, ohm=1.5, siemens=2e-4)
    omega = 2 * np.pi * FREQUENCY
    z_start = 30.0 + 1 / (1j * omega * 2e-12)
    z_end = 80.0 + 1j * omega * 0.3e-9
    line = Line(z, y, sections, z_start, z_end)
    impedance = np.linalg.inv(ladder(z, y, sections, z_start, z_end))
    for p in range(sections + 1):
        for x in range(sections + 1):
            assert line.green(p, x) == close(impedance[:, x, p], 1e-9)


def test_green_distinguishes_the_two_ends():
    z, y = section(FREQUENCY, ohm=1.5, siemens=2e-4)
    line = Line(z, y, 4, 20.0, 120.0)
    swapped = Line(z, y, 4, 120.0, 20.0)
    assert not np.allclose(line.green(0, 1), swapped.green(0, 1), rtol=1e-3)
    assert line.green(0, 1) == close(swapped.green(4, 3), 1e-9)


# ------------------------------------------------------------------------------
# Synthetic macro
# ------------------------------------------------------------------------------
# Every part is a two-terminal admittance, and a node of None is AC ground.
# The Blocks are formed from the same parts, so the model and the nodal solve
# see one circuit.

def nodes(cells):
    return (["RFIN", "G0", *(f"G{k}" for k in range(1, cells + 1)), "GT",
             "DT", *(f"D{k}" for k in range(1, cells + 1)), "DOUT", "RFOUT"])


def series_c(ohm, farad, omega):
    return 1 / (ohm + 1 / (1j * omega * farad))


def inductor(ohm, henry, omega):
    return ohm + 1j * omega * henry


def synthetic(cells=CELLS, seed=3, gains=None):
    rng = np.random.default_rng(seed)
    omega = 2 * np.pi * FREQUENCY

    def spread(value):
        return value * rng.uniform(0.8, 1.25)

    parts = {
        "section":        inductor(spread(1.2), spread(0.40e-9), omega),
        "base_end":       inductor(spread(1.0), spread(0.40e-9), omega),
        "base_half":      inductor(spread(0.6), spread(0.20e-9), omega),
        "collector_half": inductor(spread(0.6), spread(0.20e-9), omega),
        "collector_end":  inductor(spread(1.0), spread(0.42e-9), omega),
        "choke":          inductor(spread(4.0), spread(15e-9), omega),
        "damping":        np.full(len(omega), 1 / spread(300.0), complex),
        "cap_in":         series_c(spread(0.8), spread(2e-12), omega),
        "plate_in":       series_c(spread(20.0), spread(0.1e-12), omega),
        "cap_out":        series_c(spread(0.8), spread(2e-12), omega),
        "plate_out":      series_c(spread(20.0), spread(0.1e-12), omega),
        "base_term":      series_c(spread(50.0), spread(10e-12), omega),
        "collector_term": series_c(spread(50.0), spread(5e-12), omega),
    }
    y_base = 1 / spread(1500.0) + 1j * omega * spread(70e-15)
    y_collector = 1 / spread(4000.0) + 1j * omega * spread(45e-15)
    delay = spread(3e-12)
    gains = np.full(cells, 0.04) if gains is None else np.asarray(gains)
    cell = np.zeros((cells, len(omega), 2, 2), complex)
    cell[:, :, 0, 0] = y_base
    cell[:, :, 1, 1] = y_collector
    cell[:, :, 1, 0] = gains[:, None] * np.exp(-1j * omega * delay)
    return parts, cell


def elements(parts, cells):
    """(node, node, admittance) of every passive part."""
    n = cells
    listed = [("RFIN", "G0", parts["cap_in"]), ("G0", None, parts["plate_in"]),
              ("G0", "G1", 1 / parts["base_end"]), (f"G{n}", "GT", 1 / parts["base_half"]),
              ("GT", None, parts["base_term"]),
              ("DT", None, parts["collector_term"]), ("DT", None, 1 / parts["choke"]),
              ("DT", "D1", 1 / parts["collector_half"]),
              (f"D{n}", "DOUT", 1 / parts["collector_end"]), (f"D{n}", "DOUT", parts["damping"]),
              ("DOUT", None, parts["plate_out"]), ("DOUT", "RFOUT", parts["cap_out"])]
    for k in range(1, n):
        listed += [(f"G{k}", f"G{k + 1}", 1 / parts["section"]), (f"D{k}", f"D{k + 1}", 1 / parts["section"])]
    return listed


def two_port(series, plate):
    """Series capacitor from the port, plate to ground on the tap side."""
    matrix = np.zeros((len(series), 2, 2), complex)
    matrix[:, 0, 0] = series
    matrix[:, 0, 1] = matrix[:, 1, 0] = -series
    matrix[:, 1, 1] = series + plate
    return matrix


def blocks_of(parts, cell, temperature=25.0):
    return Blocks(frequency=FREQUENCY.copy(), cells=cell, z_section=parts["section"],
                  z_base_end=parts["base_end"], z_base_half=parts["base_half"],
                  z_collector_half=parts["collector_half"], z_collector_end=parts["collector_end"],
                  z_choke=parts["choke"], y_damping=parts["damping"],
                  dc_in=two_port(parts["cap_in"], parts["plate_in"]),
                  dc_out=two_port(parts["cap_out"], parts["plate_out"]),
                  y_base_term=parts["base_term"], y_collector_term=parts["collector_term"],
                  temperature=temperature)


def nodal(parts, cell):
    """Nodal matrix with the 50 ohm source and load, shape (F, N, N), and the node order."""
    cells = cell.shape[0]
    names = nodes(cells)
    at = {name: i for i, name in enumerate(names)}
    matrix = np.zeros((len(FREQUENCY), len(names), len(names)), complex)
    for a, b, admittance in elements(parts, cells):
        matrix[:, at[a], at[a]] += admittance
        if b is not None:
            matrix[:, at[b], at[b]] += admittance
            matrix[:, at[a], at[b]] -= admittance
            matrix[:, at[b], at[a]] -= admittance
    for k in range(1, cells + 1):
        taps = (at[f"G{k}"], at[f"D{k}"])
        for row in range(2):
            for column in range(2):
                matrix[:, taps[row], taps[column]] += cell[k - 1, :, row, column]
    matrix[:, at["RFIN"], at["RFIN"]] += 1 / Z0
    matrix[:, at["RFOUT"], at["RFOUT"]] += 1 / Z0
    return matrix, at


def nodal_sparameters(parts, cell):
    matrix, at = nodal(parts, cell)
    impedance = np.linalg.inv(matrix)
    rfin, rfout = at["RFIN"], at["RFOUT"]

    # source emf of 1 V, Norton 1/Z0 into the driven port
    s11 = 2 * impedance[:, rfin, rfin] / Z0 - 1
    s21 = 2 * impedance[:, rfout, rfin] / Z0
    s22 = 2 * impedance[:, rfout, rfout] / Z0 - 1
    return s11, s21, s22


# ------------------------------------------------------------------------------
# S-parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("seed", [3, 11])
@pytest.mark.parametrize("cells", [6, 3])
def test_sparameters_against_nodal_solve(seed, cells):
    parts, cell = synthetic(cells, seed)
    amplifier = Amplifier(blocks_of(parts, cell))
    s11, s21, s22 = nodal_sparameters(parts, cell)

    assert amplifier.s21() == close(s21, 1e-9)
    assert amplifier.s11() == close(s11, 1e-9)
    assert amplifier.s22() == close(s22, 1e-9)

    # a gain stage, not a short: S21 of a few dB at every frequency
    assert np.all(np.abs(s21) > 1.5)


def test_unequal_cell_gains_keep_their_taps():
    gains = [0.010, 0.025, 0.040, 0.055, 0.070, 0.085]
    for order in (gains, gains[::-1]):
        parts, cell = synthetic(CELLS, 5, gains=order)
        amplifier = Amplifier(blocks_of(parts, cell))
        assert amplifier.s21() == close(nodal_sparameters(parts, cell)[1], 1e-9)


def test_sparameters_see_the_damping_resistor():
    parts, cell = synthetic()
    lighter = dict(parts, damping=parts["damping"] / 2)
    assert not np.allclose(Amplifier(blocks_of(lighter, cell)).s22(), Amplifier(blocks_of(parts, cell)).s22(),
                           rtol=1e-3)
    assert Amplifier(blocks_of(lighter, cell)).s22() == close(nodal_sparameters(lighter, cell)[2], 1e-9)


# ------------------------------------------------------------------------------
# Noise figure
# ------------------------------------------------------------------------------

def cell_noise(cells, seed=9):
    rng = np.random.default_rng(seed)
    base = 6e-23 * rng.uniform(0.8, 1.25, cells)
    collector = 3.2e-22 * rng.uniform(0.8, 1.25, cells)
    phase = rng.uniform(0.3, 1.2, cells)
    cross = 0.7 * np.sqrt(base * collector) * np.exp(1j * phase)
    return base, collector, cross


def nodal_noise_figure_db(parts, cell, base, collector, cross, temperature):
    """Noise figure from the covariance of every noise current, load noiseless."""
    matrix, at = nodal(parts, cell)
    impedance = np.linalg.inv(matrix)
    kelvin = temperature + KELVIN
    count = len(at)
    covariance = np.zeros((len(FREQUENCY), count, count), complex)
    for a, b, admittance in elements(parts, cell.shape[0]):
        density = 4 * BOLTZMANN * kelvin * admittance.real
        covariance[:, at[a], at[a]] += density
        if b is not None:
            covariance[:, at[b], at[b]] += density
            covariance[:, at[a], at[b]] -= density
            covariance[:, at[b], at[a]] -= density
    for k in range(1, cell.shape[0] + 1):
        g, d = at[f"G{k}"], at[f"D{k}"]
        covariance[:, g, g] += base[k - 1]
        covariance[:, d, d] += collector[k - 1]
        covariance[:, g, d] += cross[k - 1]
        covariance[:, d, g] += np.conj(cross[k - 1])

    transfer = impedance[:, at["RFOUT"], :]
    added = np.real(np.einsum("fa,fab,fb->f", transfer, covariance, np.conj(transfer)))
    source = 4 * BOLTZMANN * T0 / Z0 * np.abs(impedance[:, at["RFOUT"], at["RFIN"]])**2
    return 10 * np.log10(1 + added / source)


@pytest.mark.parametrize("temperature", [-40.0, 27.0, 85.0])
def test_noise_figure_against_nodal_noise(temperature):
    parts, cell = synthetic()
    base, collector, cross = cell_noise(CELLS)
    amplifier = Amplifier(blocks_of(parts, cell, temperature))
    wanted = nodal_noise_figure_db(parts, cell, base, collector, cross, temperature)
    for index in range(len(FREQUENCY)):
        figure = amplifier.noise_figure_db(base, collector, cross, index)
        assert figure == close(wanted[index], 1e-9)
        assert 1.0 < figure < 12.0


def test_noise_figure_follows_the_sign_of_the_correlation():
    parts, cell = synthetic()
    base, collector, cross = cell_noise(CELLS)
    amplifier = Amplifier(blocks_of(parts, cell, 27.0))
    for index in range(len(FREQUENCY)):
        plus = amplifier.noise_figure_db(base, collector, cross, index)
        minus = amplifier.noise_figure_db(base, collector, -cross, index)
        conjugate = amplifier.noise_figure_db(base, collector, np.conj(cross), index)
        assert abs(plus - minus) > 0.05 and abs(plus - conjugate) > 0.05
        assert minus == close(nodal_noise_figure_db(parts, cell, base, collector, -cross, 27.0)[index], 1e-9)
        assert conjugate == close(
            nodal_noise_figure_db(parts, cell, base, collector, np.conj(cross), 27.0)[index], 1e-9)


def test_noiseless_cells_and_parts_give_zero_db():
    parts, cell = synthetic()
    zero = np.zeros(CELLS)
    amplifier = Amplifier(blocks_of(parts, cell, -KELVIN))
    assert amplifier.noise_figure_db(zero, zero, zero.astype(complex), 2) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("change", ["long", "nan"])
def test_noise_figure_refuses_garbled_cell_noise(change):
    parts, cell = synthetic()
    base, collector, cross = cell_noise(CELLS)
    if change == "long":
        base = np.append(base, base[0])
    else:
        collector = collector.copy()
        collector[2] = np.nan
    amplifier = Amplifier(blocks_of(parts, cell))
    with pytest.raises((ModelError, ValueError, IndexError)):
        amplifier.noise_figure_db(base, collector, cross, 1)


# ------------------------------------------------------------------------------
# Block checks
# ------------------------------------------------------------------------------

VECTORS = ["z_section", "z_base_end", "z_base_half", "z_collector_half", "z_collector_end", "z_choke",
           "y_damping", "y_base_term", "y_collector_term"]


def test_good_blocks_pass_their_check():
    parts, cell = synthetic()
    blocks = blocks_of(parts, cell)
    assert blocks.check() is blocks


@pytest.mark.parametrize("name, shape", [("cells", (CELLS, 3, 2, 2)), ("cells", (CELLS, 4, 2)),
                                         ("cells", (1, 4, 2, 2)), ("dc_in", (4, 2)), ("dc_out", (3, 2, 2)),
                                         *((name, (3,)) for name in VECTORS), ("z_choke", (4, 1))])
def test_blocks_of_the_wrong_shape_are_refused(name, shape):
    parts, cell = synthetic()
    blocks = blocks_of(parts, cell)
    setattr(blocks, name, np.ones(shape, complex))
    with pytest.raises(ModelError):
        blocks.check()
    with pytest.raises(ModelError):
        Amplifier(blocks)


@pytest.mark.parametrize("name", ["frequency", "cells", "dc_in", "dc_out", *VECTORS, "temperature"])
def test_blocks_with_a_nan_are_refused(name):
    parts, cell = synthetic()
    blocks = blocks_of(parts, cell)
    if name == "temperature":
        blocks.temperature = math.nan
    else:
        value = getattr(blocks, name).astype(complex if name != "frequency" else float)
        value.reshape(-1)[1] = np.nan
        setattr(blocks, name, value)
    with pytest.raises(ModelError):
        blocks.check()


@pytest.mark.parametrize("frequency", [[1.0, 7.3, 7.3, 19.5], [1.0, 13.0, 7.3, 19.5], [19.5, 13.0, 7.3, 1.0],
                                       [0.0, 7.3, 13.0, 19.5], [-1.0, 7.3, 13.0, 19.5]])
def test_blocks_with_frequencies_out_of_order_are_refused(frequency):
    parts, cell = synthetic()
    blocks = blocks_of(parts, cell)
    blocks.frequency = np.array(frequency) * GHZ
    with pytest.raises(ModelError):
        blocks.check()


# ------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------

BAND_FREQUENCY = np.arange(1, 21) * GHZ


def level(db):
    return 10 ** (np.asarray(db) / 20)


@pytest.mark.parametrize("worst", [0, 9, 19])
@pytest.mark.parametrize("slope", [+0.05, -0.05])
def test_band_figures_find_the_worst_anywhere(worst, slope):
    s21 = 11.0 + slope * np.arange(20)
    reflection = -15.0 + slope * np.arange(20)
    s11, s22 = reflection.copy(), reflection[::-1].copy()
    s21[worst], s11[worst], s22[19 - worst] = 9.1, -9.5, -8.5

    figures = bench.band_figures(BAND_FREQUENCY, level(s11), level(s21) * np.exp(1j * 0.3 * np.arange(20)),
                                 -level(s22))
    assert figures["s21_min_db"] == pytest.approx(9.1, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-9.5, abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(-8.5, abs=1e-9)
    assert figures["s21_ripple_db"] == pytest.approx((s21.max() - 9.1) / 2, abs=1e-9)
    assert figures["s21_8db_pass"] == 1


def test_band_figures_ignore_points_outside_the_band():
    freq = np.concatenate([[0.5 * GHZ], BAND_FREQUENCY, [21 * GHZ]])
    s21 = np.concatenate([[2.0], np.full(20, 10.0), [3.0]])
    reflection = np.concatenate([[-1.0], np.full(20, -12.0), [-2.0]])
    figures = bench.band_figures(freq, level(reflection), level(s21), level(reflection))
    assert figures["s21_min_db"] == pytest.approx(10.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-12.0, abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(-12.0, abs=1e-9)


@pytest.mark.parametrize("least, passed", [(7.99, 0), (8.01, 1), (8.0, 1)])
def test_band_figures_pass_at_8_db(least, passed):
    s21 = np.full(20, 10.0)
    s21[7] = least
    figures = bench.band_figures(BAND_FREQUENCY, level(np.full(20, -12.0)), level(s21), level(np.full(20, -12.0)))
    assert figures["s21_8db_pass"] == passed
    assert figures["s21_min_db"] == pytest.approx(least, abs=1e-9)


def test_band_figures_of_a_garbled_curve_fail():
    s21 = level(np.full(20, 10.0))
    s21[4] = np.nan
    with pytest.raises(MeasureError):
        bench.band_figures(BAND_FREQUENCY, s21, s21, s21)
    with pytest.raises(MeasureError):
        bench.band_figures(BAND_FREQUENCY[:-1], s21, s21, s21)
