"""Supply rejection and narrow bandwidth of one mismatch sample, trimmed on its own."""

import sys

from danaif import measure
from danaif.filterbench import Filter, Setup, trim_search

SAVED = ("v(outp)", "v(outn)", "v(vdd)")


def session(setup):
    return Filter(setup, supply=f"dc {setup.vdd} ac 0", saved=SAVED, name="mismatch")


def supply_transfer(bench, code):
    """Frequency and v(outp,outn)/v(vdd) with the inputs quiet and the supply driven."""
    bench.command("alter vsp acmag = 0", "alter vsn acmag = 0", "alter vdd acmag = 1")
    try:
        return bench.ac(code, True, start=1e6, stop=1e9, points=40,
                        vector="(v(outp)-v(outn))/v(vdd)", name="supply")
    finally:
        bench.command("alter vsp acmag = 0.5", "alter vsn acmag = -0.5", "alter vdd acmag = 0")


def main():
    setup = Setup.pick()
    with session(setup) as bench:
        code, _, (freq, narrow) = trim_search(bench)
        rejection = measure.rejection_db(*supply_transfer(bench, code))
    print(f"trim_code = {code}")
    print(f"f0_mhz = {measure.peak(freq, narrow)[0] / 1e6:.4f}")
    print(f"bw_narrow_mhz = {measure.bandwidth(freq, narrow) / 1e6:.4f}")
    print(f"rejection_db = {rejection:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
