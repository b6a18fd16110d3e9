"""Figures of the specification from ngspice sweeps, transients and wrdata files."""

import math
import numbers
from pathlib import Path

import numpy as np

EDGE_DB = 3.0
REJECTION_SPAN = (1e6, 1e9)
REJECTION_POINTS_PER_DECADE = 20
EARLY_WINDOW = (5e-9, 15e-9)
LATE_WINDOW = (55e-9, 65e-9)
DECAY_POINTS = 2000
TONE_POINTS = 4096
TONE_POINTS_PER_PERIOD = 20
TONE_PERIODS = 10
FLAT = 1e-12

# Sweep ends and the last time point from ngspice can be off by rounding, so span checks allow
# this relative slack
SLACK = 1e-9


class MeasurementError(ValueError):
    pass


# Input checks

def _vector(name, values, complex_ok=False):
    try:
        array = np.asarray(values)
    except Exception as exc:
        raise MeasurementError(f"{name}: not an array ({exc})") from exc
    if array.ndim != 1:
        raise MeasurementError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name}: empty")
    if array.dtype.kind not in "iufc":
        raise MeasurementError(f"{name}: not numeric (dtype {array.dtype})")

    # The AC scale of ngspice is complex with a zero imaginary part
    if np.iscomplexobj(array) and not complex_ok:
        if np.any(array.imag != 0):
            raise MeasurementError(f"{name}: complex values where real ones are expected")
        array = array.real
    array = array.astype(complex if complex_ok else float)

    if not np.all(np.isfinite(array)):
        index = int(np.flatnonzero(~np.isfinite(array))[0])
        raise MeasurementError(f"{name}: non-finite value at index {index}")
    return array


def _scalar(name, value):
    if isinstance(value, (str, bytes)):
        raise MeasurementError(f"{name}: not a number ({value!r})")
    try:
        number = float(value)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name}: not a number ({value!r})") from exc
    if not math.isfinite(number):
        raise MeasurementError(f"{name}: non-finite ({number})")
    return number


def _same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise MeasurementError(f"mismatched lengths: {lengths}")


def _increasing(name, array):
    steps = np.diff(array)
    if np.any(steps <= 0):
        index = int(np.flatnonzero(steps <= 0)[0])
        raise MeasurementError(f"{name}: not strictly increasing at index {index + 1}")


def _sweep(freq, h, minimum=3):
    freq = _vector("freq", freq)
    h = _vector("h", h, complex_ok=True)
    _same_length(freq=freq, h=h)
    if len(freq) < minimum:
        raise MeasurementError(f"sweep has {len(freq)} points, needs at least {minimum}")
    if freq[0] <= 0:
        raise MeasurementError(f"freq: must be positive, starts at {freq[0]} Hz")
    _increasing("freq", freq)
    return freq, h


def _db(h):
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        index = int(np.flatnonzero(magnitude == 0)[0])
        raise MeasurementError(f"h: zero magnitude at index {index}, gain in dB is not finite")
    return 20 * np.log10(magnitude)


def _waveform(t, v, minimum=2):
    t = _vector("t", t)
    v = _vector("v", v)
    _same_length(t=t, v=v)
    if len(t) < minimum:
        raise MeasurementError(f"waveform has {len(t)} points, needs at least {minimum}")
    _increasing("t", t)
    return t, v


def _inside(t, start, stop, label):
    slack = SLACK * max(abs(start), abs(stop), stop - start)
    if start < t[0] - slack or stop > t[-1] + slack:
        raise MeasurementError(
            f"{label} window {start:.6g}..{stop:.6g} s is not inside the data ({t[0]:.6g}..{t[-1]:.6g} s)")


def _resample(t, v, start, stop, points):
    grid = np.linspace(start, stop, points)
    return grid, np.interp(grid, t, v)


# Frequency response

def _peak_index(freq, gain):
    index = int(np.argmax(gain))
    if index == 0 or index == len(gain) - 1:
        raise MeasurementError(f"peak at {freq[index]:.6g} Hz is at the end of the sweep, not inside it")
    return index


def _vertex(freq, gain, index):
    # Parabola through three points in (log10 f, dB), centred on the middle point
    x = np.log10(freq[index - 1:index + 2]) - math.log10(freq[index])
    y = gain[index - 1:index + 2]
    a, b, c = np.polyfit(x, y, 2)
    if not a < 0:
        raise MeasurementError(f"flat peak at {freq[index]:.6g} Hz, the vertex is undefined")
    x_peak = -b / (2 * a)
    return float(freq[index] * 10 ** x_peak), float(c - b * b / (4 * a))


def peak(freq, h):
    """Refined peak of |h|: (frequency in Hz, gain in dB)."""
    freq, h = _sweep(freq, h)
    gain = _db(h)
    return _vertex(freq, gain, _peak_index(freq, gain))


def _edges(freq, gain):
    index = _peak_index(freq, gain)
    _, top = _vertex(freq, gain, index)
    level = top - EDGE_DB

    def crossing(k_inner, k_outer):
        g0, g1 = gain[k_inner], gain[k_outer]
        f0, f1 = freq[k_inner], freq[k_outer]
        return float(f0 + (level - g0) / (g1 - g0) * (f1 - f0))

    below = np.flatnonzero(gain[:index] <= level)
    if below.size == 0:
        raise MeasurementError(f"lower -{EDGE_DB:g} dB edge lies below the sweep start {freq[0]:.6g} Hz")
    k = int(below[-1])
    f_low = crossing(k + 1, k)

    above = np.flatnonzero(gain[index + 1:] <= level)
    if above.size == 0:
        raise MeasurementError(f"upper -{EDGE_DB:g} dB edge lies above the sweep stop {freq[-1]:.6g} Hz")
    k = index + 1 + int(above[0])
    f_high = crossing(k - 1, k)
    return f_low, f_high


def band_edges(freq, h):
    """Frequencies (f_low, f_high) where the gain is EDGE_DB below the refined peak."""
    freq, h = _sweep(freq, h)
    return _edges(freq, _db(h))


def bandwidth(freq, h):
    """f_high - f_low in Hz, or 0.0 when the phase rises through the band (unstable tank)."""
    freq, h = _sweep(freq, h)
    f_low, f_high = _edges(freq, _db(h))

    # A tank with net negative loss has the magnitude of a stable one. Only the sense of
    # the phase through the band tells them apart, so we report no bandwidth for it.
    phase = np.unwrap(np.angle(h))
    phase_low, phase_high = np.interp([f_low, f_high], freq, phase)
    if phase_high > phase_low:
        return 0.0
    return f_high - f_low


def rejection_db(freq, h):
    """Supply rejection in dB: the least of -20 log10 |h| over 1 MHz..1 GHz."""
    freq, h = _sweep(freq, h, minimum=2)
    start, stop = REJECTION_SPAN
    if freq[0] > start * (1 + SLACK) or freq[-1] < stop * (1 - SLACK):
        raise MeasurementError(
            f"sweep {freq[0]:.6g}..{freq[-1]:.6g} Hz does not cover {start:.6g}..{stop:.6g} Hz")

    inside = (freq >= start * (1 - SLACK)) & (freq <= stop * (1 + SLACK))
    decades = np.log10(freq[inside])
    gaps = np.diff(np.concatenate(([math.log10(start)], decades, [math.log10(stop)])))
    largest = float(np.max(gaps))
    if largest > (1 + 1e-6) / REJECTION_POINTS_PER_DECADE:
        raise MeasurementError(
            f"sweep has a gap of {largest:.4f} decade inside {start:.6g}..{stop:.6g} Hz, "
            f"needs at least {REJECTION_POINTS_PER_DECADE} points per decade")

    worst = float(np.max(np.abs(h[inside])))
    if worst == 0:
        raise MeasurementError("h is zero over the whole span, rejection is not finite")
    return -20 * math.log10(worst)


# Time domain

def decay(t, v, t_edge, final=None):
    """Step-response decay: peak |v - final| 55..65 ns after the edge over the peak 5..15 ns after it."""
    t, v = _waveform(t, v)
    t_edge = _scalar("t_edge", t_edge)
    windows = {}
    for label, (offset_start, offset_stop) in (("early", EARLY_WINDOW), ("late", LATE_WINDOW)):
        start, stop = t_edge + offset_start, t_edge + offset_stop
        _inside(t, start, stop, label)
        count = np.count_nonzero((t >= start) & (t <= stop))
        windows[label] = _resample(t, v, start, stop, max(DECAY_POINTS, 4 * count))[1]

    # The 10 ns late window holds about four whole cycles near 400 MHz, close enough for the mean
    if final is None:
        final = float(np.mean(windows["late"]))
    final = _scalar("final", final)

    early = float(np.max(np.abs(windows["early"] - final)))
    late = float(np.max(np.abs(windows["late"] - final)))

    # Rounding in the mean leaves a flat trace a few ulp off its final value, so we judge
    # the early response against the size of the signal rather than against exact zero.
    scale = max(abs(final), float(np.max(np.abs(windows["early"]))))
    if early <= FLAT * scale:
        raise MeasurementError("no response 5..15 ns after the edge, the decay ratio is undefined")
    return late / early


def tone_amplitude(t, v, f, t_start, t_stop):
    """Peak amplitude of the tone at f in v over [t_start, t_stop], from a Hann-windowed DFT."""
    t, v = _waveform(t, v)
    f = _scalar("f", f)
    t_start = _scalar("t_start", t_start)
    t_stop = _scalar("t_stop", t_stop)
    if f <= 0:
        raise MeasurementError(f"f: must be positive, got {f}")
    if t_stop <= t_start:
        raise MeasurementError(f"empty window {t_start:.6g}..{t_stop:.6g} s")
    _inside(t, t_start, t_stop, "tone")
    periods = (t_stop - t_start) * f
    if periods < TONE_PERIODS:
        raise MeasurementError(f"window holds {periods:.3g} periods of {f:.6g} Hz, needs {TONE_PERIODS}")

    points = max(TONE_POINTS, math.ceil(TONE_POINTS_PER_PERIOD * periods) + 1)
    grid, samples = _resample(t, v, t_start, t_stop, points)
    samples = samples - np.mean(samples)
    window = np.hanning(points)
    spectrum = np.sum(samples * window * np.exp(-2j * np.pi * f * (grid - t_start)))
    return float(2 * abs(spectrum) / np.sum(window))


# Levels

def dbm_to_vpeak(dbm, r=100.0):
    """Open-circuit peak voltage of a source of resistance r with available power dbm."""
    r = _scalar("r", r)
    if r <= 0:
        raise MeasurementError(f"r: must be positive, got {r}")
    if np.ndim(dbm) == 0:
        power = 1e-3 * 10 ** (_scalar("dbm", dbm) / 10)
        return math.sqrt(8 * r * power)
    power = 1e-3 * 10 ** (_vector("dbm", dbm) / 10)
    return np.sqrt(8 * r * power)


def gain_db(out_amplitude, source_amplitude):
    """20 log10(out / source)."""
    if np.ndim(out_amplitude) == 0 and np.ndim(source_amplitude) == 0:
        out = np.array([_scalar("out_amplitude", out_amplitude)])
        source = np.array([_scalar("source_amplitude", source_amplitude)])
        scalar = True
    else:
        out = _vector("out_amplitude", np.atleast_1d(out_amplitude))
        source = _vector("source_amplitude", np.atleast_1d(source_amplitude))
        _same_length(out_amplitude=out, source_amplitude=source)
        scalar = False
    if np.any(out <= 0) or np.any(source <= 0):
        raise MeasurementError("amplitudes must be positive to be expressed in dB")
    result = 20 * np.log10(out / source)
    return float(result[0]) if scalar else result


# Loop gain

def middlebrook(tv, ti):
    """Loop gain from the voltage- and current-injection return ratios of double injection."""
    tv = _vector("tv", tv, complex_ok=True)
    ti = _vector("ti", ti, complex_ok=True)
    _same_length(tv=tv, ti=ti)

    # R. D. Middlebrook, "Measurement of loop gain in feedback systems",
    # Int. J. Electronics, vol. 38, no. 4, pp. 485-512, 1975:
    #   T = (Tv Ti - 1) / (Tv + Ti + 2)
    # exact for any impedance ratio at the injection point.
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        index = int(np.flatnonzero(denominator == 0)[0])
        raise MeasurementError(f"Tv + Ti + 2 is zero at index {index}")
    return (tv * ti - 1) / denominator


def _first_crossover(freq, loop_gain):
    """Checked sweep, the index k of the first point with |T| under 1, and where between points
    k - 1 and k |T| falls through 1, as a fraction in (log f, log |T|)."""
    freq, loop_gain = _sweep(freq, loop_gain, minimum=2)
    magnitude = np.abs(loop_gain)
    if magnitude[0] < 1:
        raise MeasurementError(f"|T| = {magnitude[0]:.4g} < 1 at the first point, no crossover can be judged")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasurementError(f"|T| stays at or above 1 up to {freq[-1]:.6g} Hz, no crossover in the sweep")
    k = int(below[0])
    if magnitude[k] == 0:
        raise MeasurementError(f"|T| is zero at {freq[k]:.6g} Hz")
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    return freq, loop_gain, k, -y0 / (y1 - y0)


def phase_margin(freq, loop_gain):
    """Phase margin in degrees at the first frequency where |T| falls through 1."""
    # the phase is taken at the crossover point in log f
    freq, loop_gain, k, fraction = _first_crossover(freq, loop_gain)

    # Phase unwrapped from its first value, taken in (-180, 180]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    first = float(phase[0])
    start = first - 360 * math.ceil((first - 180) / 360)
    phase = phase + (start - first)

    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])

    # A loop that is unstable when opened (right-half-plane poles) lets the unwrapped phase
    # climb past 0. The margin is the distance from -180 within one turn, never above 180.
    if crossing > 0:
        crossing -= 360 * math.ceil(crossing / 360)
    return float(180 + crossing)


def crossover(freq, loop_gain):
    """Frequency in Hz where |T| first falls through 1, interpolated in (log f, log |T|)."""
    freq, _, k, fraction = _first_crossover(freq, loop_gain)
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    return float(10 ** (x0 + (x1 - x0) * fraction))


def compression_point(p_dbm, gain_db, drop=1.0):
    """Input power where the gain has fallen drop dB below its small-signal value gain_db[0]."""
    p_dbm = _vector("p_dbm", p_dbm)
    gain = _vector("gain_db", gain_db)
    _same_length(p_dbm=p_dbm, gain_db=gain)
    drop = _scalar("drop", drop)
    if drop <= 0:
        raise MeasurementError(f"drop: must be positive, got {drop}")
    if len(p_dbm) < 2:
        raise MeasurementError("compression needs at least two power points")
    _increasing("p_dbm", p_dbm)

    level = gain[0] - drop
    below = np.flatnonzero(gain <= level)
    if below.size == 0:
        raise MeasurementError(
            f"gain never falls {drop:g} dB below {gain[0]:.4g} dB up to {p_dbm[-1]:.4g} dBm")
    k = int(below[0])
    g0, g1 = gain[k - 1], gain[k]
    return float(p_dbm[k - 1] + (level - g0) / (g1 - g0) * (p_dbm[k] - p_dbm[k - 1]))


# ngspice files

def _number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def read_wrdata(path, vectors, complex=False):
    """Read a wrdata file: (x, [y per vector]), y complex when complex=True (columns x, re, im)."""
    if isinstance(vectors, bool) or not isinstance(vectors, numbers.Integral) or vectors < 1:
        raise MeasurementError(f"vectors: must be a positive integer, got {vectors!r}")
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"missing ngspice data file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]

    # Header of vector names, written when wr_vecnames is set
    if lines and not any(_number(word) for word in lines[0]):
        lines = lines[1:]
    if not lines:
        raise MeasurementError(f"{path}: no data")

    width = 3 if complex else 2
    columns = width * vectors
    for number, words in enumerate(lines, start=1):
        if len(words) != columns:
            raise MeasurementError(f"{path}: row {number} has {len(words)} columns, expected {columns}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as exc:
        raise MeasurementError(f"{path}: unreadable number ({exc})") from exc
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0]) + 1
        raise MeasurementError(f"{path}: non-finite value in row {row}")

    x = data[:, 0]
    ys = []
    for index in range(vectors):
        block = data[:, width * index:width * (index + 1)]
        if not np.array_equal(block[:, 0], x):
            raise MeasurementError(f"{path}: vector {index + 1} has its own scale, unlike the first")
        ys.append(block[:, 1] + 1j * block[:, 2] if complex else block[:, 1].copy())
    return x.copy(), ys
