"""Supply power in narrow mode at the trimmed code, with no input signal."""

import sys

import numpy as np

from danaif import measure
from danaif.filterbench import Setup, circuit, trimmed_code

IREF = 20e-6
SETTLE = 20e-9
WINDOW = 60e-9


def main():
    setup = Setup.pick()
    code, _ = trimmed_code(setup)
    stop = SETTLE + WINDOW
    control = f"""
.control
set num_threads=1
save i(vidd)
tran 20p {stop:g} 0 20p
wrdata power.dat i(vidd)
.endc
.end
"""
    setup.run(circuit(setup, code, True, source="Vsp sp vss 0\nVsn sn vss 0") + control, "power")
    time, (current,) = measure.read_wrdata(setup.workdir / "power.dat", 1)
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
