import math
from pathlib import Path

import numpy as np
import pytest

from danaif import measure
from danaif.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
F0 = 400e6


def band_pass(freq, f0=F0, q=10.0):
    s = 2j * np.pi * np.asarray(freq)
    w0 = 2 * np.pi * f0
    return (s * w0 / q) / (s * s + s * w0 / q + w0 * w0)


def log_sweep(start, stop, per_decade):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), round(decades * per_decade) + 1)


def poles(freq, dc_gain, *corners):
    s = 2j * np.pi * np.asarray(freq)
    response = dc_gain * np.ones_like(s)
    for corner in corners:
        response = response / (1 + s / corner)
    return response


def exact_margin(dc_gain, *corners):
    # |T| is monotonic, so we bisect for the crossover in log w
    def magnitude(w):
        return dc_gain / math.prod(math.hypot(1, w / p) for p in corners)

    low, high = 1.0, 1e15
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    return 180 - sum(math.degrees(math.atan(crossover / p)) for p in corners)


def jittered_time(stop, shortest, longest, seed=1):
    steps = np.random.default_rng(seed).uniform(shortest, longest, int(stop / shortest) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(t[t < stop], stop)


# Peak and band edges

SWEEP = log_sweep(100e6, 1e9, 200)


def test_peak_of_second_order_band_pass():
    f_peak, gain = measure.peak(SWEEP, band_pass(SWEEP))
    assert f_peak == pytest.approx(F0, rel=1e-3)
    assert gain == pytest.approx(0.0, abs=0.01)


def test_peak_follows_the_response():
    f_peak, gain = measure.peak(SWEEP, 2.0 * band_pass(SWEEP, f0=300e6))
    assert f_peak == pytest.approx(300e6, rel=1e-3)
    assert gain == pytest.approx(20 * math.log10(2), abs=0.01)


def test_peak_at_sweep_end_raises():
    with pytest.raises(MeasurementError, match="end of the sweep"):
        measure.peak(SWEEP, 1 / (1 + 1j * SWEEP / 1e6))
    with pytest.raises(MeasurementError, match="end of the sweep"):
        measure.peak(SWEEP, band_pass(SWEEP, f0=2e9))


def test_band_edges_of_second_order_band_pass():
    f_low, f_high = measure.band_edges(SWEEP, band_pass(SWEEP))
    assert f_low < F0 < f_high
    assert f_low * f_high == pytest.approx(F0 ** 2, rel=0.01)

    # Exact edges 3.0 dB down: Q (x - 1/x) = +-u with x = f / f0
    half = math.sqrt(10 ** 0.3 - 1) / (2 * 10)
    assert f_low == pytest.approx(F0 * (math.sqrt(1 + half ** 2) - half), rel=5e-4)
    assert f_high == pytest.approx(F0 * (math.sqrt(1 + half ** 2) + half), rel=5e-4)


def test_band_edge_outside_sweep_raises():
    sweep = log_sweep(390e6, 1e9, 200)
    with pytest.raises(MeasurementError, match="lower"):
        measure.band_edges(sweep, band_pass(sweep))
    sweep = log_sweep(100e6, 410e6, 200)
    with pytest.raises(MeasurementError, match="upper"):
        measure.band_edges(sweep, band_pass(sweep))


def test_bandwidth_of_stable_tank():
    width = measure.bandwidth(SWEEP, band_pass(SWEEP))
    assert width == pytest.approx(F0 / 10, rel=5e-3)
    assert width == pytest.approx(F0 / 10 * math.sqrt(10 ** 0.3 - 1), rel=1e-3)


def test_bandwidth_follows_q():
    assert measure.bandwidth(SWEEP, band_pass(SWEEP, q=5)) == pytest.approx(F0 / 5, rel=5e-3)


def test_complex_scale_from_ngspice():
    assert measure.peak(SWEEP + 0j, band_pass(SWEEP)) == measure.peak(SWEEP, band_pass(SWEEP))
    with pytest.raises(MeasurementError, match="complex"):
        measure.peak(SWEEP + 1j, band_pass(SWEEP))


def test_unstable_tank_has_no_bandwidth():
    stable = band_pass(SWEEP, q=10)
    unstable = band_pass(SWEEP, q=-10)
    assert np.allclose(np.abs(stable), np.abs(unstable))
    assert measure.band_edges(SWEEP, unstable) == pytest.approx(measure.band_edges(SWEEP, stable))
    assert measure.bandwidth(SWEEP, unstable) == 0.0
    assert measure.bandwidth(SWEEP, stable) > 0.0


# Supply rejection

REJECTION_SWEEP = log_sweep(1e6, 1e9, 20)


def test_flat_rejection():
    h = np.full(len(REJECTION_SWEEP), 0.01 + 0j)
    assert measure.rejection_db(REJECTION_SWEEP, h) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [(0.1, 0.05), (0.05, 0.1)])
def test_rejection_takes_the_least(low, high):
    h = np.full(len(REJECTION_SWEEP), 0.01 + 0j)
    h[np.argmin(np.abs(REJECTION_SWEEP - 2e6))] = low
    h[np.argmin(np.abs(REJECTION_SWEEP - 500e6))] = high
    assert measure.rejection_db(REJECTION_SWEEP, h) == pytest.approx(20.0, abs=1e-9)


def test_rejection_ignores_points_outside_span():
    sweep = log_sweep(1e5, 1e10, 20)
    h = np.full(len(sweep), 0.01 + 0j)
    h[0] = 1.0
    h[-1] = 1.0
    assert measure.rejection_db(sweep, h) == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("sweep", [
    log_sweep(1e6, 500e6, 20),
    log_sweep(2e6, 1e9, 20),
    log_sweep(1e6, 1e9, 10),
])
def test_rejection_sweep_too_short_or_sparse_raises(sweep):
    with pytest.raises(MeasurementError):
        measure.rejection_db(sweep, np.full(len(sweep), 0.01 + 0j))


def test_rejection_sweep_with_a_gap_raises():
    sweep = np.delete(REJECTION_SWEEP, 30)
    with pytest.raises(MeasurementError, match="points per decade"):
        measure.rejection_db(sweep, np.full(len(sweep), 0.01 + 0j))


# Step decay

EDGE = 10e-9
STEP_TIME = jittered_time(90e-9, 5e-12, 15e-12)


def ringing(t, tau, f=400e6, amplitude=0.2):
    elapsed = np.clip(t - EDGE, 0, None)
    return amplitude * np.exp(-elapsed / tau) * np.sin(2 * np.pi * f * elapsed)


def window_peak_ratio(tau, f=400e6):
    early = np.linspace(EDGE + 5e-9, EDGE + 15e-9, 400001)
    late = np.linspace(EDGE + 55e-9, EDGE + 65e-9, 400001)
    return np.max(np.abs(ringing(late, tau, f))) / np.max(np.abs(ringing(early, tau, f)))


def test_decay_of_damped_sine():
    expected = window_peak_ratio(20e-9)
    # 50 ns is 20 whole periods at 400 MHz, so the envelope alone sets the ratio
    assert expected == pytest.approx(math.exp(-2.5), rel=1e-6)
    v = ringing(STEP_TIME, 20e-9)
    assert measure.decay(STEP_TIME, v, EDGE, final=0.0) == pytest.approx(expected, rel=0.01)
    assert measure.decay(STEP_TIME, v, EDGE) == pytest.approx(expected, rel=0.03)


def test_decay_off_grid_frequency():
    expected = window_peak_ratio(30e-9, f=401.5e6)
    v = ringing(STEP_TIME, 30e-9, f=401.5e6)
    assert measure.decay(STEP_TIME, v, EDGE, final=0.0) == pytest.approx(expected, rel=0.01)


def test_decay_of_growing_sine():
    v = ringing(STEP_TIME, -40e-9)
    assert measure.decay(STEP_TIME, v, EDGE) > 1.0


def test_decay_ignores_offset():
    v = ringing(STEP_TIME, 20e-9)
    reference = measure.decay(STEP_TIME, v, EDGE)
    assert measure.decay(STEP_TIME, v + 0.7, EDGE) == pytest.approx(reference, rel=1e-9)
    assert measure.decay(STEP_TIME, v + 0.7, EDGE, final=0.7) == pytest.approx(
        measure.decay(STEP_TIME, v, EDGE, final=0.0), rel=1e-9)


def test_decay_of_step_settling_to_final_value():
    elapsed = np.clip(STEP_TIME - EDGE, 0, None)
    v = 0.9 + 0.3 * (1 - np.exp(-elapsed / 20e-9) * np.cos(2 * np.pi * 400e6 * elapsed))
    assert measure.decay(STEP_TIME, v, EDGE, final=1.2) == pytest.approx(math.exp(-2.5), rel=0.01)
    assert measure.decay(STEP_TIME, v, EDGE) == pytest.approx(math.exp(-2.5), rel=0.03)


def test_decay_window_outside_data_raises():
    t = STEP_TIME[STEP_TIME <= EDGE + 60e-9]
    with pytest.raises(MeasurementError, match="late"):
        measure.decay(t, ringing(t, 20e-9), EDGE)
    with pytest.raises(MeasurementError, match="early"):
        measure.decay(STEP_TIME, ringing(STEP_TIME, 20e-9), -7e-9)


def test_decay_without_response_raises():
    with pytest.raises(MeasurementError, match="no response"):
        measure.decay(STEP_TIME, np.full(len(STEP_TIME), 0.9), EDGE)


# Tone amplitude

TONE_TIME = jittered_time(400e-9, 5e-12, 25e-12, seed=2)
TONES = (0.05 + 0.3 * np.sin(2 * np.pi * 401.5e6 * TONE_TIME + 0.4)
         + 0.01 * np.sin(2 * np.pi * 300e6 * TONE_TIME + 1.1))


@pytest.mark.parametrize("f, amplitude", [(401.5e6, 0.3), (300e6, 0.01)])
def test_tone_amplitude_of_two_tones(f, amplitude):
    found = measure.tone_amplitude(TONE_TIME, TONES, f, 0.0, 400e-9)
    assert found == pytest.approx(amplitude, rel=0.01)


def test_tone_amplitude_in_later_window():
    found = measure.tone_amplitude(TONE_TIME, TONES, 300e6, 150e-9, 390e-9)
    assert found == pytest.approx(0.01, rel=0.01)


def test_tone_amplitude_needs_ten_periods():
    with pytest.raises(MeasurementError, match="periods"):
        measure.tone_amplitude(TONE_TIME, TONES, 401.5e6, 0.0, 20e-9)


def test_tone_window_outside_data_raises():
    with pytest.raises(MeasurementError, match="not inside"):
        measure.tone_amplitude(TONE_TIME, TONES, 401.5e6, 100e-9, 450e-9)


# Levels

def test_dbm_to_vpeak():
    # -60 dBm available from 100 ohm: 632.5 uV rms open circuit, 894.4 uV peak
    vpeak = measure.dbm_to_vpeak(-60)
    assert vpeak == pytest.approx(894.43e-6, rel=1e-3)
    assert vpeak / math.sqrt(2) == pytest.approx(632.46e-6, rel=1e-3)
    assert measure.dbm_to_vpeak(-60, r=50.0) == pytest.approx(632.46e-6, rel=1e-3)
    assert measure.dbm_to_vpeak(-40) == pytest.approx(10 * vpeak, rel=1e-9)
    assert np.allclose(measure.dbm_to_vpeak(np.array([-60.0, -40.0])), [vpeak, 10 * vpeak])


def test_gain_db_sign():
    assert measure.gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)
    assert measure.gain_db(1.0, 2.0) == pytest.approx(-6.0206, abs=1e-4)
    assert np.allclose(measure.gain_db(np.array([10.0, 0.1]), np.array([1.0, 1.0])), [20.0, -20.0])
    with pytest.raises(MeasurementError):
        measure.gain_db(0.0, 1.0)


# Loop gain

def test_middlebrook_recovers_loop_gain_for_any_impedance_ratio():
    freq = log_sweep(1e3, 1e9, 20)
    loop = poles(freq, 1e4, 2 * np.pi * 1e3, 2 * np.pi * 7e6)
    # Tv = T (1 + a) + a and Ti = T (1 + 1/a) + 1/a, with a = Z_source / Z_load at the break
    for ratio in (1e-6, 0.3, 1.0, 5.0, 2 - 1.5j):
        tv = loop * (1 + ratio) + ratio
        ti = loop * (1 + 1 / ratio) + 1 / ratio
        assert np.allclose(measure.middlebrook(tv, ti), loop, rtol=1e-9, atol=0)


def test_middlebrook_ideal_break():
    freq = log_sweep(1e3, 1e9, 20)
    loop = poles(freq, 1e4, 2 * np.pi * 1e3, 2 * np.pi * 7e6)
    result = measure.middlebrook(loop, np.full(len(loop), 1e15 + 0j))
    assert np.allclose(result, loop, rtol=1e-9, atol=0)


def forty_five_degree_pole():
    # For 180 - atan(u) - atan(v) = 45 with u = wc/p1, v = wc/p2: v = (u + 1)/(u - 1), and
    # |T(wc)| = 1 gives 2 (1 + u^2)^2 = 1e8 (u - 1)^2
    roots = np.roots(np.polysub(2 * np.polymul([1, 0, 1], [1, 0, 1]), 1e8 * np.array([1, -2, 1])))
    u = max(root.real for root in roots if abs(root.imag) < 1e-9 and root.real > 1)
    p1 = 2 * np.pi * 1e3
    crossover = u * p1
    return crossover / ((u + 1) / (u - 1))


def test_phase_margin_of_two_pole_loop():
    p1 = 2 * np.pi * 1e3
    p2 = forty_five_degree_pole()
    assert exact_margin(1e4, p1, p2) == pytest.approx(45.0, abs=1e-6)
    freq = log_sweep(10, 1e9, 200)
    assert measure.phase_margin(freq, poles(freq, 1e4, p1, p2)) == pytest.approx(45.0, abs=0.05)


@pytest.mark.parametrize("dc_gain, corners", [
    (1e3, (2 * np.pi * 1e5, 2 * np.pi * 50e6, 2 * np.pi * 300e6)),
    (1e4, (2 * np.pi * 1e3, 2 * np.pi * 2e6, 2 * np.pi * 20e6)),
    (30.0, (2 * np.pi * 1e6, 2 * np.pi * 1e6, 2 * np.pi * 1e6)),
])
def test_phase_margin_of_three_pole_loops(dc_gain, corners):
    freq = log_sweep(10, 1e10, 200)
    expected = exact_margin(dc_gain, *corners)
    assert measure.phase_margin(freq, poles(freq, dc_gain, *corners)) == pytest.approx(expected, abs=0.05)


def test_phase_margin_below_minus_180():
    # Three coincident poles with a gain of 30 cross over past -180 degrees
    corner = 2 * np.pi * 1e6
    expected = exact_margin(30.0, corner, corner, corner)
    assert expected < 0
    freq = log_sweep(10, 1e10, 200)
    assert measure.phase_margin(freq, poles(freq, 30.0, corner, corner, corner)) == pytest.approx(
        expected, abs=0.05)


def test_phase_margin_takes_first_crossover():
    freq = log_sweep(1e3, 1e9, 50)
    decades = np.log10(freq / 1e3)
    # |T| falls through 1 at 10 kHz, rises back to 100 and falls through 1 again near 32 MHz
    level = np.where(decades <= 2, 1 - decades, np.where(decades <= 3.5, 2 * decades - 5, 9 - 2 * decades))
    phase = -60 - 20 * decades
    loop = 10 ** level * np.exp(1j * np.radians(phase))
    assert measure.phase_margin(freq, loop) == pytest.approx(180 - 80, abs=1e-6)
    assert measure.phase_margin(freq[freq > 1e6], loop[freq > 1e6]) == pytest.approx(180 - 150, abs=1e-6)


def test_phase_margin_of_loop_unstable_when_opened():
    # Two right-half-plane poles lift the phase by 180 degrees above the stable loop's,
    # which must read as the same distance from -180, not as 180 more
    freq = log_sweep(10, 1e9, 100)
    p1, p2 = 2 * np.pi * 1e3, forty_five_degree_pole()
    stable = poles(freq, 1e4, p1, p2)
    s = 2j * np.pi * freq
    rhp = 2 * np.pi * 1e2
    lifted = stable * ((1 + s / rhp) / (1 - s / rhp)) ** 2
    assert measure.phase_margin(freq, stable) == pytest.approx(45.0, abs=0.05)
    assert measure.phase_margin(freq, lifted) == pytest.approx(45.0, abs=0.1)


def test_phase_margin_keeps_a_late_crossover_negative():
    # Seven coincident poles with a gain of 1e4 cross over at about -437 degrees, past a
    # whole turn: the margin must stay near -257, never wrap to a positive value
    corner = 2 * np.pi * 1e6
    freq = log_sweep(10, 1e10, 400)
    x = math.sqrt(1e4 ** (2 / 7) - 1)
    expected = 180 - 7 * math.degrees(math.atan(x))
    assert expected < -180
    margin = measure.phase_margin(freq, poles(freq, 1e4, *[corner] * 7))
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_without_crossover_raises():
    freq = log_sweep(10, 1e6, 20)
    with pytest.raises(MeasurementError, match="no crossover"):
        measure.phase_margin(freq, poles(freq, 1e4, 2 * np.pi * 1e9))
    with pytest.raises(MeasurementError, match="first point"):
        measure.phase_margin(freq, poles(freq, 0.5, 2 * np.pi * 1e3))


# Compression

def test_compression_point():
    power = np.arange(-40.0, 0.1, 3.0)
    gain = np.where(power < -20, 10.0, 10.0 - 0.25 * (power + 20))
    assert measure.compression_point(power, gain) == pytest.approx(-16.0, abs=1e-9)
    assert measure.compression_point(power, gain, drop=3.0) == pytest.approx(-8.0, abs=1e-9)


def test_compression_never_reached_raises():
    power = np.arange(-40.0, 0.1, 3.0)
    with pytest.raises(MeasurementError, match="never falls"):
        measure.compression_point(power, 10.0 - 0.01 * (power + 40))


def test_compression_unsorted_raises():
    power = np.array([-40.0, -30.0, -35.0, -20.0])
    with pytest.raises(MeasurementError, match="increasing"):
        measure.compression_point(power, np.array([10.0, 10.0, 9.0, 8.0]))


# wrdata files

def test_read_complex_wrdata():
    freq, (out, source) = measure.read_wrdata(CASES / "ac_rc.dat", 2, complex=True)
    assert len(freq) == 16
    assert freq[0] == 1e4 and freq[-1] == 1e7
    assert np.allclose(out, 1 / (1 + 2j * np.pi * freq * 1e3 * 1e-9), rtol=1e-6, atol=0)
    assert np.all(source == 1.0)


def test_read_real_wrdata():
    t, (v,) = measure.read_wrdata(CASES / "tran_rc.dat", 1)
    assert len(t) == len(v) == 75
    assert np.all(np.diff(t) > 0)
    late = t > 0.5e-6
    assert np.allclose(v[late], 1 - np.exp(-(t[late] - 0.2005e-6) / 1e-6), atol=2e-3)


def test_wrdata_wrong_column_count_raises():
    with pytest.raises(MeasurementError, match="columns"):
        measure.read_wrdata(CASES / "ac_rc.dat", 2)
    with pytest.raises(MeasurementError, match="columns"):
        measure.read_wrdata(CASES / "tran_rc.dat", 1, complex=True)


def test_wrdata_scales_must_agree(tmp_path):
    path = tmp_path / "scales.dat"
    path.write_text(" 1.0 2.0 1.0 3.0\n 2.0 2.5 2.1 3.5\n")
    with pytest.raises(MeasurementError, match="scale"):
        measure.read_wrdata(path, 2)


# Bad input to every function

SIX = np.array([1e8, 2e8, 3e8, 4e8, 5e8, 6e8])
RESPONSE = np.array([0.1, 0.5, 0.9, 1.0, 0.4, 0.1], dtype=complex)
WAVE_TIME = np.linspace(0, 100e-9, 2001)
WAVE = ringing(WAVE_TIME, 20e-9)

# function, arguments, positions of the arrays among them
CALLS = {
    "peak": (measure.peak, (SIX, RESPONSE), (0, 1)),
    "band_edges": (measure.band_edges, (SIX, RESPONSE), (0, 1)),
    "bandwidth": (measure.bandwidth, (SIX, RESPONSE), (0, 1)),
    "rejection_db": (measure.rejection_db, (REJECTION_SWEEP, np.full(len(REJECTION_SWEEP), 0.01 + 0j)),
                     (0, 1)),
    "decay": (measure.decay, (WAVE_TIME, WAVE, EDGE), (0, 1)),
    "tone_amplitude": (measure.tone_amplitude, (WAVE_TIME, WAVE, 400e6, 20e-9, 90e-9), (0, 1)),
    "dbm_to_vpeak": (measure.dbm_to_vpeak, (np.array([-60.0, -50.0]),), (0,)),
    "gain_db": (measure.gain_db, (np.array([1.0, 2.0]), np.array([1.0, 1.0])), (0, 1)),
    "middlebrook": (measure.middlebrook, (RESPONSE * 10, RESPONSE * 20), (0, 1)),
    "phase_margin": (measure.phase_margin, (SIX, np.array([5, 4, 3, 2, 0.5, 0.2]) * np.exp(-1j * SIX / 3e8)),
                     (0, 1)),
    "compression_point": (measure.compression_point, (np.arange(6.0), np.array([9.0, 9, 8.5, 8, 7, 6])),
                          (0, 1)),
}


@pytest.mark.parametrize("name", sorted(CALLS))
def test_good_arguments_pass(name):
    function, arguments, _ = CALLS[name]
    function(*arguments)


def spoil(arguments, positions, fault):
    arguments = list(arguments)
    if fault == "empty":
        for position in positions:
            arguments[position] = np.array([], dtype=np.asarray(arguments[position]).dtype)
    elif fault == "nan":
        array = np.array(arguments[positions[-1]])
        array[len(array) // 2] = np.nan
        arguments[positions[-1]] = array
    elif fault == "inf":
        array = np.array(arguments[positions[0]])
        array[1] = np.inf
        arguments[positions[0]] = array
    elif fault == "mismatch":
        arguments[positions[-1]] = arguments[positions[-1]][:-1]
    elif fault == "reversed":
        for position in positions:
            arguments[position] = np.asarray(arguments[position])[::-1]
    elif fault == "nested":
        arguments[positions[0]] = np.vstack([arguments[positions[0]]] * 2)
    elif fault == "text":
        arguments[positions[0]] = ["a"] * len(arguments[positions[0]])
    return arguments


FAULTS = ["empty", "nan", "inf", "mismatch", "reversed", "nested", "text"]
UNORDERED = ("dbm_to_vpeak", "gain_db", "middlebrook")


@pytest.mark.parametrize("name, fault", [
    (name, fault) for name in sorted(CALLS) for fault in FAULTS
    if not (fault == "mismatch" and len(CALLS[name][2]) < 2) and not (fault == "reversed" and name in UNORDERED)
])
def test_bad_arguments_raise(name, fault):
    function, arguments, positions = CALLS[name]
    with pytest.raises(MeasurementError):
        function(*spoil(arguments, positions, fault))


@pytest.mark.parametrize("call", [
    lambda: measure.decay(WAVE_TIME, WAVE, float("nan")),
    lambda: measure.decay(WAVE_TIME, WAVE, EDGE, final=float("nan")),
    lambda: measure.tone_amplitude(WAVE_TIME, WAVE, float("nan"), 20e-9, 90e-9),
    lambda: measure.tone_amplitude(WAVE_TIME, WAVE, 400e6, 90e-9, 20e-9),
    lambda: measure.dbm_to_vpeak(float("nan")),
    lambda: measure.dbm_to_vpeak("-60"),
    lambda: measure.dbm_to_vpeak(-60, r=0.0),
    lambda: measure.gain_db(float("inf"), 1.0),
    lambda: measure.gain_db(np.array([1.0, 2.0]), np.array([1.0])),
    lambda: measure.compression_point(np.arange(6.0), np.arange(6.0), drop=float("nan")),
    lambda: measure.peak(-SIX, RESPONSE),
    lambda: measure.peak(SIX, np.zeros(6)),
], ids=["t_edge", "final", "f", "window", "dbm", "dbm_text", "r", "gain_inf", "gain_mismatch", "drop", "negative_freq",
        "zero_response"])
def test_bad_scalars_raise(call):
    with pytest.raises(MeasurementError):
        call()


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        measure.read_wrdata(tmp_path / "absent.dat", 1)


@pytest.mark.parametrize("text", ["", "\n  \n", " frequency v(b) v(b)\n"], ids=["empty", "blank", "header_only"])
def test_wrdata_empty_file_raises(tmp_path, text):
    path = tmp_path / "empty.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="no data"):
        measure.read_wrdata(path, 1, complex=True)


@pytest.mark.parametrize("text", [
    " 1.0 2.0\n 2.0 nan\n",
    " 1.0 2.0\n 2.0 inf\n",
    " 1.0 2.0\n 2.0\n",
    " 1.0 2.0\n 2.0 two\n",
    " 1.0 two\n 2.0 3.0\n",
], ids=["nan", "inf", "short_row", "word", "word_in_first_row"])
def test_wrdata_bad_rows_raise(tmp_path, text):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, 1)


def test_wrdata_vector_count_must_be_positive():
    with pytest.raises(MeasurementError):
        measure.read_wrdata(CASES / "tran_rc.dat", 0)


# Loop crossover

def test_crossover_of_one_pole_loop():
    # T = 100 / (1 + j f / 10 kHz) falls through 1 at 10 kHz sqrt(100^2 - 1)
    freq = log_sweep(10, 1e9, 40)
    loop = 100 / (1 + 1j * freq / 1e4)
    assert measure.crossover(freq, loop) == pytest.approx(1e4 * np.sqrt(100 ** 2 - 1), rel=2e-3)


def test_crossover_takes_first_crossing():
    freq = log_sweep(1e3, 1e9, 50)
    decades = np.log10(freq / 1e3)
    level = np.where(decades <= 2, 1 - decades, np.where(decades <= 3.5, 2 * decades - 5, 9 - 2 * decades))
    loop = 10 ** level * np.exp(-1j * np.radians(60))
    assert measure.crossover(freq, loop) == pytest.approx(1e4, rel=1e-6)
    assert measure.crossover(freq[freq > 1e6], loop[freq > 1e6]) == pytest.approx(10 ** 7.5, rel=1e-6)


@pytest.mark.parametrize("loop", [
    np.full(100, 0.5 + 0j),
    np.full(100, 5.0 + 0j),
])
def test_crossover_needs_a_crossing(loop):
    with pytest.raises(measure.MeasurementError):
        measure.crossover(log_sweep(10, 1e9, 12)[:100], loop)


def test_crossover_refuses_garbled_input():
    freq = log_sweep(10, 1e9, 20)
    loop = 100 / (1 + 1j * freq / 1e4)
    loop[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.crossover(freq, loop)
    with pytest.raises(measure.MeasurementError):
        measure.crossover(freq[::-1], loop[::-1])
    with pytest.raises(measure.MeasurementError):
        measure.crossover([], [])
