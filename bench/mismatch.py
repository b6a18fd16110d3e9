"""Supply rejection and narrow bandwidth of one mismatch sample, trimmed on its own."""

import sys

from danaif import measure
from danaif.filterbench import Setup, ac_response, circuit, trimmed_code


def supply_transfer(setup, code):
    """Frequency and v(outp,outn)/v(vdd) with the inputs quiet and the supply driven."""
    control = """
.control
set num_threads=1
ac dec 40 1meg 1g
wrdata supply.dat (v(outp)-v(outn))/v(vdd)
.endc
.end
"""
    quiet = "Vsp sp vss 0\nVsn sn vss 0"
    deck = circuit(setup, code, True, source=quiet, supply=f"dc {setup.vdd} ac 1")
    setup.run(deck + control, "supply")
    freq, (transfer,) = measure.read_wrdata(setup.workdir / "supply.dat", 1, complex=True)
    return freq, transfer


def rejection(setup, code):
    return measure.rejection_db(*supply_transfer(setup, code))


def main():
    setup = Setup.pick()
    code, _ = trimmed_code(setup)
    freq, narrow = ac_response(setup, code, True)
    print(f"trim_code = {code}")
    print(f"f0_mhz = {measure.peak(freq, narrow)[0] / 1e6:.4f}")
    print(f"bw_narrow_mhz = {measure.bandwidth(freq, narrow) / 1e6:.4f}")
    print(f"rejection_db = {rejection(setup, code):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
