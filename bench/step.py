"""Narrow-mode step response at the trimmed code and both end codes."""

import sys

from danaif import measure
from danaif.filterbench import Setup, differential_transient, trimmed_code

EDGE = 20e-9
RISE = 100e-12
STEP = 20e-3


def response(setup, code):
    """Time and v(outp,outn) for the differential step at EDGE."""
    half = STEP / 2
    source = "\n".join([
        f"Vsp sp vss pwl(0 0 {EDGE:g} 0 {EDGE + RISE:g} {half:g})",
        f"Vsn sn vss pwl(0 0 {EDGE:g} 0 {EDGE + RISE:g} {-half:g})",
    ])
    return differential_transient(setup, code, source, EDGE + 66e-9, 5e-12, f"step{code}_")


def decay(setup, code):
    time, vout = response(setup, code)
    return measure.decay(time, vout, EDGE)


def main(setup=None):
    setup = setup or Setup.pick()
    code, _ = trimmed_code(setup)
    print(f"trim_code = {code}")
    print(f"decay_trim = {decay(setup, code):.5f}")
    print(f"decay_code0 = {decay(setup, 0):.5f}")
    print(f"decay_code31 = {decay(setup, 31):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
