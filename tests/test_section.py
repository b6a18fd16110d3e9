import math

import numpy as np
import pytest

from danaif import model, section, spice
from danaif.measure import MeasurementError
from danaif.spice import SimulationError
from danaif.section import Tank

FREQ = np.linspace(200e6, 800e6, 601)

# Two tanks about the size of the core's x node: narrow mode (little loss) near 380 MHz and
# wide mode (the negative resistor off) near 420 MHz
NARROW = Tank(g=100e-6, c=1.0e-12, r=30.0, l=175e-9)
WIDE = Tank(g=750e-6, c=0.9e-12, r=25.0, l=160e-9)


def flat(value):
    return FREQ, np.full(FREQ.shape, value, dtype=complex)


def brute_force(tank, transfer, gain):
    # |transfer gain / Y| on a fine grid, with the 3.0 dB edges of measure.py by a direct search
    grid = np.linspace(300e6, 550e6, 250001)
    h = np.abs(transfer * gain / tank.admittance(grid))
    k = int(np.argmax(h))
    inside = grid[h >= h[k] * 10 ** (-3 / 20)]
    return grid[k], grid[k] / (inside[-1] - inside[0]), h[k]


@pytest.mark.parametrize("tank", [NARROW, WIDE])
def test_fit_returns_the_known_tank(tank):
    fit = section.fit_tank(FREQ, tank.admittance(FREQ))
    for name in ("g", "c", "r", "l"):
        assert getattr(fit, name) == pytest.approx(getattr(tank, name), rel=1e-6), name


def test_fit_follows_a_doubled_capacitor():
    doubled = Tank(g=NARROW.g, c=2 * NARROW.c, r=NARROW.r, l=NARROW.l)
    fit = section.fit_tank(FREQ, doubled.admittance(FREQ))
    assert fit.c == pytest.approx(2e-12, rel=1e-3)
    assert fit.resonance == pytest.approx(NARROW.resonance / math.sqrt(2), rel=1e-3)


def test_resonance_and_loss_by_hand():
    # 1 / (2 pi sqrt(175 nH 1 pF)) = 380.45 MHz; loss 100 uS + 30 ohm 1 pF / 175 nH = 271.4 uS
    assert NARROW.resonance == pytest.approx(380.45e6, rel=1e-4)
    assert NARROW.loss == pytest.approx(271.43e-6, rel=1e-4)


@pytest.mark.parametrize("first, second", [(NARROW, WIDE), (WIDE, NARROW)])
def test_sections_in_either_order(first, second):
    transfer, gain = 2.2e-3, 0.84
    found = {}
    for tank in (first, second):
        grid, h = section.response(tank, flat(transfer), flat(gain))
        found[id(tank)] = section.section(grid, h)
    for tank in (first, second):
        f0, q, peak = brute_force(tank, transfer, gain)
        assert found[id(tank)].f0 == pytest.approx(f0, rel=2e-5)
        assert found[id(tank)].q == pytest.approx(q, rel=2e-4)
        assert found[id(tank)].gain == pytest.approx(peak, rel=1e-4)
    assert found[id(NARROW)].q > 2 * found[id(WIDE)].q


def test_response_multiplies_by_transfer_and_buffer():
    grid, once = section.response(NARROW, flat(1e-3), flat(1.0))
    _, twice = section.response(NARROW, flat(2e-3), flat(0.5 + 0.5j))
    assert np.allclose(twice, once * (1 + 1j))


def test_negative_share_takes_the_modes_in_order():
    assert section.negative_share(NARROW, WIDE) == pytest.approx(650e-6)
    with pytest.raises(MeasurementError, match="swapped"):
        section.negative_share(WIDE, NARROW)


def test_pushing_slope_and_sign():
    rising = section.pushing({1.7: 400e6, 1.9: 404e6, 1.8: 402e6})
    assert rising == pytest.approx(20e6 / 402e6, rel=1e-9)
    assert section.pushing({1.9: 400e6, 1.7: 404e6}) == pytest.approx(-rising, rel=1e-9)
    with pytest.raises(MeasurementError):
        section.pushing({1.8: 402e6})


def test_fit_refuses_bad_sweeps():
    y = NARROW.admittance(FREQ)
    with pytest.raises(MeasurementError, match="phase"):
        section.fit_tank(FREQ, np.abs(y))
    with pytest.raises(MeasurementError):
        section.fit_tank(FREQ[::-1], y[::-1])
    broken = y.copy()
    broken[300] = np.nan
    with pytest.raises(MeasurementError):
        section.fit_tank(FREQ, broken)
    with pytest.raises(MeasurementError):
        section.fit_tank(FREQ[:-1], y)
    # a plain RC node has no resonance to fit
    with pytest.raises(MeasurementError, match="resonances"):
        section.fit_tank(FREQ, 1e-4 + 2j * np.pi * FREQ * 1e-12)


def test_response_refuses_a_short_sweep():
    short = (FREQ[:100], np.full(100, 1e-3, dtype=complex))
    with pytest.raises(MeasurementError, match="cover"):
        section.response(NARROW, short, flat(1.0))


def test_printed_operating_point_is_read():
    out = "v(xp) = 8.812000e-01\nv(xn) = 8.811000e-01\n"
    assert spice.value(out, "v(xn)") == pytest.approx(0.8811)
    with pytest.raises(SimulationError):
        spice.value(out, "v(yp)")
    with pytest.raises(SimulationError):
        spice.value("v(xp) = garbled\n", "v(xp)")


def test_model_card_names_every_parameter():
    parameters = model.Parameters(401e6, 16, 11, 404e6, 3.2, 2.5, 1.8, 0.05, 0.2, 1e-6,
                                  1.1e-13, 0.62, 121)
    card = parameters.card()
    assert card.startswith(".model danaif_model danaif_bpf ")
    assert "f0_narrow=401000000 " in card and card.endswith("r_out=121")
