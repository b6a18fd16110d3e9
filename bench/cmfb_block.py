"""Common-mode loop on a stand-in node pair: operating point, loop gain by double injection, start-up."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from danaif import kit, spice

ROOT = Path(__file__).resolve().parent.parent
BLOCK = ROOT / "spice" / "danaif_cmfb.spice"
WORK = ROOT / "build" / "cmfb"

VREF = 1.1
NFIX = 10e-6
NODE_CAP = 1.0e-12

# x pair sink current standing for each trim code. The unit current is 11.5 uA at 0.55 mA
# rather than 0.55 mA / 44, because the sinks sit at 1.1 V against 0.74 V on their diode and
# carry 8% more than their share. The y pair runs on the same unit current.
SINKS = {"code0": 0.3e-3, "nominal": 0.55e-3, "code31": 1.1e-3}
UNIT_PER_SINK = 11.5e-6 / 0.55e-3

# units per side: sink (nfet W=4 L=1), fixed load and steered load (pfet W=10 L=1)
PAIRS = {"x": (44, 37, 8), "y": (16, 12, 4)}

SETTLE_START = 3e-6
SETTLE_MV = 10.0
STOP = 4e-6
SAT_MARGIN = 0.05
SWITCHES = ("xmk",)


def junctions(w, nf):
    area = 0.29 * w
    perimeter = 2 * (w / nf + 0.29) * math.ceil((nf + 1) / 2)
    return f"nf={nf} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def mos(name, d, g, s, kind, w, l, nf=1):
    body = "vdd" if kind == "pfet" else "0"
    return f"{name} {d} {g} {s} {body} sky130_fd_pr__{kind}_01v8 W={w} L={l} {junctions(w, nf)}"


def open_copy(text):
    """Return danaif_cmfb as danaif_cmfb_open, with the gate of XMLS taken off amp.

    The copy has the ports `p n vref ctl nfix nbias vdd vss amp gate`: `amp` is the amplifier output
    with the compensation network and `gate` is the gate of the level shifter XMLS. A deck that
    includes the block and this copy instantiates the copy and joins the two ports through its
    own sources: `Vinj gate amp dc 0 ac 1` gives Tv = -v(amp)/v(gate), then `Vinj gate amp 0`
    with `Iinj 0 gate dc 0 ac 1` gives Ti = i(Vinj)/(1 - i(Vinj)), and
    T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    lines = []
    found = 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "danaif_cmfb":
            line = line.replace("danaif_cmfb", "danaif_cmfb_open", 1) + " amp gate"
        elif words and words[0].lower() == ".ends":
            line = ".ends danaif_cmfb_open"
        elif words and words[0].upper() == "XMLS":
            if words[2].lower() != "amp":
                raise ValueError(f"XMLS gate is not on amp: {line}")
            words[2] = "gate"
            line = " ".join(words)
            found += 1
        lines.append(line)
    if found != 1:
        raise ValueError("danaif_cmfb has no single XMLS")
    return "\n".join(lines) + "\n"


def standin(sink, pair="x", node_cap=NODE_CAP):
    sinks, fixed, steered = PAIRS[pair]
    unit = UNIT_PER_SINK * sink
    return "\n".join([
        "* stand-in bias",
        f"Iunit vdd nb {unit:.6g}",
        mos("XMNB", "nb", "nb", "0", "nfet", 4, 1),
        mos("XMPF", "pf", "nb", "0", "nfet", 4, 1),
        mos("XMPD", "pf", "pf", "vdd", "pfet", 10, 1),
        f"Ifix vdd nfix {NFIX:.6g}",
        mos("XMFX", "nfix", "nfix", "0", "nfet", 4, 1),
        f"Vref vref 0 {VREF}",
        "",
        "* stand-in node pair",
        mos("XMSP", "xp", "nb", "0", "nfet", 4 * sinks, 1, sinks // 2),
        mos("XMSN", "xn", "nb", "0", "nfet", 4 * sinks, 1, sinks // 2),
        mos("XMFP", "xp", "pf", "vdd", "pfet", 10 * fixed, 1, fixed),
        mos("XMFN", "xn", "pf", "vdd", "pfet", 10 * fixed, 1, fixed),
        mos("XMCP", "xp", "ctl", "vdd", "pfet", 10 * steered, 1, steered),
        mos("XMCN", "xn", "ctl", "vdd", "pfet", 10 * steered, 1, steered),
        f"CXP xp 0 {node_cap:.3g}",
        f"CXN xn 0 {node_cap:.3g}",
        "",
    ])


def deck(case, body, control, title):
    block = BLOCK.read_text()
    supply = "" if body.startswith("Vdd ") else "Vdd vdd 0 {vdd}\n"
    return "\n".join([
        f"cmfb {title} {case.corner} {case.sink_name} {case.pair}",
        kit.corner_header(case.corner),
        block,
        open_copy(block),
        supply + body,
        standin(case.sink, case.pair, case.node_cap),
        control,
        ".end",
        "",
    ])


class Case:
    def __init__(self, corner, sink_name, pair="x", node_cap=NODE_CAP):
        self.corner = corner
        self.sink_name = sink_name
        self.sink = SINKS[sink_name]
        self.pair = pair
        self.node_cap = node_cap
        self.work = WORK / f"{pair}_{node_cap * 1e12:g}p_{corner}_{sink_name}"

    def run(self, body, control, title):
        return spice.run(deck(self, body, control, title), self.work, name=title)


def instance_parameter(path, kind, param):
    return f"@m.{path}.msky130_fd_pr__{kind}_01v8[{param}]"


def mosfets():
    """Every MOSFET of the block (inside Xcm) and of the stand-in, with its kind."""
    found = []
    for line in BLOCK.read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM"):
            found.append((f"xcm.{words[0].lower()}", "pfet" if "pfet" in line else "nfet"))
    for name in ("xmsp", "xmfp", "xmcp", "xmnb", "xmpf", "xmpd", "xmfx"):
        found.append((name, "pfet" if name in ("xmfp", "xmcp", "xmpd") else "nfet"))
    return found


def operating_point(case):
    params = ("id", "vds", "vdsat")
    lines = []
    for path, kind in mosfets():
        for param in params:
            vector = f"{path.replace('.', '_')}_{param}"
            lines.append(f"let {vector} = {instance_parameter(path, kind, param)}")
            lines.append(f"print {vector}")
    body = "Vblock vdd vddb 0\nXcm xp xn vref ctl nfix nb vddb 0 danaif_cmfb\n"
    control = "\n".join([
        ".control",
        "set num_threads=1",
        "op",
        "let vcm = (v(xp) + v(xn)) / 2",
        "let iblock = i(vblock)",
        "print vcm v(ctl) v(xcm.amp) iblock",
        *lines,
        ".endc",
    ])
    out = case.run(body, control, "op")
    devices = {}
    for path, _ in mosfets():
        key = path.replace(".", "_")
        devices[path] = {p: spice.value(out, f"{key}_{p}") for p in params}
    return {
        "vcm": spice.value(out, "vcm"),
        "ctl": spice.value(out, "v(ctl)"),
        "amp": spice.value(out, "v(xcm.amp)"),
        "iblock": spice.value(out, "iblock"),
        "sink": abs(devices["xmsp"]["id"]),
        "steered": abs(devices["xmcp"]["id"]),
        "devices": devices,
    }


def unsaturated(op, margin=0.0):
    """Devices whose |Vds| exceeds Vdsat by less than margin; the kick switches are left out."""
    low = []
    for path, d in op["devices"].items():
        if path.split(".")[-1].startswith(SWITCHES):
            continue
        if abs(d["vds"]) - abs(d["vdsat"]) < margin:
            low.append(f"{path} vds {abs(d['vds']):.3f} vdsat {abs(d['vdsat']):.3f}")
    return low


def complex_table(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * columns:
        raise spice.SimulationError(f"{path}: {data.shape[1]} columns, expected {3 * columns}")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]


def loop_gain(case):
    """Middlebrook's double injection at the amplifier output; returns f, T and the amplifier gain."""
    common = "Xcm xp xn vref ctl nfix nb vdd 0 amp gate danaif_cmfb_open\n"
    sweep = "ac dec 40 1 1e9"

    body = common + "Vinj gate amp dc 0 ac 1\n"
    control = "\n".join([".control", "set num_threads=1", sweep,
                         "wrdata tv.dat v(amp) v(gate) v(xcm.sense)", ".endc"])
    case.run(body, control, "tv")

    body = common + "Vinj gate amp dc 0\nIinj 0 gate dc 0 ac 1\n"
    control = "\n".join([".control", "set num_threads=1", sweep, "wrdata ti.dat i(vinj)", ".endc"])
    case.run(body, control, "ti")

    freq, (v_return, v_forward, v_sense) = complex_table(case.work / "tv.dat", 3)
    _, (i_return,) = complex_table(case.work / "ti.dat", 1)
    tv = -v_return / v_forward
    ti = i_return / (1 - i_return)
    loop = (tv * ti - 1) / (tv + ti + 2)
    return freq, loop, -v_return / v_sense


def margin(freq, loop):
    """Phase margin and unity-gain frequency where |T| last falls through 1."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    falls = np.where((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise spice.SimulationError("|T| never falls through 1")
    k = falls[-1]
    x = math.log(magnitude[k]) / (math.log(magnitude[k]) - math.log(magnitude[k + 1]))
    unity = math.exp(math.log(freq[k]) + x * math.log(freq[k + 1] / freq[k]))
    return 180 + phase[k] + x * (phase[k + 1] - phase[k]), unity, len(falls)


def startup(case):
    vdd = kit.CORNERS[case.corner][1]
    body = f"Vdd vdd 0 pwl(0 0 1u {vdd})\nXcm xp xn vref ctl nfix nb vdd 0 danaif_cmfb\n"
    vectors = "v(xp) v(xn) v(ctl) v(xcm.amp) v(xcm.sense)"
    control = "\n".join([".control", "set num_threads=1", f"save {vectors}",
                         f"tran 2n {STOP:g} 0 5n", f"wrdata startup.dat {vectors}", ".endc"])
    case.run(body, control, "startup")
    data = spice.read_table(case.work / "startup.dat", 5)
    time = data[:, 0]
    xp, xn, sense = data[:, 1], data[:, 3], data[:, 9]
    error = np.abs((xp + xn) / 2 - VREF) * 1e3
    outside = np.where(error > SETTLE_MV)[0]
    settled = time[outside[-1] + 1] if len(outside) else time[0]
    below_range = np.where(sense < VREF - 0.3)[0]
    return {
        "error_mv": float(error[time >= SETTLE_START].max()),
        "settle_us": float(settled * 1e6),
        "below_range_us": float(time[below_range[-1]] * 1e6) if len(below_range) else 0.0,
    }


def evaluate(case, with_startup=True):
    op = operating_point(case)
    freq, loop, gain = loop_gain(case)
    pm, unity, crossings = margin(freq, loop)
    result = {
        "case": case, "op": op, "pm_deg": pm, "ugf_mhz": unity / 1e6, "crossings": crossings,
        "gain_db": 20 * math.log10(abs(gain[0])), "loop_db": 20 * math.log10(abs(loop[0])),
    }
    if with_startup:
        result["startup"] = startup(case)
    return result


def report(r):
    case, op = r["case"], r["op"]
    print(f"case {case.pair} {case.corner} {case.sink_name}")
    print(f"sink_ma = {op['sink'] * 1e3:.4f}")
    print(f"vcm_error_mv = {(op['vcm'] - VREF) * 1e3:.3f}")
    print(f"ctl_v = {op['ctl']:.4f}")
    print(f"amp_v = {op['amp']:.4f}")
    print(f"steered_ua = {op['steered'] * 1e6:.2f}")
    print(f"block_ua = {op['iblock'] * 1e6:.2f}")
    print(f"amp_gain_db = {r['gain_db']:.2f}")
    print(f"loop_gain_db = {r['loop_db']:.2f}")
    print(f"pm_deg = {r['pm_deg']:.2f}")
    print(f"ugf_mhz = {r['ugf_mhz']:.3f}")
    if r["crossings"] > 1:
        print(f"warning: |T| falls through 1 at {r['crossings']} frequencies, the last one is used")
    if "startup" in r:
        s = r["startup"]
        print(f"startup_error_mv = {s['error_mv']:.3f}")
        print(f"startup_settle_us = {s['settle_us']:.3f}")
        print(f"startup_below_range_us = {s['below_range_us']:.3f}")
    for line in unsaturated(op, SAT_MARGIN):
        print(f"warning: less than {SAT_MARGIN} V above saturation: {line}")
    print()


def table(results):
    header = "| pair | corner | sink | pm (deg) | ugf (MHz) | amp gain (dB) | ctl (V) | steered (uA) | block (uA) | vcm error (mV) | settled (us) |"
    print(header)
    print("|" + "---|" * (header.count("|") - 1))
    for r in results:
        case, op = r["case"], r["op"]
        settled = f"{r['startup']['settle_us']:.2f}" if "startup" in r else "-"
        print(f"| {case.pair} | {case.corner} | {case.sink_name} | {r['pm_deg']:.1f} | {r['ugf_mhz']:.2f} "
              f"| {r['gain_db']:.1f} | {op['ctl']:.3f} | {op['steered'] * 1e6:.1f} | {op['iblock'] * 1e6:.1f} "
              f"| {(op['vcm'] - VREF) * 1e3:.2f} | {settled} |")


def check(results):
    failures = []
    for r in results:
        name = f"{r['case'].pair} {r['case'].corner} {r['case'].sink_name}"
        if r["pm_deg"] < 55:
            failures.append(f"{name}: phase margin {r['pm_deg']:.1f} deg")
        if r["gain_db"] < 40:
            failures.append(f"{name}: amplifier gain {r['gain_db']:.1f} dB")
        if abs(r["op"]["vcm"] - VREF) * 1e3 > SETTLE_MV:
            failures.append(f"{name}: common mode {(r['op']['vcm'] - VREF) * 1e3:.1f} mV off")
        if unsaturated(r["op"]):
            failures.append(f"{name}: devices in triode")
        if "startup" in r and r["startup"]["error_mv"] > SETTLE_MV:
            failures.append(f"{name}: start-up error {r['startup']['error_mv']:.1f} mV after 3 us")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS), choices=list(kit.CORNERS))
    parser.add_argument("--sinks", nargs="+", default=list(SINKS), choices=list(SINKS))
    parser.add_argument("--pair", default="x", choices=list(PAIRS))
    parser.add_argument("--no-startup", action="store_true")
    args = parser.parse_args(argv)

    cases = [Case(c, s, args.pair) for c in args.corners for s in args.sinks]
    # two ngspice processes at a time, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(lambda c: evaluate(c, not args.no_startup), cases))
    for r in results:
        report(r)
    table(results)
    print(f"pm_deg_least = {min(r['pm_deg'] for r in results):.2f}")
    print(f"amp_gain_db_least = {min(r['gain_db'] for r in results):.2f}")
    failures = check(results)
    for line in failures:
        print(f"FAIL {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
