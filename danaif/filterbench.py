"""The whole filter under the specification's bench set-up, as ngspice decks."""

import os
from dataclasses import dataclass, field
from pathlib import Path

from danaif import kit, measure, spice, trim
from danaif.trim import bits

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["danaif_bias", "danaif_gm_in", "danaif_core", "danaif_cmfb", "danaif_buf"]
LEVELS = ["danaif"]
EXTRACTED = ROOT / "build" / "extracted" / "danaif_core.spice"


@dataclass
class Setup:
    """Where the models, netlist and run folder come from, and the corner's supply."""

    header: Path
    netlist: Path
    workdir: Path
    vdd: float
    corner: str
    seed: str = ""
    counter: dict = field(default_factory=dict)

    @classmethod
    def from_env(cls):
        """Under signoff: every SIGNOFF_ variable must be there."""
        need = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
        missing = [name for name in need if not os.environ.get(name)]
        if missing:
            raise RuntimeError(f"not run by signoff: {', '.join(missing)} unset")
        return cls(Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                   Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                   os.environ["SIGNOFF_CORNER"], os.environ.get("SIGNOFF_SEED", ""))

    @classmethod
    def local(cls, corner, workdir, mismatch=False, seed=1, conditions=None, extracted=False, core=None):
        """Outside signoff: the kit header and the leaf netlists from spice/.

        conditions = (process, vdd, temp, passives) for a point that is not a named corner.
        extracted takes the drawn core from `make extract` in place of its schematic, and core
        takes the core from that netlist file in place of either.
        """
        workdir = Path(workdir).resolve()
        workdir.mkdir(parents=True, exist_ok=True)
        process, vdd, temp, passives = conditions or kit.CORNERS[corner]
        header = workdir / "header.spice"
        header.write_text(kit.header(process, vdd, temp, passives, mismatch=mismatch, seed=seed))
        netlist = workdir / "cells.spice"
        leaves = {leaf: ROOT / "spice" / f"{leaf}.spice" for leaf in LEAVES}
        if core is not None:
            core = Path(core)
            if not core.is_file():
                raise FileNotFoundError(f"{core} missing")
            leaves["danaif_core"] = core
        elif extracted:
            if not EXTRACTED.is_file():
                raise FileNotFoundError(f"{EXTRACTED} missing: run make extract")
            leaves["danaif_core"] = EXTRACTED
        netlist.write_text("".join(path.read_text() for path in leaves.values()))
        return cls(header, netlist, workdir, vdd, corner, str(seed) if mismatch else "")

    @classmethod
    def pick(cls, corner="tt", workdir="build/local"):
        if os.environ.get("SIGNOFF_DIR"):
            return cls.from_env()
        return cls.local(corner, Path(workdir) / corner)

    def unique(self, name):
        """name, then name1, name2 and so on, so that no two runs of a bench share a deck or log."""
        count = self.counter.get(name, 0)
        self.counter[name] = count + 1
        return f"{name}{count}" if count else name

    def run(self, deck, name):
        return spice.run(deck, self.workdir, name=self.unique(name))


SUPPLY_RANGE = (1.62, 1.98)


def pushing_supplies(vdd):
    """Supplies 100 mV from vdd that stay inside the range, for the centre's pushing."""
    low, high = SUPPLY_RANGE
    steps = [round(vdd + delta, 3) for delta in (-0.1, 0.1)]
    inside = [v for v in steps if low - 1e-9 <= v <= high + 1e-9]
    # The typical corner is pushed both ways; a corner at either end of the range only inward.
    return inside


DUT = "Xdut inp inn outp outn narrow trim4 trim3 trim2 trim1 trim0 iref vdd_pin vss danaif"


PINS = (*trim.BITS, "narrow")
QUIET = "Vsp sp vss dc 0 ac 0.5\nVsn sn vss dc 0 ac -0.5"


def pin_levels(code, narrow):
    return {**bits(code), "narrow": int(narrow)}


def preamble(setup, code, narrow, title, vdd=None, supply="", options="", levels=(), switched=False):
    """Title, models, supply, reference current and the trim and mode pins; blocks follow.

    switched drives each pin's 1 kohm from a controlled source of gain 0 or 1 on vdd, which a
    session alters to change the code or the mode. Its output follows vdd, ripple included, as
    the resistor's end on vdd does.
    """
    vdd = setup.vdd if vdd is None else vdd
    includes = "\n".join(f".include {path}" for path in levels)
    if switched:
        pins = "\n".join(f"E{name} {name}_level vss vdd vss {level}\nR{name} {name}_level {name} 1k"
                          for name, level in pin_levels(code, narrow).items())
    else:
        pins = "\n".join(f"R{name} {'vdd' if level else 'vss'} {name} 1k"
                          for name, level in pin_levels(code, narrow).items())
    return f"""{title}, code {code}, {'narrow' if narrow else 'wide'} mode, vdd {vdd}
.include {setup.header}
.include {setup.netlist}
{includes}
.option {options or 'reltol=1e-4'}

* supply and reference
Vss vss 0 0
Vdd vdd vss {supply or vdd}
Vidd vdd vdd_pin 0
Iref vdd iref 20u
Rref vdd iref 10meg

* trim and mode pins through 1 kohm
{pins}
"""


def circuit(setup, code, narrow, vdd=None, source="", options="", supply="", levels=None, dut=DUT,
            switched=False):
    """Title, models, and the filter with its bench set-up; the analysis follows."""
    levels = levels or [ROOT / "spice" / f"{level}.spice" for level in LEVELS]
    source = source or QUIET
    return preamble(setup, code, narrow, "danaif bench", vdd, supply, options, levels, switched) + f"""
* 100 ohm differential source
{source}
Rsp sp inp 50
Rsn sn inn 50

{dut}
Clp outp vss 0.5p
Cln outn vss 0.5p
"""


# KLU halves the time of an operating point and an AC sweep of the filter against the default
# sparse solver, with responses within 1e-8 of it. It is kept out of .noise, which it breaks.
SESSION_OPTIONS = "reltol=1e-4 klu"


class Filter:
    """The whole filter in one ngspice session, its pins, supply and sources altered between analyses.

    Each analysis starts from its own operating point, as in a run of its own, so the results
    are those of separate decks without parsing the netlist and the kit's models for each one.
    The sources must carry both the analyses' stimuli (an ac part for the AC runs, a transient
    function for the transients). saved names the only vectors that are kept, or all when empty.
    """

    def __init__(self, setup, source="", supply="", name="filter", saved=("v(outp)", "v(outn)"),
                 levels=None, dut=DUT):
        self.setup = setup
        self.code, self.narrow, self.vdd = 0, True, setup.vdd
        deck = circuit(setup, self.code, self.narrow, source=source, supply=supply, levels=levels,
                       dut=dut, options=SESSION_OPTIONS, switched=True) + ".end\n"
        self.session = spice.Session(deck, setup.workdir, name=setup.unique(name))
        if saved:
            self.session.command(f"save {' '.join(saved)}")

    def set(self, code=None, narrow=None, vdd=None):
        lines = []
        old = pin_levels(self.code, self.narrow)
        new = pin_levels(self.code if code is None else code, self.narrow if narrow is None else narrow)
        lines += [f"alter e{pin} gain = {level}" for pin, level in new.items() if level != old[pin]]
        if vdd is not None and vdd != self.vdd:
            lines.append(f"alter vdd dc = {vdd:g}")
        if lines:
            self.session.command(*lines)
        self.code = self.code if code is None else code
        self.narrow = self.narrow if narrow is None else narrow
        self.vdd = self.vdd if vdd is None else vdd

    def command(self, *lines):
        return self.session.command(*lines)

    def ac(self, code, narrow=True, vdd=None, start=100e6, stop=1e9, points=200,
           vector="v(outp)-v(outn)", name="ac", columns=None):
        """Frequency and the complex vector over the sweep, or the list of columns vectors."""
        self.set(code, narrow, self.setup.vdd if vdd is None else vdd)
        data = f"{self.setup.unique(name)}.dat"
        self.session.command(f"ac dec {points} {start:g} {stop:g}", f"wrdata {data} {vector}", "destroy all")
        freq, vectors = measure.read_wrdata(self.setup.workdir / data, columns or 1, complex=True)
        return (freq, vectors) if columns else (freq, vectors[0])

    def tran(self, code, step, stop, name, narrow=True, vectors=("v(outp)-v(outn)",)):
        """Time and each vector of a transient from the operating point, at most step apart."""
        self.set(code, narrow, self.setup.vdd)
        data = f"{self.setup.unique(name)}.dat"
        self.session.command(f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {data} {' '.join(vectors)}",
                             "destroy all")
        return measure.read_wrdata(self.setup.workdir / data, len(vectors))

    def close(self, check=True):
        self.session.close(check)

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.close(check=kind is None)


def trim_search(bench):
    """Trimmed (code, f0, (freq, response)) from the narrow-mode AC runs that the search asks for."""
    responses = {}

    def f0(code):
        responses[code] = bench.ac(code, True)
        return measure.peak(*responses[code])[0]

    code, found = trim.find_code(f0, target=trim.TARGET)
    return code, found, responses[code]


def ac_response(setup, code, narrow, vdd=None, start=100e6, stop=1e9, points=200):
    """Differential gain v(outp,outn) over the source's open-circuit voltage."""
    control = f"""
.control
set num_threads=1
ac dec {points} {start:g} {stop:g}
wrdata ac.dat v(outp)-v(outn)
.endc
.end
"""
    setup.run(circuit(setup, code, narrow, vdd) + control, "ac")
    freq, (response,) = measure.read_wrdata(setup.workdir / "ac.dat", 1, complex=True)
    return freq, response


def centre(setup, code, vdd=None):
    freq, response = ac_response(setup, code, True, vdd)
    return measure.peak(freq, response)[0]


def trimmed_code(setup):
    """The code whose narrow-mode centre lies closest to 401.5 MHz, searched on this very netlist."""
    with Filter(setup, name="trim") as bench:
        code, found, _ = trim_search(bench)
    return code, found


def sine_legs(tones, ac=False):
    """Differential sources for (frequency, open-circuit peak volts) tones, two per leg at most.

    ac gives the first source of each leg the AC drive of the trim search as well, which leaves
    the transient alone.
    """
    lines = []
    for leg, sign in (("p", 1), ("n", -1)):
        nodes = [f"s{leg}"] + [f"s{leg}{k + 2}" for k in range(len(tones) - 1)] + ["vss"]
        for k, (freq, amplitude) in enumerate(tones):
            drive = f"dc 0 ac {sign * 0.5:g} " if ac and k == 0 else ""
            lines.append(f"Vs{leg}{k + 1} {nodes[k]} {nodes[k + 1]} "
                         f"{drive}sin(0 {sign * amplitude / 2:.6g} {freq:.6g})")
    return "\n".join(lines)
