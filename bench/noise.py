"""Input-referred noise density at the centre frequency, narrow mode, trimmed code."""

import sys

from danaif import measure
from danaif.filterbench import Setup, circuit, trimmed_code


def main():
    setup = Setup.pick()
    code, f0 = trimmed_code(setup)

    # One differential source so that .noise has a single input; its legs are noiseless.
    source = "Vin sp sn dc 0 ac 1\nVcm sn vss 0"
    deck = circuit(setup, code, True, source=source).replace(
        "Rsp sp inp 50\nRsn sn inn 50", "Rsp sp inp 50 noisy=0\nRsn sn inn 50 noisy=0")
    if "noisy=0" not in deck:
        raise RuntimeError("source resistors not made noiseless")
    control = f"""
.control
set num_threads=1
noise v(outp,outn) Vin lin 3 {f0 * 0.999:.6g} {f0 * 1.001:.6g}
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
"""
    setup.run(deck + control, "noise")
    freq, (density,) = measure.read_wrdata(setup.workdir / "noise.dat", 1)
    value = float(density[len(density) // 2])
    if not value > 0:
        raise RuntimeError(f"input noise density {value} is not positive")
    print(f"trim_code = {code}")
    print(f"input_nv = {value * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
