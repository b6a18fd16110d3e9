"""Two-tone selectivity after trim: 401.5 MHz wanted at -60 dBm, 300 MHz interferer at -40 dBm."""

import sys

from danaif import measure
from danaif.filterbench import Setup, differential_transient, sine_legs, trimmed_code

WANTED = (401.5e6, -60.0)
INTERFERER = (300e6, -40.0)
SETTLE = 100e-9
WINDOW = 220e-9


def main(setup=None):
    setup = setup or Setup.pick()
    code, _ = trimmed_code(setup)

    tones = [(f, measure.dbm_to_vpeak(dbm)) for f, dbm in (WANTED, INTERFERER)]
    stop = SETTLE + WINDOW
    time, vout = differential_transient(setup, code, sine_legs(tones), stop, 5e-12, "tone")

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
