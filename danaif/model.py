"""Block runs that set the Verilog-A model's parameters, and ngspice runs of the model."""

import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from danaif import measure, section, spice
from danaif.filterbench import ROOT, circuit, preamble, pushing_supplies
from danaif.measure import MeasurementError

OSDI = ROOT / "build" / "model" / "danaif_bpf.osdi"
TOP = ROOT / "spice" / "danaif.spice"
LOAD = 0.5e-12
SWEEP = (100e6, 1.2e9, 1101)
RESPONSE = (100e6, 1e9, 200)

PINS = "trim4 trim3 trim2 trim1 trim0"
BIAS = f"Xbias iref {PINS} narrow nbias nfix pbias_x pbias_y vcm_ref vdd_pin vss danaif_bias"


@dataclass
class Parameters:
    """The model's instance parameters, named as in model/danaif_bpf.va."""

    f0_narrow: float
    q_narrow: float
    gain_narrow: float
    f0_wide: float
    q_wide: float
    gain_wide: float
    vdd_nom: float
    push: float
    supply_cm: float
    supply_dm: float
    c_in: float
    vo_cm: float
    r_out: float

    def card(self):
        values = " ".join(f"{name}={value:.9g}" for name, value in asdict(self).items())
        return f".model danaif_model danaif_bpf {values}"


def probe_level(workdir):
    """The top level with x brought out as two more ports, for the admittance runs."""
    text = TOP.read_text()
    head = ".subckt danaif "
    starts = [line for line in text.splitlines() if line.lower().startswith(head)]
    if len(starts) != 1 or text.count(".ends danaif\n") != 1:
        raise RuntimeError(f"{TOP}: expected one .subckt danaif and its .ends")
    probe = text.replace(starts[0], starts[0].replace(head, ".subckt danaif_probe ") + " xp xn")
    probe = probe.replace(".ends danaif\n", ".ends danaif_probe\n")
    path = Path(workdir) / "danaif_probe.spice"
    path.write_text(probe)
    return path


def _ac(start, stop, points):
    return f"ac lin {points} {start:g} {stop:g}"


def _read(setup, name, vectors):
    return measure.read_wrdata(setup.workdir / f"{name}.dat", vectors, complex=True)


def _probe_deck(setup, code, narrow, vdd, injection, supply=""):
    dut = (f"Xdut inp inn outp outn narrow {PINS} iref vdd_pin vss xp xn danaif_probe\n"
           f"{injection}")
    return circuit(setup, code, narrow, vdd=vdd, source="Vsp sp vss 0\nVsn sn vss 0", supply=supply,
                   levels=[probe_level(setup.workdir)], dut=dut)


def admittance(setup, code, narrow, vdd=None):
    """One side's differential admittance at x with the input quiet, and the DC at xp and xn."""
    name = f"adm_{'n' if narrow else 'w'}{code}_{vdd or setup.vdd:.3f}"
    injection = "Iip vss xp dc 0 ac 0.5\nIin vss xn dc 0 ac -0.5"
    control = f"""
.control
set num_threads=1
op
print v(xp) v(xn)
{_ac(*SWEEP)}
wrdata {name}.dat v(xp)-v(xn)
.endc
.end
"""
    out = setup.run(_probe_deck(setup, code, narrow, vdd, injection) + control, name)
    freq, (vx,) = _read(setup, name, 1)
    x_dc = (spice.value(out, "v(xp)"), spice.value(out, "v(xn)"))
    return freq, 1 / vx, x_dc


def supply_to_x(setup, code):
    """x common and differential mode a volt of supply ripple, narrow mode, input quiet."""
    control = f"""
.control
set num_threads=1
{_ac(*SWEEP)}
wrdata supx.dat (v(xp)+v(xn))/2 v(xp)-v(xn)
.endc
.end
"""
    deck = _probe_deck(setup, code, True, None, "", supply=f"dc {setup.vdd} ac 1")
    setup.run(deck + control, "supx")
    freq, (common, differential) = _read(setup, "supx", 2)
    return freq, common, differential


def transconductor(setup, code, narrow, x_dc):
    """Differential short-circuit current at x a volt of source, and the pins' voltage."""
    deck = preamble(setup, code, narrow, "danaif_gm_in with its source, x held") + f"""
* 100 ohm differential source
Vsp sp vss dc 0 ac 0.5
Vsn sn vss dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50

{BIAS}
Xgm inp inn xp xn nbias vcm_ref vss danaif_gm_in
* x held where the loops put it
Vxp xp vss {x_dc[0]:.6f}
Vxn xn vss {x_dc[1]:.6f}
"""
    name = f"gm_{'n' if narrow else 'w'}{code}"
    control = f"""
.control
set num_threads=1
{_ac(*SWEEP)}
wrdata {name}.dat i(vxp)-i(vxn) v(inp)-v(inn) (v(sp)-v(inp))/50
.endc
.end
"""
    setup.run(deck + control, name)
    freq, (current, pins, source_current) = _read(setup, name, 3)
    # ngspice counts a source's current from its + node through it, so into the drain is positive
    return freq, current, pins, source_current


def buffer(setup, code, narrow, x_dc, drive):
    """Both buffers into 0.5 pF from x held at its DC, with a drive at the inputs, outputs or supply."""
    ac_in, ac_out, supply = {
        "input": (0.5, 0, ""),
        "output": (0, 0.5, ""),
        "supply": (0, 0, f"dc {setup.vdd} ac 1"),
    }[drive]
    deck = preamble(setup, code, narrow, f"danaif_buf into {LOAD * 1e12:g} pF", supply=supply) + f"""
{BIAS}
Vxp xp vss dc {x_dc[0]:.6f} ac {ac_in}
Vxn xn vss dc {x_dc[1]:.6f} ac {-ac_in}
Xbp xp outp nfix vdd_pin vss danaif_buf
Xbn xn outn nfix vdd_pin vss danaif_buf
Clp outp vss {LOAD:g}
Cln outn vss {LOAD:g}
Iop vss outp dc 0 ac {ac_out}
Ion vss outn dc 0 ac {-ac_out}
"""
    name = f"buf_{drive}_{'n' if narrow else 'w'}{code}"
    control = f"""
.control
set num_threads=1
op
print v(outp) v(outn)
{_ac(*SWEEP)}
wrdata {name}.dat v(outp)-v(outn) (v(outp)+v(outn))/2
.endc
.end
"""
    out = setup.run(deck + control, name)
    freq, (differential, common) = _read(setup, name, 2)
    level = (spice.value(out, "v(outp)") + spice.value(out, "v(outn)")) / 2
    return freq, differential, common, level


def _at(freq, values, f):
    values = np.asarray(values, dtype=complex)
    return complex(np.interp(f, freq, values.real) + 1j * np.interp(f, freq, values.imag))


def _signed(value):
    return math.copysign(abs(value), value.real)


def _mode(setup, code, narrow):
    """Admittance, transconductor and buffer runs in one mode, and the section they make."""
    freq, y_x, x_dc = admittance(setup, code, narrow)
    tank = section.fit_tank(freq, y_x)
    gm = transconductor(setup, code, narrow, x_dc)
    buf = buffer(setup, code, narrow, x_dc, "input")
    grid, h = section.response(tank, gm[:2], buf[:2])
    return dict(section=section.section(grid, h), tank=tank, gm=gm, buffer=buf, x_dc=x_dc)


def extract(setup, code, full=True):
    """Every block run at one code, and the model parameters and block figures they give.

    Without full, only narrow mode and the output loading are run, for sweeps of the centre:
    wide mode then copies narrow mode and the supply terms are left at zero.
    """
    modes = {"narrow": _mode(setup, code, True)}
    if full:
        modes["wide"] = _mode(setup, code, False)
    narrow = modes["narrow"]
    f0 = narrow["section"].f0

    figures = {}
    for mode, run in modes.items():
        freq_gm, current = run["gm"][:2]
        freq_buf, gain = run["buffer"][:2]
        tank = run["tank"]
        f0_mode = run["section"].f0
        figures[f"gm_in_{mode}_ms"] = abs(_at(freq_gm, current, f0_mode)) * 1e3
        figures[f"c_x_{mode}_pf"] = tank.c * 1e12
        figures[f"g_x_{mode}_us"] = tank.g * 1e6
        figures[f"l_{mode}_nh"] = tank.l * 1e9
        figures[f"loss_{mode}_us"] = tank.loss * 1e6
        figures[f"buffer_gain_{mode}"] = abs(_at(freq_buf, gain, f0_mode))

    # input loading
    freq_gm, _, pins, source_current = narrow["gm"]
    divider = _at(freq_gm, pins, f0)
    c_in = (_at(freq_gm, source_current, f0) / (divider / 2)).imag / (2 * math.pi * f0)

    # output loading
    freq_buf, z_out, _, vo_cm = buffer(setup, code, True, narrow["x_dc"], "output")
    r_out = _at(freq_buf, z_out, f0).real
    if not r_out > 0:
        raise MeasurementError(f"buffer output resistance {r_out:.4g} ohm is not positive")
    load_pole = abs(1 + 2j * math.pi * f0 * r_out * LOAD)
    figures["r_out_ohm"] = r_out
    figures["c_in_ff"] = c_in * 1e15

    push = supply_cm = supply_dm = 0.0
    if full:
        figures["g_nr_us"] = section.negative_share(narrow["tank"], modes["wide"]["tank"]) * 1e6

        # supply: x through the core and loops, then the buffers, plus the buffers' own
        freq_x, x_common, x_differential = supply_to_x(setup, code)
        freq_buf, gain = narrow["buffer"][:2]
        _, own_differential, own_common, _ = buffer(setup, code, True, narrow["x_dc"], "supply")
        a_buf = _at(freq_buf, gain, f0)
        supply_cm = _signed(a_buf * _at(freq_x, x_common, f0) + _at(freq_buf, own_common, f0))
        supply_dm = _signed(a_buf * _at(freq_x, x_differential, f0)
                            + _at(freq_buf, own_differential, f0))

        # centre against supply from the tank alone
        resonance = {vdd: section.fit_tank(*admittance(setup, code, True, vdd)[:2]).resonance
                     for vdd in [setup.vdd, *pushing_supplies(setup.vdd)]}
        push = section.pushing(resonance)
    wide = modes.get("wide", narrow)["section"]

    # gains a volt across the pins and before the output pole
    pin_gain = load_pole / abs(divider)
    parameters = Parameters(
        f0_narrow=f0, q_narrow=narrow["section"].q, gain_narrow=narrow["section"].gain * pin_gain,
        f0_wide=wide.f0, q_wide=wide.q, gain_wide=wide.gain * pin_gain,
        vdd_nom=setup.vdd, push=push, supply_cm=supply_cm, supply_dm=supply_dm,
        c_in=c_in, vo_cm=vo_cm, r_out=r_out)
    return parameters, figures


def model_deck(parameters, narrow, vdd, control, supply=""):
    if not OSDI.is_file():
        raise FileNotFoundError(f"{OSDI} missing: run make model")
    return f"""danaif_bpf model, {'narrow' if narrow else 'wide'} mode, vdd {vdd}
{parameters.card()}
Vss vss 0 0
Vdd vdd vss {supply or vdd}
Rnarrow {'vdd' if narrow else 'vss'} narrow 1k
Vsp sp vss dc 0 ac 0.5
Vsn sn vss dc 0 ac -0.5
Rsp sp inp 50
Rsn sn inn 50
Ndut inp inn outp outn narrow vdd vss danaif_model
Clp outp vss {LOAD:g}
Cln outn vss {LOAD:g}
.control
pre_osdi {OSDI}
set num_threads=1
{control}
.endc
.end
"""


def model_response(setup, parameters, narrow, name="model", vdd=None):
    """The model's differential gain over the same sweep as the transistor filter's."""
    start, stop, points = RESPONSE
    control = f"ac dec {points} {start:g} {stop:g}\nwrdata {name}.dat v(outp)-v(outn)"
    setup.run(model_deck(parameters, narrow, vdd or setup.vdd, control), name)
    freq, (h,) = _read(setup, name, 1)
    return freq, h
