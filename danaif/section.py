"""Second-order section parameters from the admittance at x and the blocks around it."""

import math
from dataclasses import dataclass

import numpy as np

from danaif import measure
from danaif.measure import MeasurementError

# Part of the sweep on either side of the tank's own resonance that the fit uses
FIT_SPAN = 0.25
FIT_POINTS = 9
GRID_POINTS = 4001


@dataclass
class Tank:
    """Y(s) = G + s C + 1 / (R + s L) a side: the node, and the gyrator's inductor with its loss."""

    g: float
    c: float
    r: float
    l: float

    def admittance(self, freq):
        s = 2j * np.pi * np.asarray(freq, dtype=float)
        return self.g + s * self.c + 1 / (self.r + s * self.l)

    @property
    def resonance(self):
        """Where the node's C and the gyrator's L resonate, in Hz."""
        return 1 / (2 * math.pi * math.sqrt(self.l * self.c))

    @property
    def loss(self):
        """Parallel loss at resonance: the node's own and the inductor's series loss seen across it."""
        return self.g + self.r * self.c / self.l


@dataclass
class Section:
    """Centre (Hz), quality factor and peak gain (V/V) of a response."""

    f0: float
    q: float
    gain: float


def _complex_sweep(freq, y, name):
    if not np.iscomplexobj(np.asarray(y)):
        raise MeasurementError(f"{name}: an admittance needs its phase, got real values")
    return measure._sweep(freq, y)


def _resonance_guess(freq, y):
    # The susceptance of a parallel tank rises through zero at resonance
    b = y.imag
    rising = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    if rising.size != 1:
        raise MeasurementError(f"admittance: {rising.size} resonances in the sweep, expected one")
    k = int(rising[0])
    return float(freq[k] - b[k] * (freq[k + 1] - freq[k]) / (b[k + 1] - b[k]))


def fit_tank(freq, y):
    """Fit G, C, R and L to one side's admittance by Levy's linear least squares.

    Y (1 + b1 s) = a0 + a1 s + a2 s^2 is linear in its four coefficients, which give back
    C = a2 / b1, G = (a1 - C) / b1, R = 1 / (a0 - G) and L = b1 R.
    """
    freq, y = _complex_sweep(freq, y, "admittance")
    centre = _resonance_guess(freq, y)
    keep = np.abs(freq / centre - 1) <= FIT_SPAN
    if np.count_nonzero(keep) < FIT_POINTS:
        raise MeasurementError(f"admittance: {np.count_nonzero(keep)} points within "
                               f"{FIT_SPAN:.0%} of {centre:.6g} Hz, need {FIT_POINTS}")
    w_ref = 2 * math.pi * centre
    s = 2j * math.pi * freq[keep] / w_ref
    target = y[keep]

    # columns a0, a1, a2, b1; rows the real and imaginary parts
    rows = np.stack([np.ones_like(s), s, s * s, -s * target], axis=1)
    matrix = np.concatenate([rows.real, rows.imag])
    rhs = np.concatenate([target.real, target.imag])
    (a0, a1, a2, b1), *_ = np.linalg.lstsq(matrix, rhs, rcond=None)

    a1, a2, b1 = a1 / w_ref, a2 / w_ref ** 2, b1 / w_ref
    if not b1 > 0 or not a2 > 0:
        raise MeasurementError("admittance: no inductive branch in the fit")
    c = a2 / b1
    g = (a1 - c) / b1
    if not a0 > g:
        raise MeasurementError("admittance: the inductive branch has no positive series resistance")
    r = 1 / (a0 - g)
    return Tank(g=float(g), c=float(c), r=float(r), l=float(b1 * r))


def negative_share(narrow, wide):
    """Conductance that the negative resistor takes off the node, from both modes' fits."""
    share = wide.g - narrow.g
    if not share > 0:
        raise MeasurementError(f"narrow mode has no less loss than wide ({narrow.g:.4g} S against "
                               f"{wide.g:.4g} S): the modes are swapped or the negative resistor is off")
    return share


def _interpolate(freq, values, grid, name):
    freq, values = measure._sweep(freq, values)
    if grid[0] < freq[0] or grid[-1] > freq[-1]:
        raise MeasurementError(f"{name}: sweep {freq[0]:.6g}..{freq[-1]:.6g} Hz does not cover "
                               f"{grid[0]:.6g}..{grid[-1]:.6g} Hz")
    values = np.asarray(values, dtype=complex)
    return np.interp(grid, freq, values.real) + 1j * np.interp(grid, freq, values.imag)


def response(tank, transfer, buffer, span=0.4):
    """Source to output around the tank: transfer / Y_tank times the buffer's gain.

    transfer and buffer are (freq, values) sweeps: the input transconductor's differential
    short-circuit current a volt of source, and the buffer's loaded gain.
    """
    centre = tank.resonance
    grid = np.linspace(centre * (1 - span), centre * (1 + span), GRID_POINTS)
    current = _interpolate(*transfer, grid, "transconductor")
    gain = _interpolate(*buffer, grid, "buffer")
    return grid, current * gain / tank.admittance(grid)


def section(freq, h):
    """Centre, Q and peak gain of a band-pass response."""
    f0, peak_db = measure.peak(freq, h)
    width = measure.bandwidth(freq, h)
    if not width > 0:
        raise MeasurementError("response has no positive bandwidth: the tank is unstable")
    return Section(f0=f0, q=f0 / width, gain=10 ** (peak_db / 20))


def pushing(f0_by_supply):
    """Relative centre shift a volt from {vdd: f0} at two or more supplies, by a straight fit."""
    if len(f0_by_supply) < 2:
        raise MeasurementError(f"pushing needs two supplies at least, got {len(f0_by_supply)}")
    vdd = np.array(sorted(f0_by_supply), dtype=float)
    f0 = np.array([measure._scalar("f0", f0_by_supply[v]) for v in sorted(f0_by_supply)])
    slope = np.polyfit(vdd, f0, 1)[0]
    return float(slope / np.mean(f0))
