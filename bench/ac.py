"""Frequency response after trim: centre, both bandwidths and gains, supply pushing."""

import sys

from danaif import measure
from danaif.filterbench import Setup, ac_response, centre, trimmed_code

SUPPLY_RANGE = (1.62, 1.98)


def pushing_supplies(vdd):
    low, high = SUPPLY_RANGE
    steps = [round(vdd + delta, 3) for delta in (-0.1, 0.1)]
    inside = [v for v in steps if low - 1e-9 <= v <= high + 1e-9]
    # The typical corner is pushed both ways; a corner at either end of the range only inward.
    return inside


def main(setup=None):
    setup = setup or Setup.pick()
    code, f0_search = trimmed_code(setup)

    freq, narrow = ac_response(setup, code, True)
    f0, gain_narrow = measure.peak(freq, narrow)
    bw_narrow = measure.bandwidth(freq, narrow)

    freq, wide = ac_response(setup, code, False)
    _, gain_wide = measure.peak(freq, wide)
    bw_wide = measure.bandwidth(freq, wide)

    shifts = [abs(centre(setup, code, vdd) - f0) for vdd in pushing_supplies(setup.vdd)]
    if not shifts:
        raise RuntimeError(f"no supply step inside {SUPPLY_RANGE} from {setup.vdd} V")

    print(f"trim_code = {code}")
    print(f"f0_mhz = {f0 / 1e6:.4f}")
    print(f"bw_narrow_mhz = {bw_narrow / 1e6:.4f}")
    print(f"bw_wide_mhz = {bw_wide / 1e6:.4f}")
    print(f"gain_narrow_db = {gain_narrow:.4f}")
    print(f"gain_wide_db = {gain_wide:.4f}")
    print(f"push_mhz = {max(shifts) / 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
