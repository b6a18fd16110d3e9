"""Capacitance from each tank node of danaif_core to ground, from its AC admittance at 401.5 MHz."""

import argparse
import os
import re
import sys
from pathlib import Path

from danaif import kit, spice

ROOT = Path(__file__).resolve().parent.parent
VIEWS = {"schematic": ROOT / "spice" / "danaif_core.spice",
         "extracted": ROOT / "build" / "extracted" / "danaif_core.spice"}

FREQUENCY = 401.5e6
COMMON_MODE = 1.05
UNIT_CURRENT = 11.5e-6

# bias of each port that is not a tank node, by the start of its name
BIAS = [
    ("nbias", "nb"),      # nfet diode, one nbias copy
    ("pbias", "pb"),      # pfet diode, one load unit
    ("ctl", "pb"),        # steered loads at the fixed loads' bias
    ("narrow", "vdd"),    # negative resistor on
    ("vdd", "vdd"),
    ("vss", "vss"),
]


def ports(netlist):
    found = re.search(r"(?im)^\.subckt\s+danaif_core\s+(.*)$", netlist.read_text())
    if not found:
        raise RuntimeError(f"no .subckt danaif_core in {netlist}")
    return [word for word in found.group(1).split() if "=" not in word]


def node(port, tank):
    if port in tank:
        return port
    for start, net in BIAS:
        if port.startswith(start):
            return net
    raise RuntimeError(f"no bias for the core's port {port}: add it to BIAS in {Path(__file__).name}")


def deck(header, netlist, vdd, pins, tank, driven):
    sources = "\n".join(
        f"V{net} {net} 0 dc {COMMON_MODE} ac {0.5 if net[:-1] == driven else 0} {180 if net.endswith('n') else 0}"
        for net in tank)
    return f"""danaif_core tank capacitance, {driven} driven
.include {header}
.include {netlist}

Vdd vdd 0 {vdd}
Vss vss 0 0
Inb vdd nb {UNIT_CURRENT}
XDN nb nb vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ipb pb vss {UNIT_CURRENT}
XDP pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
{sources}

Xdut {' '.join(pins)} danaif_core

.control
set num_threads=1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let c = 1e12 * imag(-i(v{driven}p) / v({driven}p)) / (2 * pi * {FREQUENCY:g})
print c
.endc
.end
"""


def capacitances(header, netlist, vdd, workdir):
    names = ports(netlist)
    tank = [port for port in names if port in ("xp", "xn", "yp", "yn")]
    pins = [node(port, tank) for port in names]
    found = {}
    # one node pair driven differentially, the other held by its sources
    for driven in ("x", "y"):
        out = spice.run(deck(header, netlist, vdd, pins, tank, driven), workdir, name=f"core_cap_{driven}")
        found[driven] = spice.value(out, "c")
    return found


def compare(corners):
    """Schematic (no wire loads) against the extraction of make extract, outside signoff."""
    print("| Corner | x schematic (pF) | x extracted (pF) | y schematic (pF) | y extracted (pF) |")
    print("|---|---|---|---|---|")
    for corner in corners:
        work = ROOT / "build" / "core_cap" / corner
        work.mkdir(parents=True, exist_ok=True)
        header = work / "header.spice"
        header.write_text(kit.corner_header(corner))
        values = {}
        for view, netlist in VIEWS.items():
            if not netlist.is_file():
                raise FileNotFoundError(f"{netlist} missing: run make extract")
            values[view] = capacitances(header, netlist, kit.CORNERS[corner][1], work / view)
        print(f"| {corner} | {values['schematic']['x']:.3f} | {values['extracted']['x']:.3f} | "
              f"{values['schematic']['y']:.3f} | {values['extracted']['y']:.3f} |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--compare", nargs="*", metavar="CORNER",
                        help="print schematic against extracted capacitance at these corners, outside signoff")
    args = parser.parse_args(argv)
    if args.compare is not None:
        return compare(args.compare or ["tt", "ss_hot", "ff_cold"])

    need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in need if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"run by signoff (signoff sim signoff/danaif_core.toml core_cap): {', '.join(missing)} unset")
    header, netlist = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    workdir = Path(os.environ["SIGNOFF_DIR"])

    for driven, value in capacitances(header, netlist, os.environ["SIGNOFF_VDD"], workdir).items():
        print(f"c{driven}_pf = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
