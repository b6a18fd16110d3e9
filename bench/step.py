"""Narrow-mode step response at the trimmed code and both end codes."""

import sys

from danaif import measure
from danaif.filterbench import Filter, Setup, trim_search

# The run starts from the operating point, where the filter has settled, so a short lead
# before the edge serves as well as a long one.
EDGE = 5e-9
RISE = 100e-12
STEP = 20e-3

# 10 ps moves the decay by 0.1% of its value or less against 5 ps at tt and ss_hot
# (doc/ci_time.md), and 20 ps by up to 0.5% at code 31.
TIME_STEP = 10e-12


def source():
    """The differential step at EDGE, with the AC drive of the trim search."""
    half = STEP / 2
    return "\n".join([
        f"Vsp sp vss dc 0 ac 0.5 pwl(0 0 {EDGE:g} 0 {EDGE + RISE:g} {half:g})",
        f"Vsn sn vss dc 0 ac -0.5 pwl(0 0 {EDGE:g} 0 {EDGE + RISE:g} {-half:g})",
    ])


def session(setup):
    return Filter(setup, source=source(), name="step")


def response(bench, code):
    """Time and v(outp,outn) for the differential step at EDGE."""
    time, (vout,) = bench.tran(code, TIME_STEP, EDGE + 66e-9, f"step{code}_")
    return time, vout


def decay(bench, code):
    return measure.decay(*response(bench, code), EDGE)


def main(setup=None):
    setup = setup or Setup.pick()
    with session(setup) as bench:
        code, _, _ = trim_search(bench)
        decays = {"trim": decay(bench, code), "code0": decay(bench, 0), "code31": decay(bench, 31)}
    print(f"trim_code = {code}")
    for name, value in decays.items():
        print(f"decay_{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
