"""Phase margin of both common-mode loops by double injection at the error amplifier's output.

Each loop is opened in a copy of the netlist between the amplifier output (amp) and the gate of
the level shifter (XMLS), with every other loop closed. Middlebrook's method needs two runs at
the same break, one with a series voltage and one with a shunt current.
"""

import re
import sys

from danaif import measure
from danaif.filterbench import ROOT, Setup, circuit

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
    injection = ("Vinj junction amp dc 0 ac {inject_v}\n"
                 "Vfwd junction gate_probe 0\n"
                 "Iinj vss junction dc 0 ac {inject_i}\n")
    return f".subckt danaif_cmfb_probe {ports}\n{body}{injection}.ends danaif_cmfb_probe\n"


def probe_top(loop):
    text = (ROOT / "spice" / "danaif.spice").read_text()
    instance = LOOPS[loop]
    pattern = re.compile(rf"^({instance}\s.*\s)danaif_cmfb\s*$", re.M)
    text, count = pattern.subn(r"\1danaif_cmfb_probe", text)
    if count != 1:
        raise RuntimeError(f"instance {instance} of danaif_cmfb not found in spice/danaif.spice")
    return text


def loop_gain(setup, loop, narrow, code):
    files = []
    for name, text in (("probe_cells", probe_cells(setup.netlist.read_text())),
                       ("probe_top", probe_top(loop))):
        path = setup.workdir / f"{name}_{loop}.spice"
        path.write_text(text)
        files.append(path)
    levels = [files[1], files[0]]
    node = f"xdut.{LOOPS[loop].lower()}"
    quiet = "Vsp sp vss 0\nVsn sn vss 0"
    runs = {}
    for kind, (volts, amps) in (("voltage", (1, 0)), ("current", (0, 1))):
        control = f"""
.param inject_v={volts} inject_i={amps}
.control
set num_threads=1
ac dec 20 10 1g
wrdata loop.dat v({node}.amp) v({node}.junction) i(v.{node}.vinj) i(v.{node}.vfwd)
.endc
.end
"""
        setup.run(circuit(setup, code, narrow, source=quiet, levels=levels) + control, f"cmfb_{loop}")
        freq, vectors = measure.read_wrdata(setup.workdir / "loop.dat", 4, complex=True)
        runs[kind] = vectors
    amp, forward, _, _ = runs["voltage"]
    _, _, into_amp, into_gate = runs["current"]
    tv = -amp / forward
    ti = -into_amp / into_gate
    gain = measure.middlebrook(tv, ti)
    return freq, gain


def main(setup=None):
    setup = setup or Setup.pick()
    margins = []
    for loop in LOOPS:
        for narrow in (True, False):
            for code in (0, 31):
                freq, gain = loop_gain(setup, loop, narrow, code)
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
