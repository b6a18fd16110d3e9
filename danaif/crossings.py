"""The whole filter's ac figures at the crossings of the specification's ranges (make crossings).

These points lie between the five signed-off corners: slow devices that are cold at the
highest supply, fast devices that are hot at the lowest supply, and passives at the other end
from the transistors.
"""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from danaif import measure
from danaif.filterbench import Setup, ac_response, trimmed_code

# name: process, vdd, temp, passives
CROSSINGS = {
    "ss_cold_1v98": ("ss", 1.98, -40, "high"),
    "ff_hot_1v62": ("ff", 1.62, 85, "low"),
    "ss_hot_passives_low": ("ss", 1.62, 85, "low"),
    "ff_cold_passives_high": ("ff", 1.98, -40, "high"),
}


def figures(name, out):
    setup = Setup.local(name, out / name, conditions=CROSSINGS[name])
    try:
        code, _ = trimmed_code(setup)
        freq_narrow, narrow = ac_response(setup, code, True)
        f0, gain_narrow = measure.peak(freq_narrow, narrow)
        bw_narrow = measure.bandwidth(freq_narrow, narrow)
        freq_wide, wide = ac_response(setup, code, False)
        _, gain_wide = measure.peak(freq_wide, wide)
        bw_wide = measure.bandwidth(freq_wide, wide)
        return (f"| {name} | {code} | {f0 / 1e6:.1f} | {bw_narrow / 1e6:.1f} | {bw_wide / 1e6:.1f} | "
                f"{gain_narrow:.1f} | {gain_wide:.1f} |")
    except Exception as error:  # the table must show a point that fails, with its reason
        return f"| {name} | failed: {error} | | | | | |"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    args = parser.parse_args(argv)
    print("| Crossing | Code | f0 (MHz) | Narrow bandwidth (MHz) | Wide bandwidth (MHz) | "
          "Narrow gain (dB) | Wide gain (dB) |")
    print("|---|---|---|---|---|---|---|")
    failed = False
    with ProcessPoolExecutor(len(CROSSINGS)) as pool:
        for line in pool.map(figures, CROSSINGS, [args.out] * len(CROSSINGS)):
            print(line)
            failed |= "failed:" in line
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
