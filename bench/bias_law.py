#!/usr/bin/env python3
"""Trim law, supply pushing and vcm_ref replica of danaif_bias at the signoff corners."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from danaif import kit, spice  # noqa: E402

NETLIST = ROOT / "spice" / "danaif_bias.spice"
WORK = ROOT / "build" / "bias"
PINS = ["trim4", "trim3", "trim2", "trim1", "trim0", "narrow"]

# trim law, from the finger counts in danaif_bias
I0 = 10e-6 * 16 / 16 * 15 / 36 * 53 / 40
RATIO = (1 + 7 / 16, 1 + 16 / 15)
FINE_BASE = 53
DIODE = 40

# sweep
CODES = list(range(32))
STEP = 0.1
VDD_RANGE = (1.62, 1.98)
NARROW_OFF_CODES = [0, 16, 31]
TAIL_UNITS = 40

# limits
LAW_TOL = 2.0
STEP_RANGE = (3.0, 6.5)
PROBE_TOL = 10.0
NFIX = (10e-6, 5.0)
PUSH_TOL = 0.3
WIDE_RATIO = (0.88, 0.95)
VCM_RANGE = (1.0, 1.3)

POINTS = {**kit.CORNERS, **kit.CROSSINGS}


def law(code):
    bits = [(code >> k) & 1 for k in range(5)]
    fine = 4 * bits[2] + 2 * bits[1] + bits[0]
    return (I0 * RATIO[0] ** bits[3] * RATIO[1] ** bits[4]
            * (1 + fine / FINE_BASE) / (1 - fine / DIODE))


def fet(kind, name, drain, gate, source, body, width, length=1, fingers=1):
    area = 0.29 * width * (fingers + 1) / (2 * fingers)
    perimeter = (width / fingers + 0.29) * (fingers + 1)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}fet_01v8 W={width} L={length} "
            f"nf={fingers} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def setting(code, supply, narrow=True):
    bits = [(code >> k) & 1 for k in (4, 3, 2, 1, 0)] + [int(narrow)]
    cmds = [f"alter vsup dc = {supply}", f"alter vprobe dc = {supply}"]
    cmds += [f"alter v{pin} dc = {supply * bit}" for pin, bit in zip(PINS, bits)]
    return cmds + ["op"]


def deck(corner):
    process, vdd, temp, passives = POINTS[corner]
    lines = [
        f"danaif_bias trim law at {corner}",
        kit.header(process, vdd, temp, passives),
        f".include {NETLIST}",
        f"vsup vdd 0 {vdd}",
        f"vprobe vddp 0 {vdd}",
        "iref vdd ref 20u",
        "rref vdd ref 10meg",
    ]
    for pin in PINS:
        lines += [f"v{pin} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} 1k"]
    lines += [
        "xbias ref trim4 trim3 trim2 trim1 trim0 narrow nbias nfix pbias_x pbias_y vcm_ref vdd 0 danaif_bias",
        "* unit probes, the load units with their drains at vcm_ref as in the tank",
        fet("n", "probe_n", "dn", "nbias", "0", "0", 4), "vdn dn 0 0.3",
        fet("p", "probe_p", "dp", "pbias_x", "vddp", "vddp", 10, 0.5), "edp dp_drive 0 vcm_ref 0 1",
        "vdp dp_drive dp 0",
        fet("p", "probe_r", "dr", "pbias_y", "vddp", "vddp", 10, 0.5), "edr dr_drive 0 vcm_ref 0 1",
        "vdr dr_drive dr 0",
        fet("n", "probe_f", "df", "nfix", "0", "0", 4), "vdf df 0 0.3",
        "* gyrator pair on its tail, drains held at the tank common mode",
        fet("n", "pair_p", "pair_in", "vcm_ref", "tail", "0", 45, 0.5, 6),
        fet("n", "pair_n", "pair_in", "vcm_ref", "tail", "0", 45, 0.5, 6),
        "epair pair_d 0 vcm_ref 0 1",
        "vpair pair_d pair_in 0",
    ]
    lines += [fet("n", f"tail{k}", "tail", "nbias", "0", "0", 4) for k in range(TAIL_UNITS)]
    lines += [".control", "set num_threads=1"]

    for code in CODES:
        lines += setting(code, vdd)
        lines += [
            f"let iu_{code} = -i(vdn)", f"let ip_{code} = -i(vdp)", f"let ir_{code} = -i(vdr)",
            f"let ifix_{code} = -i(vdf)", f"let itail_{code} = i(vpair) / {TAIL_UNITS}",
            f"let vcm_{code} = v(vcm_ref)", f"let vtail_{code} = v(tail)",
            f"let vdsat_{code} = @m.xtail0.msky130_fd_pr__nfet_01v8[vdsat]",
            f"let isup_{code} = -i(vsup)",
            f"print iu_{code} ip_{code} ir_{code} ifix_{code} itail_{code}",
            f"print vcm_{code} vtail_{code} vdsat_{code} isup_{code}",
        ]
        for sign, name in ((-1, "dn"), (1, "up")):
            supply = round(vdd + sign * STEP, 3)
            if VDD_RANGE[0] - 1e-9 <= supply <= VDD_RANGE[1] + 1e-9:
                lines += setting(code, supply)
                lines += [f"let iu_{name}_{code} = -i(vdn)", f"let ip_{name}_{code} = -i(vdp)",
                          f"print iu_{name}_{code} ip_{name}_{code}"]
    for code in NARROW_OFF_CODES:
        lines += setting(code, vdd, narrow=False)
        lines += [f"let ip_off_{code} = -i(vdp)", f"print ip_off_{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pushing(out, name, code, nominal):
    changes = [abs(spice.value(out, f"{name}_{side}_{code}") / nominal - 1) * 100
               for side in ("dn", "up") if spice.values(out, f"{name}_{side}_{code}")]
    return max(changes)


def measure(corner):
    out = spice.run(deck(corner), WORK / corner, name="bias_law")
    rows = []
    for code in CODES:
        row = {key: spice.value(out, f"{key}_{code}")
               for key in ("iu", "ip", "ir", "ifix", "itail", "vcm", "vtail", "vdsat", "isup")}
        row["push"] = pushing(out, "iu", code, row["iu"])
        row["pbias_push"] = pushing(out, "ip", code, row["ip"])
        rows.append(row)
    off = {code: spice.value(out, f"ip_off_{code}") / rows[code]["ip"] for code in NARROW_OFF_CODES}
    return rows, off


def percent(value, reference):
    return (value / reference - 1) * 100


def report(corner, rows, off):
    print(f"\n{corner}")
    print(" code  I_u uA  law %  step %  x load %  y load %  tail %  nfix uA  push %  "
          "vcm_ref V  tail V  margin V")
    steps = []
    for code, row in enumerate(rows):
        step = percent(row["iu"], rows[code - 1]["iu"]) if code else float("nan")
        if code:
            steps.append(step)
        print(f" {code:4d} {row['iu'] * 1e6:7.3f} {percent(row['iu'], law(code)):+6.2f} {step:7.2f} "
              f"{percent(row['ip'], row['iu']):+9.2f} {percent(row['ir'], row['iu']):+9.2f} "
              f"{percent(row['itail'], row['iu']):+7.2f} {row['ifix'] * 1e6:8.3f} {row['push']:7.3f} "
              f"{row['vcm']:10.3f} {row['vtail']:7.3f} {row['vtail'] - row['vdsat']:9.3f}")
    figures = {
        "iu_code0_ua": rows[0]["iu"] * 1e6,
        "iu_code16_ua": rows[16]["iu"] * 1e6,
        "iu_code31_ua": rows[31]["iu"] * 1e6,
        "span": rows[31]["iu"] / rows[0]["iu"],
        "step_min_pct": min(steps),
        "step_max_pct": max(steps),
        "law_err_max_pct": max(abs(percent(r["iu"], law(c))) for c, r in enumerate(rows)),
        "x_load_err_max_pct": max(abs(percent(r["ip"], r["iu"])) for r in rows),
        "y_load_err_max_pct": max(abs(percent(r["ir"], r["iu"])) for r in rows),
        "x_load_wide_min": min(off.values()),
        "x_load_wide_max": max(off.values()),
        "nfix_ua": rows[16]["ifix"] * 1e6,
        "push_max_pct": max(r["push"] for r in rows),
        "pbias_push_max_pct": max(r["pbias_push"] for r in rows),
        "vcm_ref_min": min(r["vcm"] for r in rows),
        "vcm_ref_max": max(r["vcm"] for r in rows),
        "tail_margin_min": min(r["vtail"] - r["vdsat"] for r in rows),
        "tail_margin_max": max(r["vtail"] - r["vdsat"] for r in rows),
        "supply_ua_code16": rows[16]["isup"] * 1e6,
    }
    for name, number in figures.items():
        print(f"{corner}_{name} = {number:.4g}")

    failures = []
    if figures["law_err_max_pct"] > LAW_TOL:
        failures.append("law")
    if figures["step_min_pct"] < STEP_RANGE[0] or figures["step_max_pct"] > STEP_RANGE[1]:
        failures.append("step")
    if max(figures["x_load_err_max_pct"], figures["y_load_err_max_pct"]) > PROBE_TOL:
        failures.append("probes")
    if abs(percent(rows[16]["ifix"], NFIX[0])) > NFIX[1]:
        failures.append("nfix")
    if figures["x_load_wide_min"] < WIDE_RATIO[0] or figures["x_load_wide_max"] > WIDE_RATIO[1]:
        failures.append("narrow")
    if figures["push_max_pct"] > PUSH_TOL:
        failures.append("pushing")
    if figures["vcm_ref_min"] < VCM_RANGE[0] or figures["vcm_ref_max"] > VCM_RANGE[1]:
        failures.append("vcm_ref")
    print(f"{corner}: " + ("pass" if not failures else "out of limits in " + ", ".join(failures)))
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", nargs="+", default=list(kit.CORNERS), choices=list(POINTS))
    args = parser.parse_args(argv)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(measure, args.corner))
    failed = [corner for corner, (rows, off) in zip(args.corner, results) if report(corner, rows, off)]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
