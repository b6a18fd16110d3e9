"""Two-tone selectivity after trim: 401.5 MHz wanted at -60 dBm, 300 MHz interferer at -40 dBm."""

import sys

from danaif import measure
from danaif.filterbench import Filter, Setup, sine_legs, trim_search

WANTED = (401.5e6, -60.0)
INTERFERER = (300e6, -40.0)
SETTLE = 100e-9
WINDOW = 220e-9

# 10 ps is 250 points a period at 401.5 MHz. Against 5 ps it moves the selectivity by under
# 0.003 dB at tt and ss_hot (doc/ci_time.md), at half the cost. At 20 ps the tank's numerical
# detuning already moved it by 0.014 dB at ss_hot.
STEP = 10e-12


def main(setup=None):
    setup = setup or Setup.pick()
    tones = [(f, measure.dbm_to_vpeak(dbm)) for f, dbm in (WANTED, INTERFERER)]
    stop = SETTLE + WINDOW
    with Filter(setup, source=sine_legs(tones, ac=True), name="tone") as bench:
        code, _, _ = trim_search(bench)
        time, (vout,) = bench.tran(code, STEP, stop, "tone")

    gains = []
    for f, amplitude in tones:
        out = measure.tone_amplitude(time, vout, f, SETTLE, stop)
        gains.append(measure.gain_db(out, amplitude))

    print(f"trim_code = {code}")
    print(f"gain_401_db = {gains[0]:.4f}")
    print(f"gain_300_db = {gains[1]:.4f}")
    print(f"select_db = {gains[0] - gains[1]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
