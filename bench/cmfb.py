"""Phase margin of both common-mode loops by double injection at the error amplifier's output.

Both loops are broken in a copy of the netlist between the amplifier output (amp) and the gate
of the level shifter (XMLS). With their injection sources at zero the breaks are plain wires,
so each loop is measured with the other one closed. Middlebrook's method needs two runs at the
same break, one with a series voltage and one with a shunt current.
"""

import re
import sys

from danaif import measure
from danaif.filterbench import ROOT, Filter, Setup

LEVEL_SHIFTER = "XMLS"
AMPLIFIER_OUT = "amp"
LOOPS = {"x": "Xcmx", "y": "Xcmy"}


def probe_cells(netlist_text):
    """A copy of danaif_cmfb with the amplifier output broken and the injection sources at it."""
    match = re.search(r"^\.subckt danaif_cmfb (.*?)$(.*?)^\.ends.*?$", netlist_text, re.S | re.M | re.I)
    if not match:
        raise RuntimeError("no .subckt danaif_cmfb in the netlist")
    ports, body = match.group(1), match.group(2)
    pattern = re.compile(rf"^({LEVEL_SHIFTER}\s+\S+\s+){AMPLIFIER_OUT}(\s)", re.M | re.I)
    body, count = pattern.subn(r"\1gate_probe\2", body)
    if count != 1:
        raise RuntimeError(f"{LEVEL_SHIFTER} with its gate on {AMPLIFIER_OUT} not found in danaif_cmfb")
    injection = ("Vinj junction amp dc 0 ac 0\n"
                 "Vfwd junction gate_probe 0\n"
                 "Iinj vss junction dc 0 ac 0\n")
    return f".subckt danaif_cmfb_probe {ports}\n{body}{injection}.ends danaif_cmfb_probe\n"


def probe_top():
    text = (ROOT / "spice" / "danaif.spice").read_text()
    for instance in LOOPS.values():
        pattern = re.compile(rf"^({instance}\s.*\s)danaif_cmfb\s*$", re.M)
        text, count = pattern.subn(r"\1danaif_cmfb_probe", text)
        if count != 1:
            raise RuntimeError(f"instance {instance} of danaif_cmfb not found in spice/danaif.spice")
    return text


def session(setup):
    files = []
    for name, text in (("probe_top", probe_top()), ("probe_cells", probe_cells(setup.netlist.read_text()))):
        path = setup.workdir / f"{name}.spice"
        path.write_text(text)
        files.append(path)
    return Filter(setup, levels=files, saved=(), name="cmfb")


def loop_gain(bench, loop, narrow, code):
    node = f"xdut.{LOOPS[loop].lower()}"
    vectors = f"v({node}.amp) v({node}.junction) i(v.{node}.vinj) i(v.{node}.vfwd)"
    runs = {}
    for kind, (volts, amps) in (("voltage", (1, 0)), ("current", (0, 1))):
        bench.command(f"alter v.{node}.vinj acmag = {volts}", f"alter i.{node}.iinj acmag = {amps}")
        freq, vectors_read = bench.ac(code, narrow, start=10, stop=1e9, points=20, vector=vectors,
                                      name=f"cmfb_{loop}", columns=4)
        runs[kind] = vectors_read
    bench.command(f"alter v.{node}.vinj acmag = 0", f"alter i.{node}.iinj acmag = 0")
    amp, forward, _, _ = runs["voltage"]
    _, _, into_amp, into_gate = runs["current"]
    tv = -amp / forward
    ti = -into_amp / into_gate
    return freq, measure.middlebrook(tv, ti)


def main(setup=None):
    setup = setup or Setup.pick()
    margins = []
    with session(setup) as bench:
        for loop in LOOPS:
            for narrow in (True, False):
                for code in (0, 31):
                    freq, gain = loop_gain(bench, loop, narrow, code)
                    margin = measure.phase_margin(freq, gain)
                    crossing = measure.crossover(freq, gain)
                    mode = "narrow" if narrow else "wide"
                    print(f"pm_{loop}_{mode}_code{code}_deg = {margin:.2f}")
                    print(f"ugf_{loop}_{mode}_code{code}_mhz = {crossing / 1e6:.3f}")
                    margins.append(margin)
    print(f"pm_deg = {min(margins):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
