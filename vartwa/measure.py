# ------------------------------------------------------------------------------
# measure.py    Figures of merit from simulation vectors
# ------------------------------------------------------------------------------

import math
import numbers
from typing import NamedTuple

import numpy as np

BOLTZMANN  = 1.380649e-23   # J/K
T_REF      = 290.0          # K
BAND_RTOL  = 1e-9
MIN_POINTS = 64             # per period
PHASE_STEP = math.pi / 2    # rad, largest phase step that unwraps safely
S_NAMES    = ("s11", "s12", "s21", "s22")


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _array(values, name, complex_ok=False, vector=False):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"{name}: {exc}") from None
    if array.dtype.kind not in ("iufc" if complex_ok else "iuf"):
        raise MeasureError(f"{name}: {array.dtype} data is not numeric")
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: empty, NaN or infinite data")
    if vector and array.ndim != 1:
        raise MeasureError(f"{name}: expected a 1-D vector, got shape {array.shape}")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _scalar(value, name, positive=False):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, numbers.Real):
        raise MeasureError(f"{name}: {value!r} is not a number")
    number = float(value)
    if not math.isfinite(number) or (positive and number <= 0.0):
        raise MeasureError(f"{name}: {number!r} is out of range")
    return number


def _axis(axis, name, *columns):
    axis = _array(axis, name, vector=True)
    if any(len(column) != len(axis) for column in columns):
        raise MeasureError(f"{name}: vector lengths differ")
    if np.any(np.diff(axis) <= 0.0):
        raise MeasureError(f"{name}: not strictly increasing")
    return axis


def _in_band(freq, f_lo, f_hi, *columns):
    freq       = _axis(freq, "frequency", *columns)
    f_lo, f_hi = _scalar(f_lo, "f_lo"), _scalar(f_hi, "f_hi")

    slack_lo, slack_hi = BAND_RTOL * abs(f_lo), BAND_RTOL * abs(f_hi)
    if freq[0] > f_lo + slack_lo or freq[-1] < f_hi - slack_hi:
        raise MeasureError(f"data {freq[0]:g}..{freq[-1]:g} Hz does not cover {f_lo:g}..{f_hi:g} Hz")

    inside = (freq >= f_lo - slack_lo) & (freq <= f_hi + slack_hi)
    if not np.any(inside):
        raise MeasureError(f"no frequency point within {f_lo:g}..{f_hi:g} Hz")
    return (freq[inside],) + tuple(column[inside] for column in columns)


def _extreme(pick, freq, values, f_lo, f_hi):
    freq, values = _in_band(freq, f_lo, f_hi, values)
    index = pick(values)
    return float(values[index]), float(freq[index])


def _result(array):
    return float(array) if np.ndim(array) == 0 else array


# ------------------------------------------------------------------------------
# Small signal
# ------------------------------------------------------------------------------

def db(x):
    magnitude = np.abs(_array(x, "x", complex_ok=True))
    with np.errstate(divide="ignore"):
        return _result(20.0 * np.log10(magnitude))


def noise_figure_db(input_noise_v2, source_resistance, t_ref=T_REF):
    density    = _array(input_noise_v2, "input_noise_v2")
    resistance = _scalar(source_resistance, "source_resistance", positive=True)
    t_ref      = _scalar(t_ref, "t_ref", positive=True)
    if np.any(density < 0.0):
        raise MeasureError("input_noise_v2: negative noise density")
    return _result(10.0 * np.log10(1.0 + density / (4.0 * BOLTZMANN * t_ref * resistance)))


def band_min(freq, values, f_lo, f_hi):
    return _extreme(np.argmin, freq, _array(values, "values", vector=True), f_lo, f_hi)


def band_max(freq, values, f_lo, f_hi):
    return _extreme(np.argmax, freq, _array(values, "values", vector=True), f_lo, f_hi)


def spot(freq, values, frequency):
    """A response at one frequency, interpolated linearly against the logarithm of frequency.

    The frequency must lie inside the sweep.
    """
    values    = _array(values, "values", vector=True)
    freq      = _axis(freq, "frequency", values)
    frequency = _scalar(frequency, "frequency", positive=True)
    if freq[0] <= 0.0:
        raise MeasureError(f"frequency: {freq[0]:g} Hz, the sweep must start above 0 Hz")
    if not freq[0] * (1.0 - BAND_RTOL) <= frequency <= freq[-1] * (1.0 + BAND_RTOL):
        raise MeasureError(f"{frequency:g} Hz lies outside the data {freq[0]:g}..{freq[-1]:g} Hz")
    return float(np.interp(math.log(frequency), np.log(freq), values))


def ripple(freq, values_db, f_lo, f_hi):
    _, values = _in_band(freq, f_lo, f_hi, _array(values_db, "values_db", vector=True))
    return float(values.max() - values.min()) / 2.0


def mu(s11, s12, s21, s22):
    s11, s12, s21, s22 = (_array(s, n, complex_ok=True) for s, n in zip((s11, s12, s21, s22), S_NAMES))
    if not s11.shape == s12.shape == s21.shape == s22.shape:
        raise MeasureError("s-parameters differ in shape")

    delta       = s11 * s22 - s12 * s21
    numerator   = 1.0 - np.abs(s11) ** 2
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)

    # A matched unilateral stage has a zero denominator and an infinite mu;
    # only |S11| = 1 on top of that leaves the factor undefined.
    with np.errstate(divide="ignore", invalid="ignore"):
        value = numerator / denominator
    if np.any(np.isnan(value)):
        raise MeasureError("mu is undefined where |S11| = 1 and the denominator is zero")
    return _result(value)


def rollett_k(s11, s12, s21, s22):
    """Rollett's K, (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|)."""
    s11, s12, s21, s22 = (_array(s, n, complex_ok=True) for s, n in zip((s11, s12, s21, s22), S_NAMES))
    if not s11.shape == s12.shape == s21.shape == s22.shape:
        raise MeasureError("s-parameters differ in shape")
    delta = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        value = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2.0 * np.abs(s12 * s21))
    if np.any(np.isnan(value)):
        raise MeasureError("K is undefined where S12 S21 = 0 and the numerator is zero")
    return _result(value)


def k_min(freq, s11, s12, s21, s22, f_lo, f_hi):
    vectors = [_array(s, n, complex_ok=True, vector=True) for s, n in zip((s11, s12, s21, s22), S_NAMES)]
    return _extreme(np.argmin, freq, rollett_k(*vectors), f_lo, f_hi)


def mu_min(freq, s11, s12, s21, s22, f_lo, f_hi):
    vectors = [_array(s, n, complex_ok=True, vector=True) for s, n in zip((s11, s12, s21, s22), S_NAMES)]
    return _extreme(np.argmin, freq, mu(*vectors), f_lo, f_hi)


# ------------------------------------------------------------------------------
# Delay and lower band edge
# ------------------------------------------------------------------------------

def band_mean(freq, values, f_lo, f_hi):
    _, values = _in_band(freq, f_lo, f_hi, _array(values, "values", vector=True))
    return float(values.mean())


def group_delay(freq, values):
    """Group delay in s of a complex response, minus the phase slope against angular frequency.

    The phase is unwrapped from the step between neighbouring points and differentiated by
    central differences (one-sided at the ends), so a pure delay gives its delay exactly.
    A step beyond a quarter turn is refused, because a sweep that coarse cannot be unwrapped
    without guessing the number of whole turns.
    """
    values = _array(values, "values", complex_ok=True, vector=True)
    freq   = _axis(freq, "frequency", values)
    if freq.size < 3:
        raise MeasureError(f"frequency: {freq.size} points, at least 3 are needed")
    if np.any(values == 0.0):
        raise MeasureError("values: zero response, so the phase is undefined")

    step = np.angle(values[1:] / values[:-1])
    if np.any(np.abs(step) > PHASE_STEP):
        worst = int(np.argmax(np.abs(step)))
        raise MeasureError(f"phase steps {abs(step[worst]):.3g} rad between {freq[worst]:g} and "
                           f"{freq[worst + 1]:g} Hz, too coarse to unwrap")
    phase = np.angle(values[0]) + np.concatenate(([0.0], np.cumsum(step)))
    return _result(-np.gradient(phase, 2.0 * np.pi * freq))


def group_delay_spread(freq, values, f_lo, f_hi):
    """Largest less smallest group delay within f_lo..f_hi, in s.

    The delay is taken on the whole sweep first, so the band's end points get central
    differences too.
    """
    delay = group_delay(freq, values)
    _, delay = _in_band(freq, f_lo, f_hi, delay)
    return float(delay.max() - delay.min())


def lower_corner(freq, values_db, reference_db, f_top, drop_db=3.0):
    """Highest frequency below f_top at which values_db lies drop_db under reference_db.

    For S21 the reference is its mean in dB over the pass band (band_mean over 1 to 20 GHz)
    and f_top is 1 GHz. The crossing is interpolated linearly in dB against the logarithm of
    frequency, between the last point at least drop_db down and the point above it. The sweep
    must reach f_top, and the crossing must lie inside it: a response that never falls that
    far, or is still down at its top point, raises.
    """
    values    = _array(values_db, "values_db", vector=True)
    freq      = _axis(freq, "frequency", values)
    reference = _scalar(reference_db, "reference_db")
    f_top     = _scalar(f_top, "f_top", positive=True)
    drop      = _scalar(drop_db, "drop_db", positive=True)
    if freq[0] <= 0.0:
        raise MeasureError(f"frequency: {freq[0]:g} Hz, the sweep must start above 0 Hz")
    if freq[-1] < f_top * (1.0 - BAND_RTOL):
        raise MeasureError(f"data ends at {freq[-1]:g} Hz, below {f_top:g} Hz")

    # points up to f_top
    keep          = freq <= f_top * (1.0 + BAND_RTOL)
    freq, deficit = freq[keep], reference - values[keep]
    down          = np.flatnonzero(deficit >= drop)
    if down.size == 0:
        raise MeasureError(f"never {drop:g} dB under {reference:g} dB from {freq[0]:g} to {f_top:g} Hz")
    i = down[-1]
    if i == freq.size - 1:
        raise MeasureError(f"still {deficit[i]:.3g} dB under {reference:g} dB at {freq[i]:g} Hz")

    # interpolate the crossing
    fraction = (deficit[i] - drop) / (deficit[i] - deficit[i + 1])
    log_f    = math.log(freq[i]) + fraction * (math.log(freq[i + 1]) - math.log(freq[i]))
    return math.exp(log_f)


# ------------------------------------------------------------------------------
# Large signal
# ------------------------------------------------------------------------------

def tone_amplitude(time, signal, frequency, periods):
    signal    = _array(signal, "signal", vector=True)
    time      = _axis(time, "time", signal)
    frequency = _scalar(frequency, "frequency", positive=True)
    if isinstance(periods, bool) or not isinstance(periods, numbers.Integral) or periods < 1:
        raise MeasureError(f"periods: {periods!r} is not a positive whole number")

    # last whole periods
    window = periods / frequency
    start  = time[-1] - window
    if time[0] > start + BAND_RTOL * window:
        raise MeasureError(f"record of {time[-1] - time[0]:.4g} s is shorter than {window:.4g} s")

    # Resample onto a uniform grid before the Fourier sum; the simulator's
    # time step varies, and raw samples would be weighted unevenly.
    per_period = max(MIN_POINTS, math.ceil(np.count_nonzero(time >= start) / periods))
    grid       = start + window * np.arange(per_period * periods) / (per_period * periods)
    samples    = np.interp(grid, time, signal)

    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2.0 * np.abs(np.mean(samples * phasor)))


def compression_point(p_in_dbm, p_out_dbm, drop_db=1.0):
    """Return (output, input) power in dBm where gain has fallen by drop_db."""
    p_out = _array(p_out_dbm, "p_out_dbm", vector=True)
    p_in  = _axis(p_in_dbm, "p_in_dbm", p_out)
    drop  = _scalar(drop_db, "drop_db", positive=True)

    gain    = p_out - p_in
    deficit = gain[0] - gain
    beyond  = np.flatnonzero(deficit >= drop)
    if beyond.size == 0:
        raise MeasureError(f"gain never falls by {drop:g} dB over the sweep")

    # interpolate the crossing
    i        = beyond[0]
    fraction = (drop - deficit[i - 1]) / (deficit[i] - deficit[i - 1])
    p_in_x   = p_in[i - 1] + fraction * (p_in[i] - p_in[i - 1])
    return float(p_in_x + gain[0] - drop), float(p_in_x)


def dbm_from_amplitude(amplitude_v, resistance=50.0):
    amplitude  = np.abs(_array(amplitude_v, "amplitude_v", complex_ok=True))
    resistance = _scalar(resistance, "resistance", positive=True)
    with np.errstate(divide="ignore"):
        return _result(10.0 * np.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3))


def transducer_gain_db(v_out_amplitude, v_source_emf_amplitude):
    out = np.abs(_array(v_out_amplitude, "v_out_amplitude", complex_ok=True))
    emf = np.abs(_array(v_source_emf_amplitude, "v_source_emf_amplitude", complex_ok=True))
    if emf.size != 1 and emf.shape != out.shape:
        raise MeasureError(f"v_source_emf_amplitude: shape {emf.shape} against {out.shape}")
    if np.any(emf == 0.0):
        raise MeasureError("v_source_emf_amplitude: zero source voltage")

    # A matched load sees half the source EMF, hence the factor of two.
    with np.errstate(divide="ignore"):
        return _result(20.0 * np.log10(2.0 * out / emf))


# ------------------------------------------------------------------------------
# Settling and input levels
# ------------------------------------------------------------------------------

SETTLE_HOLD = 0.25          # share of the record after the edge that must lie in the band


def _after_edge(time, values, edge):
    values = _array(values, "values", vector=True)
    time   = _axis(time, "time", values)
    edge   = _scalar(edge, "edge")
    if not time[0] <= edge < time[-1]:
        raise MeasureError(f"edge at {edge:g} s lies outside the record {time[0]:g}..{time[-1]:g} s")
    keep = time >= edge
    return time[keep], values[keep], edge


def settling_time(time, values, edge, band, final):
    """Time after edge at which values last leave final +/- band, in s.

    The crossing is interpolated linearly between the last sample outside the band and the
    one after it. A waveform outside the band anywhere in the last quarter of the record
    after the edge has not been seen to settle, and raises.
    """
    time, values, edge = _after_edge(time, values, edge)
    band  = _scalar(band, "band", positive=True)
    final = _scalar(final, "final")

    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if i == values.size - 1:
        raise MeasureError(f"still {values[i] - final:.3g} from {final:.6g} at the end of the record")

    # interpolate the crossing
    boundary = final + math.copysign(band, values[i] - final)
    fraction = (values[i] - boundary) / (values[i] - values[i + 1])
    instant  = time[i] + fraction * (time[i + 1] - time[i])
    if instant > edge + (1.0 - SETTLE_HOLD) * (time[-1] - edge):
        raise MeasureError(f"settles {instant - edge:.4g} s after the edge, too near the end of the record")
    return float(instant - edge)


def overshoot(time, values, edge, initial, final):
    """Largest excursion past final, away from initial, after the edge; 0 when there is none."""
    time, values, edge = _after_edge(time, values, edge)
    initial = _scalar(initial, "initial")
    final   = _scalar(final, "final")
    if initial == final:
        raise MeasureError("initial and final are equal, so the step has no direction")
    past = math.copysign(1.0, final - initial) * (values - final)
    return float(max(0.0, past.max()))


def peak_deviation(time, values, edge, final):
    """Largest distance of values from final after the edge, either way."""
    time, values, edge = _after_edge(time, values, edge)
    final = _scalar(final, "final")
    return float(np.abs(values - final).max())


def switching_levels(volts, values, low=0.1, high=0.9):
    """Input voltages at which a swept response has made the shares low and high of its change.

    The low level is the first crossing of its share and the high level the last, so a
    response that is not monotonic gives the wider pair. The change runs from the first
    point of the sweep to its last, in either direction.
    """
    values = _array(values, "values", vector=True)
    volts  = _axis(volts, "volts", values)
    low    = _scalar(low, "low")
    high   = _scalar(high, "high")
    if not 0.0 < low < high < 1.0:
        raise MeasureError(f"shares {low:g} and {high:g} must lie in order between 0 and 1")
    change = values[-1] - values[0]
    if abs(change) <= BAND_RTOL * np.abs(values).max():
        raise MeasureError("the response does not change over the sweep")
    share = (values - values[0]) / change

    def crossing(i, target):
        return float(volts[i] + (target - share[i]) / (share[i + 1] - share[i]) * (volts[i + 1] - volts[i]))

    first = np.flatnonzero(share >= low)[0]
    last  = np.flatnonzero(share < high)[-1]
    return crossing(first - 1, low), crossing(last, high)


def worst_levels(levels):
    """The lowest low level and the highest high level of several inputs' (low, high) pairs."""
    pairs = _array(levels, "levels")
    if pairs.ndim != 2 or pairs.shape[1] != 2:
        raise MeasureError(f"levels: expected (low, high) pairs, got shape {pairs.shape}")
    if np.any(pairs[:, 0] > pairs[:, 1]):
        raise MeasureError("levels: a low level lies above its high level")
    return float(pairs[:, 0].min()), float(pairs[:, 1].max())


def input_capacitance(current, frequency, volts=1.0):
    """Capacitance seen by a source from its own AC current, which ngspice gives into its + node."""
    current   = _array(current, "current", complex_ok=True)
    frequency = _scalar(frequency, "frequency", positive=True)
    volts     = _scalar(volts, "volts", positive=True)
    capacitance = -np.imag(current) / (2.0 * math.pi * frequency * volts)
    if np.any(capacitance <= 0.0):
        raise MeasureError("current: the input is not capacitive")
    return _result(capacitance)


# ------------------------------------------------------------------------------
# Eye and long runs
# ------------------------------------------------------------------------------

class Eye(NamedTuple):
    share:   float          # inner opening over the full swing
    opening: float          # V, lowest one less highest zero, after the sign
    swing:   float          # V, highest one less lowest zero, after the sign
    delay:   float          # s, from a bit's start at the input to its sampling instant
    sign:    int            # -1 where the output inverts
    levels:  np.ndarray     # every bit's sample at that instant


def _bits(bits, name="bits"):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0 or array.dtype.kind not in "iub":
        raise MeasureError(f"{name}: expected a 1-D vector of 0 and 1")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name}: values other than 0 and 1")
    return array.astype(int)


def bit_levels(time, values, start, bit_time, count, delay):
    """A waveform at start + delay + k bit_time for k from 0 to count - 1, interpolated linearly.

    Every instant must lie inside the record.
    """
    values   = _array(values, "values", vector=True)
    time     = _axis(time, "time", values)
    start    = _scalar(start, "start")
    bit_time = _scalar(bit_time, "bit_time", positive=True)
    delay    = _scalar(delay, "delay")
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
        raise MeasureError(f"count: {count!r} is not a positive whole number")
    instants = start + delay + bit_time * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError(f"bits at {instants[0]:.6g}..{instants[-1]:.6g} s lie outside the record "
                           f"{time[0]:.6g}..{time[-1]:.6g} s")
    return np.interp(instants, time, values)


def eye(time, values, bits, start, bit_time, delays):
    """Vertical eye opening of a record whose bits begin at start, at the best of the given delays.

    The delay and sign at which the mean one and the mean zero lie furthest apart align the
    record with its bits. Within half a bit of that delay the sampling instant with the widest
    inner opening is taken, and the share is that opening over the full swing at the same
    instant. A closed eye gives a share below zero.
    """
    bits   = _bits(bits)
    delays = _array(delays, "delays", vector=True)
    ones   = bits == 1
    if ones.all() or not ones.any():
        raise MeasureError("bits: both ones and zeros are needed")
    table = np.array([bit_levels(time, values, start, bit_time, bits.size, delay) for delay in delays])

    # alignment and sign
    separation = table[:, ones].mean(axis=1) - table[:, ~ones].mean(axis=1)
    aligned    = int(np.argmax(np.abs(separation)))
    if separation[aligned] == 0.0:
        raise MeasureError("ones and zeros give the same mean level at every delay")
    sign = 1 if separation[aligned] > 0.0 else -1

    # best phase
    signed  = sign * table
    inner   = signed[:, ones].min(axis=1) - signed[:, ~ones].max(axis=1)
    outer   = signed[:, ones].max(axis=1) - signed[:, ~ones].min(axis=1)
    near    = np.abs(delays - delays[aligned]) <= bit_time * (0.5 + BAND_RTOL)
    best    = int(np.argmax(np.where(near, inner, -np.inf)))
    return Eye(float(inner[best] / outer[best]), float(inner[best]), float(outer[best]), float(delays[best]), sign,
               table[best])


def runs(bits, value):
    """Every run of value in bits with a different bit on each side, as (first bit, length)."""
    bits  = _bits(bits)
    edges = np.flatnonzero(np.diff(bits)) + 1
    found = []
    for first, after in zip(edges[:-1], edges[1:]):
        if bits[first] == value:
            found.append((int(first), int(after - first)))
    return found


def run_sag(levels, first, length):
    """Fall of a run's level from its first bit to its last, as a share of its step from the bit before.

    The share keeps its sign for a run of either polarity, so a run that droops towards the
    bit before gives a positive share and one that keeps rising a negative one.
    """
    levels = _array(levels, "levels", vector=True)
    for number, name in ((first, "first"), (length, "length")):
        if isinstance(number, bool) or not isinstance(number, numbers.Integral):
            raise MeasureError(f"{name}: {number!r} is not a whole number")
    if first < 1 or length < 1 or first + length > levels.size:
        raise MeasureError(f"a run of {length} from bit {first} needs a bit before it and lies outside "
                           f"the {levels.size} bits")
    step = levels[first] - levels[first - 1]
    if step == 0.0:
        raise MeasureError(f"the run from bit {first} starts without a step")
    return float((levels[first] - levels[first + length - 1]) / step)


def worst_sag(levels, bits, value):
    """Largest sag over the longest runs of value, with their length in bits."""
    levels = _array(levels, "levels", vector=True)
    bits   = _bits(bits)
    if bits.size != levels.size:
        raise MeasureError(f"{bits.size} bits for {levels.size} levels")
    found = runs(bits, value)
    if not found:
        raise MeasureError(f"no run of {value} with a bit on each side")
    longest = max(length for _first, length in found)
    return max(run_sag(levels, first, length) for first, length in found if length == longest), longest


def period_change(levels, bits, period):
    """Change of the mean one and of the mean zero from one pattern period to the next, the larger.

    The means average out the change at single bits, while a drifting baseline moves both
    and a settling gain moves them apart.
    """
    levels = _array(levels, "levels", vector=True)
    bits   = _bits(bits)
    if bits.size != levels.size:
        raise MeasureError(f"{bits.size} bits for {levels.size} levels")
    if isinstance(period, bool) or not isinstance(period, numbers.Integral) or not 1 <= period <= levels.size // 2:
        raise MeasureError(f"period: {period!r} bits, not two periods within the {levels.size} levels")
    if np.any(bits[period:] != bits[:-period]):
        raise MeasureError(f"bits: the pattern does not repeat after {period} bits")
    change = levels[period:] - levels[:-period]
    ones = bits[period:] == 1
    if ones.all() or not ones.any():
        raise MeasureError("bits: both ones and zeros are needed")
    return float(max(abs(change[ones].mean()), abs(change[~ones].mean())))
