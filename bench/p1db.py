"""Narrow-mode input 1 dB compression at the centre frequency, trimmed code."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from danaif import measure
from danaif.filterbench import Setup, centre, differential_transient, sine_legs, trimmed_code

POWERS = [-60, -50, -45, -42, -39, -36, -33, -30, -27, -24, -21, -18, -15, -12]
SETTLE = 100e-9
WINDOW = 60e-9
WORKERS = 4  # the transients are independent; each ngspice run keeps one thread


def gain(setup, code, f0, dbm):
    amplitude = measure.dbm_to_vpeak(dbm)
    stop = SETTLE + WINDOW
    name = f"p1db_{dbm:+d}dbm"  # one deck and data file a power, so the runs can overlap
    time, vout = differential_transient(setup, code, sine_legs([(f0, amplitude)]), stop, 10e-12, name)
    return measure.gain_db(measure.tone_amplitude(time, vout, f0, SETTLE, stop), amplitude)


def main():
    setup = Setup.pick()
    code, _ = trimmed_code(setup)
    f0 = centre(setup, code)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        gains = np.array(list(pool.map(lambda dbm: gain(setup, code, f0, dbm), POWERS)))
    print(f"trim_code = {code}")
    print(f"input_dbm = {measure.compression_point(np.array(POWERS, float), gains):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
