"""Narrow-mode input 1 dB compression at the centre frequency, trimmed code."""

import sys

import numpy as np

from danaif import measure
from danaif.filterbench import Filter, Setup, sine_legs, trim_search

POWERS = [-60, -50, -45, -42, -39, -36, -33, -30, -27, -24, -21, -18, -15, -12]
SETTLE = 100e-9
WINDOW = 60e-9
STEP = 10e-12


def main():
    setup = Setup.pick()
    stop = SETTLE + WINDOW

    # The powers run in rising order and stop at the first one compressed by 1 dB, because
    # the compression point lies between that power and the one before it.
    with Filter(setup, source=sine_legs([(401.5e6, 0.0)], ac=True), name="p1db") as bench:
        code, f0, _ = trim_search(bench)
        powers, gains = [], []
        for dbm in POWERS:
            amplitude = measure.dbm_to_vpeak(dbm)
            bench.command(f"alter @vsp1[sin] = [ 0 {amplitude / 2:.6g} {f0:.6g} ]",
                          f"alter @vsn1[sin] = [ 0 {-amplitude / 2:.6g} {f0:.6g} ]")
            time, (vout,) = bench.tran(code, STEP, stop, f"p1db_{dbm:+d}dbm")
            powers.append(dbm)
            gains.append(measure.gain_db(measure.tone_amplitude(time, vout, f0, SETTLE, stop), amplitude))
            if gains[-1] <= gains[0] - 1.0:
                break
    print(f"trim_code = {code}")
    print(f"input_dbm = {measure.compression_point(np.array(powers, float), np.array(gains)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
