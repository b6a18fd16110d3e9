"""Widths of the tank's devices from their budgets and the gm/ID tables (make sizing).

The budget is set at tt with the filter trimmed to 401.5 MHz: a unit current of 11.5 uA, a
tank of 1.0 pF per node, and the conductances that make qbudget measured. Each width is printed
beside the one in the netlist, which was then set from whole-filter runs.
"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from danaif import gmid

ROOT = Path(__file__).resolve().parent.parent
F0 = 401.5e6
TANK_PF = 1.0
UNIT_UA = 11.5
GYRATOR_UNITS = 16          # per device, half of a 32-unit tail
NR_RATIO = 0.777            # G_nr / G_w, qbudget at tt
G_WIDE_US = 745.0           # qbudget at tt
UNTRACKED_US = 95.0
REMAINDER_US = -185.0
LOSS_DENSITY = 3.5          # times the gyrator's current per um


def strong(table, length):
    """The rows of one length above the gm/ID peak, where gm/ID falls monotonically."""
    pick = np.isclose(table["l_um"], length)
    if not pick.any():
        raise ValueError(f"no gm/ID table at L={length}")
    rows = {key: values[pick] for key, values in table.items()}
    peak = int(np.argmax(rows["gm_id"]))
    return {key: values[peak:] for key, values in rows.items()}


def at(rows, key, by, value):
    order = np.argsort(rows[by])
    return float(np.interp(value, rows[by][order], rows[key][order]))


def netlist_width(block, device):
    text = (ROOT / "spice" / f"{block}.spice").read_text()
    match = re.search(rf"^{device}\s.*?\bW=([\d.]+)", text, re.M)
    if not match:
        raise ValueError(f"{device} not found in spice/{block}.spice")
    return float(match.group(1))


def budget(corner="tt"):
    nfet = gmid.load("nfet", corner)
    pair_rows = strong(nfet, 0.5)
    short_rows = strong(nfet, 0.15)
    gm = 2 * math.pi * F0 * TANK_PF * 1e-12
    pair_current = GYRATOR_UNITS * UNIT_UA * 1e-6
    pair_gm_id = gm / pair_current
    density = at(pair_rows, "id_per_um", "gm_id", pair_gm_id)
    pair_width = pair_current / density

    nr_gm = NR_RATIO * G_WIDE_US * 1e-6
    nr_current = nr_gm / pair_gm_id
    loss_gm = (G_WIDE_US - UNTRACKED_US - REMAINDER_US) * 1e-6
    loss_density = LOSS_DENSITY * density
    loss_gm_id = at(pair_rows, "gm_id", "id_per_um", loss_density)
    loss_current = loss_gm / loss_gm_id
    follower_current = 0.4e-3
    follower_density = at(short_rows, "id_per_um", "gm_id", 15.0)

    return [
        ("gyrator pair", "danaif_ai", "XMA1", f"gm {gm * 1e3:.2f} mS at {pair_current * 1e6:.0f} uA",
         pair_gm_id, pair_width),
        ("input pair", "danaif_gm_in", "XMI1", "0.9 of the pair at its density", pair_gm_id, 0.9 * pair_width),
        ("negative resistor", "danaif_nr", "XMN1", f"gm {nr_gm * 1e6:.0f} uS", pair_gm_id, nr_current / density),
        ("negative resistor tail", "danaif_nr", "XMTN", f"{2 * nr_current * 1e6:.0f} uA in W=4 units",
         None, 4 * 2 * nr_current / (UNIT_UA * 1e-6)),
        ("loss element", "danaif_ai", "XML1", f"gm {loss_gm * 1e6:.0f} uS at {LOSS_DENSITY} times the density",
         loss_gm_id, loss_current / loss_density),
        ("loss element tail", "danaif_ai", "XMTL", f"{2 * loss_current * 1e6:.0f} uA in W=4 units",
         None, 4 * 2 * loss_current / (UNIT_UA * 1e-6)),
        ("buffer follower", "danaif_buf", "XMF", "0.4 mA at gm/ID 15, L=0.15", 15.0,
         follower_current / follower_density),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    print("| Device | Budget | gm/ID | W from the tables (um) | W in the netlist (um) |")
    print("|---|---|---|---|---|")
    for name, block, device, basis, gm_id, width in budget(args.corner):
        shown = f"{gm_id:.1f}" if gm_id else ""
        print(f"| {name} ({block} {device}) | {basis} | {shown} | {width:.1f} | "
              f"{netlist_width(block, device):g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
