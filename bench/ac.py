"""Frequency response after trim: centre, both bandwidths and gains, supply pushing."""

import sys

from danaif import measure
from danaif.filterbench import SUPPLY_RANGE, Filter, Setup, pushing_supplies, trim_search


def main(setup=None):
    setup = setup or Setup.pick()
    with Filter(setup, name="ac") as bench:
        code, _, (freq, narrow) = trim_search(bench)
        f0, gain_narrow = measure.peak(freq, narrow)
        bw_narrow = measure.bandwidth(freq, narrow)

        freq, wide = bench.ac(code, False)
        _, gain_wide = measure.peak(freq, wide)
        bw_wide = measure.bandwidth(freq, wide)

        shifts = [abs(measure.peak(*bench.ac(code, True, vdd))[0] - f0)
                  for vdd in pushing_supplies(setup.vdd)]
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
