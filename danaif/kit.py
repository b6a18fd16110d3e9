"""Model header for runs outside signoff, built the way signoff builds its own."""

import os
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
COMBINED = PDK_ROOT / "sky130A" / "libs.tech" / "combined"

# name: process, vdd, temp, res/cap
CORNERS = {
    "tt": ("tt", 1.8, 27, "nom"),
    "ss_cold": ("ss", 1.62, -40, "high"),
    "ss_hot": ("ss", 1.62, 85, "high"),
    "ff_cold": ("ff", 1.98, -40, "low"),
    "ff_hot": ("ff", 1.98, 85, "low"),
}

# The crossings of the specification's ranges, between the five corners: slow devices that
# are cold at the highest supply, fast devices that are hot at the lowest supply, and passives
# at the other end from the transistors. Same fields as CORNERS.
CROSSINGS = {
    "ss_cold_1v98": ("ss", 1.98, -40, "high"),
    "ff_hot_1v62": ("ff", 1.62, 85, "low"),
    "ss_hot_passives_low": ("ss", 1.62, 85, "low"),
    "ff_cold_passives_high": ("ff", 1.98, -40, "high"),
}


def header(process="tt", vdd=1.8, temp=27, passives="nom", mismatch=False, seed=1):
    if not COMBINED.is_dir():
        raise FileNotFoundError(f"sky130A combined models not found under {COMBINED}")
    cont = COMBINED / "continuous"
    corner = "typical" if passives == "nom" else passives
    rescap = f"res_{corner}__cap_{corner}"
    lines = [
        f"* {process} {vdd} V {temp} C",
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {cont}/parameters_fet_{process}.spice",
        f".include {cont}/parameters_res_{passives}.spice",
        f".include {cont}/parameters_cap_{passives}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/{rescap}.spice",
        f".include {COMBINED}/rescap/{rescap}__lin.spice",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines) + "\n"


def corner_header(name, **kw):
    process, vdd, temp, passives = CORNERS[name]
    return header(process, vdd, temp, passives, **kw)
