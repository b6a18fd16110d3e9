"""Supply power in narrow mode at the trimmed code, with no input signal."""

import sys

import numpy as np

from danaif import measure
from danaif.filterbench import Filter, Setup, trim_search

IREF = 20e-6
SETTLE = 20e-9
WINDOW = 60e-9


def main():
    setup = Setup.pick()
    stop = SETTLE + WINDOW
    with Filter(setup, saved=("v(outp)", "v(outn)", "i(vidd)"), name="power") as bench:
        code, _, _ = trim_search(bench)
        time, (current,) = bench.tran(code, 20e-12, stop, "power", vectors=("i(vidd)",))
    pick = time >= SETTLE
    if time[-1] - time[pick][0] < 50e-9:
        raise RuntimeError("power window shorter than 50 ns")
    mean = np.trapezoid(current[pick], time[pick]) / (time[pick][-1] - time[pick][0])
    power = setup.vdd * (abs(mean) + IREF)
    print(f"trim_code = {code}")
    print(f"supply_ma = {abs(mean) * 1e3:.4f}")
    print(f"narrow_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
