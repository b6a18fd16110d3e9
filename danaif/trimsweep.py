"""Narrow-mode centre frequency at trim codes 0, 16 and 31 at every corner (make trimsweep)."""

import argparse
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from danaif import kit
from danaif.filterbench import Setup, centre

CODES = (0, 16, 31)


def sweep(corner, out):
    setup = Setup.local(corner, out / corner)
    return corner, [centre(setup, code) for code in CODES]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS))
    parser.add_argument("--out", type=Path, default=Path("build/trimsweep"))
    parser.add_argument("--jobs", type=int, default=5)
    args = parser.parse_args(argv)

    print("| Corner | f0 at code 0 (MHz) | code 16 | code 31 | span |")
    print("|---|---|---|---|---|")
    with ProcessPoolExecutor(args.jobs) as pool:
        for corner, f0 in pool.map(sweep, args.corners, [args.out] * len(args.corners)):
            cells = " | ".join(f"{f / 1e6:.1f}" for f in f0)
            print(f"| {corner} | {cells} | {f0[-1] / f0[0]:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
