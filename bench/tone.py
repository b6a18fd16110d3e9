"""Two-tone selectivity after trim: 401.5 MHz wanted at -60 dBm, 300 MHz interferer at -40 dBm."""

import sys

from danaif import measure
from danaif.filterbench import Setup, circuit, trimmed_code

WANTED = (401.5e6, -60.0)
INTERFERER = (300e6, -40.0)
SETTLE = 100e-9
WINDOW = 220e-9


def main():
    setup = Setup.pick()
    code, _ = trimmed_code(setup)

    tones = [(f, measure.dbm_to_vpeak(dbm)) for f, dbm in (WANTED, INTERFERER)]
    # two sources in series on each leg
    source = "\n".join([
        f"Vsp1 sp sp2 sin(0 {tones[0][1] / 2:.6g} {tones[0][0]:.6g})",
        f"Vsp2 sp2 vss sin(0 {tones[1][1] / 2:.6g} {tones[1][0]:.6g})",
        f"Vsn1 sn sn2 sin(0 {-tones[0][1] / 2:.6g} {tones[0][0]:.6g})",
        f"Vsn2 sn2 vss sin(0 {-tones[1][1] / 2:.6g} {tones[1][0]:.6g})",
    ])
    stop = SETTLE + WINDOW
    control = f"""
.control
set num_threads=1
save v(outp) v(outn)
tran 5p {stop:g} 0 5p
wrdata tone.dat v(outp)-v(outn)
.endc
.end
"""
    setup.run(circuit(setup, code, True, source=source) + control, "tone")
    time, (vout,) = measure.read_wrdata(setup.workdir / "tone.dat", 1)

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
