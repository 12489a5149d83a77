# ------------------------------------------------------------------------------
# test_measure.py    Figures of merit against hand-worked answers
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from vartwa.measure import (k_min, rollett_k, 
    MeasureError, band_max, band_mean, band_min, bit_levels, compression_point, db, dbm_from_amplitude,
    eye, group_delay, group_delay_spread, input_capacitance, lower_corner, mu, mu_min, noise_figure_db,
    overshoot, peak_deviation, period_change, ripple, run_sag, runs, settling_time, spot, switching_levels,
    tone_amplitude, transducer_gain_db, worst_levels, worst_sag,
)

GHZ   = 1e9
FREQ  = np.arange(1, 21) * GHZ
KT0   = 1.380649e-23 * 290.0
TONE  = 10 * GHZ


# ------------------------------------------------------------------------------
# Levels
# ------------------------------------------------------------------------------

def test_db():
    assert db(10) == pytest.approx(20.0, abs=1e-12)
    assert db(0.5j) == pytest.approx(-6.0206, abs=1e-4)
    assert db(np.array([1.0, -100.0, 3 + 4j])) == pytest.approx([0.0, 40.0, 13.9794], abs=1e-4)


@pytest.mark.parametrize("value", [math.nan, [1.0, math.inf], "10", None, [], [[1.0], [2.0, 3.0]]])
def test_db_rejects(value):
    with pytest.raises(MeasureError):
        db(value)


def test_dbm_from_amplitude():
    assert dbm_from_amplitude(0.316227766, 50) == pytest.approx(0.0, abs=1e-6)
    assert dbm_from_amplitude(1.0) == pytest.approx(10.0, abs=1e-9)
    assert dbm_from_amplitude(1.0, 25.0) == pytest.approx(13.0103, abs=1e-4)
    with pytest.raises(MeasureError):
        dbm_from_amplitude(1.0, 0.0)


def test_transducer_gain():
    assert transducer_gain_db(1, 1) == pytest.approx(6.0206, abs=1e-4)
    assert transducer_gain_db(0.5, 1.0) == pytest.approx(0.0, abs=1e-12)
    assert transducer_gain_db([2.0, 0.25], 1.0) == pytest.approx([12.0412, -6.0206], abs=1e-4)
    for emf in (0.0, math.nan, [1.0, 1.0, 1.0]):
        with pytest.raises(MeasureError):
            transducer_gain_db([2.0, 0.25], emf)


# ------------------------------------------------------------------------------
# Band figures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("worst", [1, 10, 18])
@pytest.mark.parametrize("slope", [+0.1, -0.1])
def test_band_min_and_max(worst, slope):
    # Band 2..19 GHz is indices 1..18; the outer points hold extremes that must be ignored.
    base = 10.0 + slope * np.arange(20)
    low, high = base.copy(), base.copy()
    low[worst], low[0], low[19] = 1.0, -5.0, -5.0
    high[worst], high[0], high[19] = 30.0, 50.0, 50.0

    assert band_min(FREQ, low, 2 * GHZ, 19 * GHZ) == (1.0, FREQ[worst])
    assert band_max(FREQ, high, 2 * GHZ, 19 * GHZ) == (30.0, FREQ[worst])


def test_band_min_ramp_both_directions():
    ramp = np.linspace(5.0, 7.0, 20)
    assert band_min(FREQ, ramp, 3 * GHZ, 12 * GHZ) == (pytest.approx(ramp[2]), 3 * GHZ)
    assert band_min(FREQ, ramp[::-1], 3 * GHZ, 12 * GHZ) == (pytest.approx(ramp[::-1][11]), 12 * GHZ)
    assert band_max(FREQ, ramp, 3 * GHZ, 12 * GHZ) == (pytest.approx(ramp[11]), 12 * GHZ)
    assert band_max(FREQ, ramp[::-1], 3 * GHZ, 12 * GHZ) == (pytest.approx(ramp[::-1][2]), 3 * GHZ)


def test_band_edges_within_tolerance():
    values = np.arange(20.0)
    assert band_max(FREQ, values, 1 * GHZ * (1 - 1e-10), 20 * GHZ * (1 + 1e-10)) == (19.0, 20 * GHZ)
    assert band_min(FREQ, values, 1 * GHZ * (1 - 1e-10), 20 * GHZ) == (0.0, 1 * GHZ)


@pytest.mark.parametrize("f_lo, f_hi", [(0.5 * GHZ, 20 * GHZ), (1 * GHZ, 21 * GHZ),
                                        (1 * GHZ * (1 - 1e-8), 20 * GHZ), (12 * GHZ, 3 * GHZ),
                                        (10.2 * GHZ, 10.8 * GHZ), (math.nan, 20 * GHZ), ("1e9", 20 * GHZ)])
def test_band_not_covered(f_lo, f_hi):
    with pytest.raises(MeasureError):
        band_min(FREQ, np.arange(20.0), f_lo, f_hi)


def test_band_rejects_garbled_vectors():
    values = np.arange(20.0)
    with_nan = values.copy()
    with_nan[7] = math.nan
    repeated = FREQ.copy()
    repeated[5] = repeated[4]
    cases = [
        (FREQ, with_nan),
        (FREQ, values[:-1]),
        (repeated, values),
        (FREQ[::-1], values),
        (FREQ, None),
        (FREQ, values.astype(str)),
        (FREQ.reshape(4, 5), values.reshape(4, 5)),
    ]
    for freq, curve in cases:
        for function in (band_min, band_max, ripple):
            with pytest.raises(MeasureError):
                function(freq, curve, 1 * GHZ, 20 * GHZ)


# Ten points a decade from 10 MHz to 10 GHz.
LOG_FREQ = np.logspace(7, 10, 31)


def test_spot_on_a_point_and_between_points():
    values = 20.0 * np.log10(LOG_FREQ / 1e9)
    assert spot(LOG_FREQ, values, 1e9) == pytest.approx(0.0, abs=1e-9)
    assert spot(LOG_FREQ, values, 150e6) == pytest.approx(20.0 * math.log10(0.15), abs=1e-9)
    assert spot(LOG_FREQ, -values, 3e9) == pytest.approx(-20.0 * math.log10(3.0), abs=1e-9)


def test_spot_at_the_sweep_ends():
    values = np.arange(31.0)
    assert spot(LOG_FREQ, values, 10e6) == 0.0
    assert spot(LOG_FREQ, values, 10e9 * (1 + 1e-10)) == 30.0


@pytest.mark.parametrize("frequency", [9e6, 11e9, 0.0, -1e9, math.nan, "1e9", None])
def test_spot_outside_the_sweep_fails(frequency):
    with pytest.raises(MeasureError):
        spot(LOG_FREQ, np.arange(31.0), frequency)


def test_spot_of_garbled_vectors_fails():
    with_nan = np.arange(31.0)
    with_nan[4] = math.nan
    from_zero = LOG_FREQ.copy()
    from_zero[0] = 0.0
    for freq, values in [(LOG_FREQ, with_nan), (LOG_FREQ, np.arange(30.0)), (LOG_FREQ[::-1], np.arange(31.0)),
                         (from_zero, np.arange(31.0)), (LOG_FREQ, None)]:
        with pytest.raises(MeasureError):
            spot(freq, values, 1e9)


def test_ripple():
    curve = np.array([20.0] + [9.0, 10.5, 12.0, 11.0, 9.5] * 3 + [10.0, 11.0, 9.0, 20.0])
    assert ripple(FREQ, curve, 2 * GHZ, 19 * GHZ) == pytest.approx(1.5, abs=1e-12)


# ------------------------------------------------------------------------------
# Stability
# ------------------------------------------------------------------------------

def mu_by_hand(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + abs(s12 * s21))


def test_mu_matched_unilateral_is_infinite():
    assert mu(0, 0, 3, 0) == math.inf


def test_mu_unilateral():
    # Delta = 0.25, |S22 - Delta S11*| = |0.5 - 0.125| = 0.375, mu = 0.75 / 0.375
    assert mu(0.5, 0, 2, 0.5) == pytest.approx(2.0, abs=1e-12)


def test_mu_with_feedback():
    # Delta = 0.12 - 0.2 = -0.08, |0.4 + 0.024| + 0.2 = 0.624, mu = 0.91 / 0.624
    assert mu(0.3, 0.1, 2.0, 0.4) == pytest.approx(1.4583333333, abs=1e-9)


def test_mu_is_not_symmetric():
    s11, s12, s21, s22 = 0.2 - 0.3j, 0.05 + 0.02j, -3.0 + 1.5j, 0.6 + 0.25j
    forward = mu(s11, s12, s21, s22)
    swapped = mu(s22, s12, s21, s11)
    assert forward == pytest.approx(mu_by_hand(s11, s12, s21, s22), rel=1e-12)
    assert swapped == pytest.approx(mu_by_hand(s22, s12, s21, s11), rel=1e-12)
    assert abs(forward - swapped) > 0.05

    # Real-valued check: 0.96 / 0.912 forward, 0.51 / 0.442 with the ports swapped
    assert mu(0.2, 0.05, 4.0, 0.7) == pytest.approx(0.96 / 0.912, rel=1e-12)
    assert mu(0.7, 0.05, 4.0, 0.2) == pytest.approx(0.51 / 0.442, rel=1e-12)


def test_mu_rejects():
    with pytest.raises(MeasureError):
        mu(1.0, 0.0, 2.0, 0.3)
    with pytest.raises(MeasureError):
        mu([0.1, 0.2], [0.0], [2.0, 2.0], [0.1, 0.1])
    with pytest.raises(MeasureError):
        mu(0.1, math.nan, 2.0, 0.1)


def test_mu_min():
    s11 = np.full(20, 0.2 + 0j)
    s12 = np.full(20, 0.05 + 0j)
    s21 = np.full(20, 4.0 + 0j)
    s22 = np.full(20, 0.2 + 0j)
    s22[6], s22[0] = 0.7, 0.95
    value, where = mu_min(FREQ, s11, s12, s21, s22, 2 * GHZ, 20 * GHZ)
    assert value == pytest.approx(0.96 / 0.912, rel=1e-12)
    assert where == 7 * GHZ
    with pytest.raises(MeasureError):
        mu_min(FREQ[:-1], s11, s12, s21, s22, 2 * GHZ, 19 * GHZ)


def test_rollett_k_of_a_matched_attenuator():
    # S11 = S22 = 0, S12 = S21 = 0.5: Delta = -0.25, K = (1 + 0.0625) / 0.5
    assert rollett_k(0, 0.5, 0.5, 0) == pytest.approx(2.125, rel=1e-12)


def test_rollett_k_with_gain_and_feedback():
    # Delta = 0.12 - 0.2 = -0.08, K = (1 - 0.09 - 0.16 + 0.0064) / 0.4
    assert rollett_k(0.3, 0.1, 2.0, 0.4) == pytest.approx(1.891, rel=1e-12)
    assert rollett_k(0.3, 0.1, -2.0, 0.4) == pytest.approx((1 - 0.09 - 0.16 + 0.32 ** 2) / 0.4, rel=1e-12)


def test_rollett_k_rejects():
    with pytest.raises(MeasureError):
        rollett_k(1.0, 0.0, 2.0, 0.0)
    with pytest.raises(MeasureError):
        rollett_k([0.1, 0.2], [0.1], [2.0, 2.0], [0.1, 0.1])


def test_k_min_picks_the_lowest_in_either_order():
    s11 = np.full(20, 0.3 + 0j)
    s12 = np.full(20, 0.1 + 0j)
    s21 = np.full(20, 2.0 + 0j)
    s22 = np.full(20, 0.4 + 0j)
    s12[4], s12[12] = 0.2, 0.15
    value, where = k_min(FREQ, s11, s12, s21, s22, 1 * GHZ, 20 * GHZ)
    assert where == 5 * GHZ and value == pytest.approx(rollett_k(0.3, 0.2, 2.0, 0.4), rel=1e-12)
    s12[4], s12[12] = 0.15, 0.2
    assert k_min(FREQ, s11, s12, s21, s22, 1 * GHZ, 20 * GHZ)[1] == 13 * GHZ


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_noise_figure():
    source = 50.0
    unit   = 4 * KT0 * source
    assert noise_figure_db(unit, source) == pytest.approx(3.0103, abs=1e-4)
    assert noise_figure_db(0.0, source) == 0.0
    assert noise_figure_db(3 * unit, source) == pytest.approx(6.0206, abs=1e-4)
    assert noise_figure_db([unit, 9 * unit], source) == pytest.approx([3.0103, 10.0], abs=1e-4)
    assert noise_figure_db(unit, source, t_ref=145.0) == pytest.approx(10 * math.log10(3), abs=1e-9)


@pytest.mark.parametrize("density, source", [(-1e-18, 50.0), (math.nan, 50.0), (None, 50.0),
                                             (1e-18, 0.0), (1e-18, -50.0), (1e-18, "50")])
def test_noise_figure_rejects(density, source):
    with pytest.raises(MeasureError):
        noise_figure_db(density, source)


# ------------------------------------------------------------------------------
# Delay and lower band edge
# ------------------------------------------------------------------------------

SWEEP = np.linspace(0.1, 60.0, 600) * GHZ
LOW   = np.logspace(7, 9, 101)


def delayed(freq, delay, gain=3.0):
    return gain * np.exp(-2j * np.pi * freq * delay)


def high_pass(freq, corner, gain=4.0):
    ratio = 1j * freq / corner
    return gain * ratio / (1 + ratio)


def test_band_mean():
    assert band_mean(FREQ, np.arange(20.0), 2 * GHZ, 19 * GHZ) == pytest.approx(9.5, abs=1e-12)
    with pytest.raises(MeasureError):
        band_mean(FREQ, np.arange(20.0), 2 * GHZ, 21 * GHZ)


@pytest.mark.parametrize("freq", [SWEEP, LOW * 10])
def test_pure_delay_gives_its_delay(freq):
    assert group_delay(freq, delayed(freq, 50e-12)) == pytest.approx(np.full(freq.size, 50e-12), rel=1e-9)
    assert group_delay(freq, delayed(freq, 50e-12, gain=-0.5j)) == pytest.approx(np.full(freq.size, 50e-12),
                                                                                 rel=1e-9)


def test_advance_gives_a_negative_delay():
    assert group_delay(SWEEP, delayed(SWEEP, -20e-12)) == pytest.approx(np.full(SWEEP.size, -20e-12), rel=1e-9)


def test_first_order_low_pass_delay():
    # 1 / (1 + j f / fp) delays by (1 / (2 pi fp)) / (1 + (f / fp)^2)
    pole   = 5 * GHZ
    freq   = np.linspace(0.1, 60.0, 6000) * GHZ
    theory = 1 / (2 * np.pi * pole) / (1 + (freq / pole) ** 2)
    assert group_delay(freq, 1 / (1 + 1j * freq / pole)) == pytest.approx(theory, rel=1e-4)


def test_group_delay_rejects():
    response = delayed(SWEEP, 50e-12)
    coarse   = np.arange(1, 60, 8) * GHZ
    with pytest.raises(MeasureError, match="coarse"):
        group_delay(coarse, delayed(coarse, 50e-12))
    zeroed = response.copy()
    zeroed[10] = 0.0
    broken = response.copy()
    broken[10] = math.nan
    for freq, values in [(SWEEP, zeroed), (SWEEP, broken), (SWEEP[:-1], response), (SWEEP[::-1], response),
                         (SWEEP[:2], response[:2]), (SWEEP, None), (SWEEP, response.astype(str))]:
        with pytest.raises(MeasureError):
            group_delay(freq, values)


@pytest.mark.parametrize("sign", [+1, -1])
def test_group_delay_spread_in_band(sign):
    # Phase of 50 ps plus a f^2 term: the delay is linear in f, 10 ps apart at 1 and 20 GHz
    # and far more at the sweep's ends, which lie outside the band.
    slope = sign * 10e-12 / (19 * GHZ)
    phase = 2 * np.pi * (50e-12 * SWEEP + slope / 2 * SWEEP ** 2)
    spread = group_delay_spread(SWEEP, np.exp(-1j * phase), 1 * GHZ, 20 * GHZ)
    assert spread == pytest.approx(10e-12, rel=1e-6)


@pytest.mark.parametrize("where, height", [(30, 0.2), (150, -0.2)])
def test_group_delay_spread_of_a_bump_or_a_dip(where, height):
    # A phase bump near 3 GHz or a dip near 15 GHz, so the delay's peak comes before its trough or after it.
    delay  = 50e-12 * SWEEP
    bump   = height * np.exp(-((SWEEP - SWEEP[where]) / (0.8 * GHZ)) ** 2)
    values = np.exp(-1j * (2 * np.pi * delay + bump))
    expected = group_delay(SWEEP, values)[(SWEEP >= 1 * GHZ) & (SWEEP <= 20 * GHZ)]
    spread = group_delay_spread(SWEEP, values, 1 * GHZ, 20 * GHZ)
    assert spread == pytest.approx(expected.max() - expected.min(), rel=1e-12)
    assert spread == pytest.approx(2 * 0.2 * math.sqrt(2) * math.exp(-0.5) / (0.8 * GHZ) / (2 * np.pi), rel=0.02)


def test_group_delay_spread_rejects():
    with pytest.raises(MeasureError):
        group_delay_spread(SWEEP, delayed(SWEEP, 50e-12), 1 * GHZ, 61 * GHZ)
    with pytest.raises(MeasureError):
        group_delay_spread(SWEEP[5:], delayed(SWEEP[5:], 50e-12), 0.1 * GHZ, 20 * GHZ)


@pytest.mark.parametrize("drop", [3.0, 6.0])
@pytest.mark.parametrize("corner", [20e6, 40e6, 150e6])
def test_lower_corner_of_a_first_order_high_pass(corner, drop):
    # |H| is drop dB under its top where (fc / f)^2 = 10^(drop / 10) - 1.
    expected = corner / math.sqrt(10 ** (drop / 10) - 1)
    found = lower_corner(LOW, db(high_pass(LOW, corner)), db(4.0), 1 * GHZ, drop)
    assert found == pytest.approx(expected, rel=1e-3)


def test_lower_corner_is_the_highest_crossing():
    # Down at 10 MHz and again at 200 MHz: the crossing above 200 MHz, 4 dB down, lies a
    # quarter of the log step on to 500 MHz.
    freq = np.array([10, 20, 50, 100, 200, 500, 1000]) * 1e6
    assert lower_corner(freq, [0, 9, 12, 12, 8, 12, 12], 12.0, 1 * GHZ) == pytest.approx(200e6 * 2.5 ** 0.25)
    assert lower_corner(freq, [6, 12, 12, 12, 12, 8, 12], 12.0, 1 * GHZ) == pytest.approx(500e6 * 2 ** 0.25)
    assert lower_corner(freq, [8, 12, 12, 12, 12, 12, 12], 12.0, 1 * GHZ) == pytest.approx(10e6 * 2 ** 0.25)


def test_lower_corner_ignores_points_above_the_top():
    freq = np.array([10, 100, 1000, 2000]) * 1e6
    assert lower_corner(freq, [0, 12, 12, 0], 12.0, 1 * GHZ) == pytest.approx(10e6 * 10 ** 0.75)


def test_lower_corner_rejects():
    response = db(high_pass(LOW, 40e6))
    with pytest.raises(MeasureError, match="never"):
        lower_corner(LOW, response, db(4.0), 1 * GHZ, 40.0)
    with pytest.raises(MeasureError, match="still"):
        lower_corner(LOW, response, db(4.0) + 10.0, 1 * GHZ)
    with pytest.raises(MeasureError, match="ends"):
        lower_corner(LOW[:-10], response[:-10], db(4.0), 1 * GHZ)
    broken = response.copy()
    broken[40] = math.nan
    for freq, values, reference in [(LOW, broken, 12.0), (LOW[::-1], response, 12.0), (LOW, response[1:], 12.0),
                                    (LOW - LOW[0], response, 12.0), (LOW, response, "12"),
                                    (LOW, response, math.nan), (LOW, None, 12.0)]:
        with pytest.raises(MeasureError):
            lower_corner(freq, values, reference, 1 * GHZ)


# ------------------------------------------------------------------------------
# Large signal
# ------------------------------------------------------------------------------

def uneven_time(periods=10, seed=3):
    steps = np.random.default_rng(seed).uniform(0.3, 1.7, size=100 * periods) / (100 * TONE)
    time  = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods / TONE]


@pytest.mark.parametrize("phase", [0.0, math.pi / 2, 1.0])
def test_tone_amplitude(phase):
    time   = uneven_time()
    signal = 0.1 + 0.25 * np.sin(2 * np.pi * TONE * time + phase) + 0.05 * np.sin(4 * np.pi * TONE * time)
    assert tone_amplitude(time, signal, TONE, 4) == pytest.approx(0.25, abs=1e-3)


def test_tone_amplitude_uses_last_periods():
    time   = uneven_time()
    level  = np.where(time < 5 / TONE, 0.1, 0.25)
    signal = level * np.cos(2 * np.pi * TONE * time)
    assert tone_amplitude(time, signal, TONE, 4) == pytest.approx(0.25, abs=1e-3)


def test_tone_amplitude_rejects():
    time   = uneven_time(periods=3)
    signal = 0.25 * np.sin(2 * np.pi * TONE * time)
    for periods in (4, 0, 2.5, True):
        with pytest.raises(MeasureError):
            tone_amplitude(time, signal, TONE, periods)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal[:-1], TONE, 2)
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal, 0.0, 2)
    signal[5] = math.nan
    with pytest.raises(MeasureError):
        tone_amplitude(time, signal, TONE, 2)


def test_compression_point_piecewise():
    # 10 dB gain up to 0 dBm in, then gain falls 0.5 dB per dB: 1 dB down at 2 dBm in, 11 dBm out
    p_in  = np.array([-20.0, -12.0, -6.0, -3.0, -1.0, 0.0, 0.7, 1.3, 2.6, 4.0, 7.0])
    p_out = p_in + 10.0 - 0.5 * np.maximum(p_in, 0.0)
    op1db, ip1db = compression_point(p_in, p_out)
    assert op1db == pytest.approx(11.0, abs=1e-9)
    assert ip1db == pytest.approx(2.0, abs=1e-9)
    assert compression_point(p_in, p_out, drop_db=3.0) == pytest.approx((13.0, 6.0), abs=1e-9)


def test_compression_point_smooth():
    # Rapp limiter in power: Pout = G Pin / (1 + (G Pin / Psat)^2)^(1/2).
    # Gain is 1 dB down where (G Pin / Psat)^2 = 10^0.2 - 1.
    gain, p_sat = 10.0, 15.0
    ip1db = p_sat - gain + 5 * math.log10(10 ** 0.2 - 1)
    op1db = ip1db + gain - 1.0
    p_in  = np.arange(-20.0, 15.0, 0.25)
    linear = 10 ** ((p_in + gain - p_sat) / 10)
    p_out  = p_in + gain - 5 * np.log10(1 + linear ** 2)
    assert compression_point(p_in, p_out) == pytest.approx((op1db, ip1db), abs=0.05)
    assert (op1db, ip1db) == pytest.approx((12.835, 3.835), abs=1e-3)


def test_compression_point_rejects():
    p_in = np.arange(-20.0, 0.0, 1.0)
    with pytest.raises(MeasureError, match="never"):
        compression_point(p_in, p_in + 10.0 - 0.01 * (p_in + 20.0))
    with pytest.raises(MeasureError):
        compression_point(p_in[::-1], p_in[::-1] + 10.0)
    with pytest.raises(MeasureError):
        compression_point(p_in, (p_in + 10.0)[:-1])
    with pytest.raises(MeasureError):
        compression_point(p_in, p_in + 10.0, drop_db=0.0)
    broken = p_in + 10.0
    broken[3] = math.nan
    with pytest.raises(MeasureError):
        compression_point(p_in, broken)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

TAU  = 10e-9
EDGE = 5e-9
TIME = np.linspace(0.0, EDGE + 20 * TAU, 40001)
RISE = np.where(TIME < EDGE, 0.0, 1.0 - np.exp(-(TIME - EDGE) / TAU))


# An exponential enters a band of 1 % of its step after ln(100) = 4.605 time constants.
@pytest.mark.parametrize("start, final, band", [(0.0, 1.0, 0.01), (2.0, 0.0, 0.02), (3.0, 1.0, 0.02),
                                                 (-1.0, 0.5, 0.015)])
def test_exponential_settles_after_ln_100_time_constants(start, final, band):
    values = start + (final - start) * RISE
    assert settling_time(TIME, values, EDGE, band, final) == pytest.approx(math.log(100) * TAU, rel=1e-4)


def test_settling_is_counted_from_the_edge():
    assert settling_time(TIME, RISE, 0.0, 0.01, 1.0) == pytest.approx(EDGE + math.log(100) * TAU, rel=1e-4)


def test_wider_band_settles_sooner():
    assert settling_time(TIME, RISE, EDGE, 0.1, 1.0) == pytest.approx(math.log(10) * TAU, rel=1e-4)


def test_a_late_glitch_sets_the_settling_time():
    values = RISE.copy()
    values[(TIME > EDGE + 8 * TAU) & (TIME < EDGE + 9 * TAU)] = 0.95
    assert settling_time(TIME, values, EDGE, 0.01, 1.0) == pytest.approx(9 * TAU, rel=1e-3)


def test_a_waveform_inside_the_band_from_the_edge_settles_at_once():
    values = np.full(TIME.size, 1.0)
    values[TIME < EDGE] = 0.0
    assert settling_time(TIME, values, EDGE, 0.01, 1.0) == 0.0


@pytest.mark.parametrize("values", [np.sin(TIME / TAU), TIME / TIME[-1], 1.0 - np.exp(-TIME / (10 * TAU))])
def test_a_waveform_that_never_settles_raises(values):
    with pytest.raises(MeasureError):
        settling_time(TIME, values, EDGE, 0.01, 1.0)


def test_a_wrong_final_value_raises():
    with pytest.raises(MeasureError):
        settling_time(TIME, RISE, EDGE, 0.01, 1.1)


@pytest.mark.parametrize("time, values, edge, band, final", [
    (TIME, np.where(TIME > 100e-9, math.nan, RISE), EDGE, 0.01, 1.0),
    (TIME, RISE[:-1], EDGE, 0.01, 1.0),
    (TIME[::-1], RISE, EDGE, 0.01, 1.0),
    (TIME, "rise", EDGE, 0.01, 1.0),
    (TIME, None, EDGE, 0.01, 1.0),
    ([], [], EDGE, 0.01, 1.0),
    (TIME, RISE, -1e-9, 0.01, 1.0),
    (TIME, RISE, TIME[-1], 0.01, 1.0),
    (TIME, RISE, EDGE, 0.0, 1.0),
    (TIME, RISE, EDGE, -0.01, 1.0),
    (TIME, RISE, EDGE, 0.01, math.nan),
    (TIME, RISE, None, 0.01, 1.0),
])
def test_settling_of_garbled_input_raises(time, values, edge, band, final):
    with pytest.raises(MeasureError):
        settling_time(time, values, edge, band, final)


STEP = np.array([0.0, 0.0, 1.3, 1.0, 1.0])
TICKS = np.array([0.0, 1.0, 2.0, 3.0, 4.0])


def test_overshoot_of_a_rising_step():
    assert overshoot(TICKS, STEP, 1.0, 0.0, 1.0) == pytest.approx(0.3, abs=1e-12)


def test_overshoot_of_a_falling_step():
    assert overshoot(TICKS, 1.0 - STEP, 1.0, 1.0, 0.0) == pytest.approx(0.3, abs=1e-12)


def test_undershoot_before_the_final_value_is_not_overshoot():
    assert overshoot(TICKS, [0.0, -0.5, 0.6, 1.0, 1.0], 1.0, 0.0, 1.0) == 0.0
    assert overshoot(TICKS, [1.0, 1.5, 0.4, 0.0, 0.0], 1.0, 1.0, 0.0) == 0.0


def test_overshoot_before_the_edge_is_not_counted():
    assert overshoot(TICKS, [2.0, 0.0, 1.1, 1.0, 1.0], 1.0, 0.0, 1.0) == pytest.approx(0.1, abs=1e-12)


@pytest.mark.parametrize("values, initial, final", [(STEP, 1.0, 1.0), (STEP[:-1], 0.0, 1.0),
                                                    ([0.0, math.nan, 1.0, 1.0, 1.0], 0.0, 1.0),
                                                    (STEP, "0", 1.0)])
def test_overshoot_of_garbled_input_raises(values, initial, final):
    with pytest.raises(MeasureError):
        overshoot(TICKS, values, 1.0, initial, final)


@pytest.mark.parametrize("values", [[1.0, 1.0, -1.0, 2.0, 1.0], [1.0, 1.0, 3.0, 0.0, 1.0]])
def test_peak_deviation_takes_the_larger_side_in_either_order(values):
    assert peak_deviation(TICKS, values, 1.0, 1.0) == pytest.approx(2.0, abs=1e-12)


def test_peak_deviation_of_garbled_input_raises():
    with pytest.raises(MeasureError):
        peak_deviation(TICKS, [1.0, 1.0, math.inf, 1.0, 1.0], 1.0, 1.0)
    with pytest.raises(MeasureError):
        peak_deviation(TICKS, STEP, 5.0, 1.0)


# ------------------------------------------------------------------------------
# Input levels
# ------------------------------------------------------------------------------

VOLTS = np.linspace(0.0, 2.5, 251)


@pytest.mark.parametrize("scale", [1e-3, -2e-3])
def test_linear_response_switches_at_its_shares(scale):
    values = 5e-3 + scale * np.clip(VOLTS - 0.5, 0.0, 1.0)
    assert switching_levels(VOLTS, values) == pytest.approx((0.6, 1.4), abs=1e-9)
    assert switching_levels(VOLTS, values, 0.25, 0.5) == pytest.approx((0.75, 1.0), abs=1e-9)


def test_logistic_response_switches_about_its_midpoint():
    width = 0.05
    values = 1.0 / (1.0 + np.exp(-(VOLTS - 1.2) / width))
    low, high = switching_levels(VOLTS, values)
    assert low == pytest.approx(1.2 - width * math.log(9), abs=1e-3)
    assert high == pytest.approx(1.2 + width * math.log(9), abs=1e-3)


def test_dip_widens_the_levels():
    values = np.interp(VOLTS, [0.0, 0.5, 1.0, 1.5, 2.5], [0.0, 0.5, 0.0, 1.0, 1.0])
    low, high = switching_levels(VOLTS, values)
    assert low == pytest.approx(0.1, abs=1e-9)
    assert high == pytest.approx(1.45, abs=1e-9)


@pytest.mark.parametrize("volts, values, low, high", [
    (VOLTS, np.full(VOLTS.size, 1e-3), 0.1, 0.9),
    (VOLTS, np.where(VOLTS > 1.0, math.nan, VOLTS), 0.1, 0.9),
    (VOLTS[::-1], VOLTS, 0.1, 0.9),
    (VOLTS, VOLTS[:-1], 0.1, 0.9),
    (VOLTS, "ramp", 0.1, 0.9),
    (VOLTS, VOLTS, 0.9, 0.1),
    (VOLTS, VOLTS, 0.0, 0.9),
    (VOLTS, VOLTS, 0.1, 1.0),
])
def test_switching_levels_of_garbled_input_raise(volts, values, low, high):
    with pytest.raises(MeasureError):
        switching_levels(volts, values, low, high)


@pytest.mark.parametrize("levels", [[(0.61, 0.85), (0.52, 0.80), (0.58, 0.93)],
                                    [(0.58, 0.93), (0.52, 0.80), (0.61, 0.85)]])
def test_worst_levels_in_either_order(levels):
    assert worst_levels(levels) == (0.52, 0.93)


@pytest.mark.parametrize("levels", [[], [(0.5, 0.8, 0.9)], [(0.9, 0.5)], [(0.5, math.nan)], None])
def test_worst_levels_of_garbled_input_raise(levels):
    with pytest.raises(MeasureError):
        worst_levels(levels)


def test_input_capacitance_of_one_picofarad():
    omega = 2 * math.pi * 1e6
    assert input_capacitance(-1j * omega * 1e-12, 1e6) == pytest.approx(1e-12, rel=1e-12)
    assert input_capacitance(1e-9 - 2j * omega * 1e-12, 1e6, 2.0) == pytest.approx(1e-12, rel=1e-12)


@pytest.mark.parametrize("current, frequency", [(1j * 2 * math.pi * 1e-6, 1e6), (1e-6, 1e6), (-1j, 0.0),
                                                (complex(math.nan, -1.0), 1e6), ("1j", 1e6)])
def test_input_capacitance_of_garbled_input_raises(current, frequency):
    with pytest.raises(MeasureError):
        input_capacitance(current, frequency)


# ------------------------------------------------------------------------------
# Eye and long runs
# ------------------------------------------------------------------------------

UI     = 40e-12
TAU_HP = 1e-9
STEPS  = 200        # samples a bit


def high_pass_run(tau, length, before=3, after=3, sign=1.0):
    """First-order high-pass response to a run of ones after a long run of zeros, bits from t = -before UI."""
    bits = np.array([0] * before + [1] * length + [0] * after)
    time = (np.arange(bits.size * STEPS + 1) / STEPS - before) * UI
    rise = np.where(time >= 0.0, np.exp(-np.maximum(time, 0.0) / tau), 0.0)
    fall = np.where(time >= length * UI, np.exp(-np.maximum(time - length * UI, 0.0) / tau), 0.0)
    return time, sign * (rise - fall), bits


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("tau, length", [(TAU_HP, 7), (TAU_HP, 31), (0.25 * TAU_HP, 31), (4 * TAU_HP, 6)])
def test_high_pass_run_sags_by_one_less_its_decay(tau, length, sign):
    time, values, bits = high_pass_run(tau, length, sign=sign)
    levels = bit_levels(time, values, -3 * UI, UI, bits.size, 0.5 * UI)
    expected = 1.0 - math.exp(-(length - 1) * UI / tau)
    assert run_sag(levels, 3, length) == pytest.approx(expected, rel=0.01)
    assert worst_sag(levels, bits, 1) == (pytest.approx(expected, rel=0.01), length)


def test_sag_tells_a_doubled_time_constant_and_a_rising_run_apart():
    time, values, bits = high_pass_run(TAU_HP, 31)
    levels = bit_levels(time, values, -3 * UI, UI, bits.size, 0.5 * UI)
    doubled = bit_levels(*high_pass_run(2 * TAU_HP, 31)[:2], -3 * UI, UI, bits.size, 0.5 * UI)
    assert run_sag(doubled, 3, 31) == pytest.approx(1.0 - math.exp(-30 * UI / (2 * TAU_HP)), rel=0.01)
    assert run_sag(doubled, 3, 31) < 0.7 * run_sag(levels, 3, 31)
    rising = np.concatenate([levels[:3], 1.0 - levels[3:34] + levels[3], levels[34:]])
    assert run_sag(rising, 3, 31) < 0.0


def test_worst_sag_takes_the_larger_of_two_runs_in_either_order():
    bits = np.array([0, 1, 1, 1, 0, 1, 1, 1, 0])
    less, more = [1.0, 0.95, 0.9], [1.0, 0.8, 0.7]
    assert worst_sag([0.0, *less, 0.0, *more, 0.0], bits, 1) == (pytest.approx(0.3), 3)
    assert worst_sag([0.0, *more, 0.0, *less, 0.0], bits, 1) == (pytest.approx(0.3), 3)
    assert worst_sag([0.0, *more, -1.0, *less, 0.0], 1 - bits, 0) == (pytest.approx(0.3), 3)
    assert worst_sag([-1.0, 1.0, 1.0, 1.0, -1.0, 1.0, 1.0, 1.0, -1.0], bits, 0) == (0.0, 1)


def test_runs_leave_out_those_at_the_ends():
    bits = [1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0]
    assert runs(bits, 1) == [(3, 3), (8, 1)]
    assert runs(bits, 0) == [(2, 1), (6, 2)]


@pytest.mark.parametrize("levels, first, length", [
    ([0.0, 1.0, 0.5], 0, 2),
    ([0.0, 1.0, 0.5], 1, 3),
    ([0.0, 1.0, 0.5], 1, 0),
    ([1.0, 1.0, 0.5], 1, 2),
    ([0.0, math.nan, 0.5], 1, 2),
    ([0.0, 1.0, 0.5], 1.0, 2),
    (None, 1, 2),
])
def test_sag_of_garbled_input_raises(levels, first, length):
    with pytest.raises(MeasureError):
        run_sag(levels, first, length)


def test_worst_sag_of_garbled_input_raises():
    with pytest.raises(MeasureError, match="no run"):
        worst_sag([0.0, 1.0, 1.0], [0, 1, 1], 1)
    with pytest.raises(MeasureError):
        worst_sag([0.0, 1.0, 1.0, 0.0], [0, 1, 2, 0], 1)
    with pytest.raises(MeasureError):
        worst_sag([0.0, 1.0, 1.0], [0, 1, 1, 0], 1)


BITS = np.random.default_rng(7).integers(0, 2, 200)


def nrz(bits, delay, sign=1.0, edge=0.25, scale=None):
    """Levels of +-1 with linear edges of edge bits, delayed; scale gives some bits' own level."""
    levels = np.where(bits == 1, 1.0, -1.0) * (np.ones(bits.size) if scale is None else scale)
    time = np.arange(-4 * STEPS, (bits.size + 20) * STEPS) / STEPS * UI
    index = np.clip(np.floor((time - delay) / UI).astype(int), 0, bits.size - 1)
    fraction = np.clip(((time - delay) / UI - np.floor((time - delay) / UI)) / edge, 0.0, 1.0)
    before = levels[np.clip(index - 1, 0, bits.size - 1)]
    return time, sign * (before + (levels[index] - before) * fraction)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("where", [10, 150])
def test_eye_of_known_opening(sign, where):
    scale = np.ones(BITS.size)
    one, zero = np.flatnonzero(BITS == 1), np.flatnonzero(BITS == 0)
    scale[one[one > where][0]] = 0.6
    scale[zero[zero < where][-1]] = 0.8
    time, values = nrz(BITS, 2.3 * UI, sign, scale=scale)
    found = eye(time, values, BITS, 0.0, UI, np.arange(0, 12 * STEPS) / STEPS * UI)
    assert found.sign == sign
    assert found.opening == pytest.approx(1.4, abs=1e-9)
    assert found.swing == pytest.approx(2.0, abs=1e-9)
    assert found.share == pytest.approx(0.7, abs=1e-9)
    assert 2.55 * UI - UI / STEPS <= found.delay <= 3.3 * UI


def test_eye_with_slow_edges_opens_best_after_the_edge():
    time, values = nrz(BITS, 1.5 * UI, edge=1.0)
    found = eye(time, values, BITS, 0.0, UI, np.arange(0, 6 * STEPS) / STEPS * UI)
    assert found.share == pytest.approx(1.0, abs=1e-9)
    assert found.delay == pytest.approx(2.5 * UI, abs=UI / STEPS)
    assert eye(time, values, BITS, 0.0, UI, [2.0 * UI]).share == pytest.approx(0.0, abs=1e-9)


def test_closed_eye_gives_a_share_below_zero():
    scale = np.ones(BITS.size)
    alone = np.flatnonzero((BITS[1:-1] == 1) & (BITS[:-2] == 0) & (BITS[2:] == 0)) + 1
    scale[alone[5]] = -1.2
    time, values = nrz(BITS, 0.0, scale=scale)
    assert eye(time, values, BITS, 0.0, UI, np.arange(0, STEPS) / STEPS * UI).share == pytest.approx(-0.1, abs=1e-9)


def test_eye_of_garbled_input_raises():
    time, values = nrz(BITS, 0.0)
    delays = np.arange(0, STEPS) / STEPS * UI
    broken = values.copy()
    broken[500] = math.nan
    with pytest.raises(MeasureError, match="outside the record"):
        eye(time[:-30 * STEPS], values[:-30 * STEPS], BITS, 0.0, UI, delays)
    for args in [(time, broken, BITS), (time, values[1:], BITS), (time, None, BITS), (None, values, BITS),
                 (time, values, np.ones(BITS.size, int)), (time, values, BITS * 2), (time, values, [])]:
        with pytest.raises(MeasureError):
            eye(*args, 0.0, UI, delays)
    with pytest.raises(MeasureError):
        eye(time, values, BITS, 0.0, -UI, delays)
    with pytest.raises(MeasureError):
        eye(time, np.zeros(time.size), BITS, 0.0, UI, delays)


def test_bit_levels_of_a_short_record_raise():
    time, values, bits = high_pass_run(TAU_HP, 7)
    with pytest.raises(MeasureError, match="outside"):
        bit_levels(time, values, -3 * UI, UI, bits.size + 1, 0.5 * UI)
    with pytest.raises(MeasureError):
        bit_levels(time, values, -3 * UI, UI, 0, 0.5 * UI)


def test_period_change_takes_the_larger_mean_change_in_either_order():
    pair = np.array([1, 1, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0])
    scatter = np.array([0, 0, 0, 0, 0, 0, 0.01, -0.01, 0.01, 0.0, -0.02, 0.01])
    drift = np.where(pair == 1, 1.0, -1.0) + scatter + np.repeat([0.0, 0.1], 6)
    assert period_change(drift, pair, 6) == pytest.approx(0.1)
    assert period_change(scatter, pair, 6) == pytest.approx(0.0, abs=1e-12)
    bits = np.array([1, 0, 1, 1, 0, 1])
    gain = np.where(bits == 1, 1.0, -1.0) * np.array([1, 1, 1, 1.2, 1.2, 1.2])
    assert period_change(gain, bits, 3) == pytest.approx(0.2)
    uneven = np.array([1.0, -1.0, 1.0, 1.05, -1.2, 1.05])
    assert period_change(uneven, bits, 3) == pytest.approx(0.2)
    assert period_change(uneven[[3, 4, 5, 0, 1, 2]], bits, 3) == pytest.approx(0.2)


@pytest.mark.parametrize("levels, bits, period", [
    (np.zeros(6), [1, 0, 1, 1, 0, 1], 4),
    (np.zeros(6), [1, 0, 1, 1, 0, 1], 0),
    (np.zeros(6), [1, 0, 1, 1, 0, 1], 3.0),
    (np.zeros(6), [1, 0, 1, 1, 1, 1], 3),
    (np.zeros(6), [1, 1, 1, 1, 1, 1], 3),
    (np.zeros(5), [1, 0, 1, 1, 0, 1], 3),
    ([0, 0, 0, math.nan, 0, 0], [1, 0, 1, 1, 0, 1], 3),
])
def test_period_change_of_garbled_input_raises(levels, bits, period):
    with pytest.raises(MeasureError):
        period_change(levels, bits, period)
