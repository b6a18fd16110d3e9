"""Search for a second operating point of the whole filter at DC, from starts and in code changes (make oppoints)."""

import argparse
import multiprocessing
import os
import re
import resource
import shlex
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from danaif import kit, measure, spice, trim
from danaif.filterbench import EXTRACTED, ROOT, SUPPLY_RANGE, Setup, circuit
from records import closing

SECOND_STATE_MV = 10.0

# figures against the normal point
FIGURES = {
    "nbias": "v(xdut.nbias)",
    "vcm_ref": "v(xdut.vcm_ref)",
    "pbias_x": "v(xdut.pbias_x)",
    "pbias_y": "v(xdut.pbias_y)",
    "cm_x": "(v(xdut.xp)+v(xdut.xn))/2",
    "cm_y": "(v(xdut.yp)+v(xdut.yn))/2",
}
CURRENT = "idd"

# Bias nodes that sit on a diode or inside a loop, each forced to either rail in its own start
FORCED = {
    "nbias": "xdut.nbias",
    "vcm_ref": "xdut.vcm_ref",
    "pbias_x": "xdut.pbias_x",
    "pbias_y": "xdut.pbias_y",
    "ctlx": "xdut.ctlx",
    "ctly": "xdut.ctly",
    "ref_gate": "xdut.xbias.ref_gate",
    "pcas": "xdut.xbias.pcas",
    "p3": "xdut.xbias.p3",
    "n4": "xdut.xbias.n4",
    "p5": "xdut.xbias.p5",
    "ncas": "xdut.xbias.ncas",
    "nu": "xdut.xbias.nu",
    "pv": "xdut.xbias.pv",
    "rcas": "xdut.xbias.rcas",
    "amp_x": "xdut.xcmx.amp",
    "amp_y": "xdut.xcmy.amp",
}

# every traced node, the figures first, and the supply current last
TRACES = {**FIGURES, **{name: f"v({node})" for name, node in FORCED.items() if name not in FIGURES},
          CURRENT: "i(vidd)"}
NODES = [name for name in TRACES if name != CURRENT]
SAVED = sorted({f"v({node})" for node in FORCED.values()}
               | {f"v(xdut.{node})" for node in ("xp", "xn", "yp", "yn")} | {"i(vidd)"})

QUIET = "Vsp sp vss 0\nVsn sn vss 0"

# DC
DC_SUPPLIES = (1.62, 1.8, 1.98)
SWEEP_TOP = 1.98
# The sweep is a transient whose supply ramps over 1000 s each way. A time step then lasts
# about a second, so 1 pF draws 1 pS and every point is the DC solution continued from the
# point before it. ngspice's own dc sweep under the kit's hsa behaviour solves every point
# afresh, as HSPICE does, so it is no continuation.
SWEEP_TIME = 1000.0
SWEEP_STEP = 2e-3
# optran: initial iteration, gmin stepping, source stepping, then a zero step size, which
# turns the transient operating point off
METHODS = {
    "gmin": "optran 0 1 0 0 1u 0",
    "source": "optran 0 0 1 0 1u 0",
}
SWEEP_OP = "optran 1 1 1 0 1u 0"
STEPPING = {
    "gmin": ("Starting dynamic gmin stepping",
             ("Dynamic gmin stepping completed", "True gmin stepping completed")),
    "source": ("Starting source stepping", ("Source stepping completed",)),
}
FOREIGN = {
    "gmin": ("Starting source stepping", "Transient op started"),
    "source": ("Starting dynamic gmin stepping", "Starting true gmin stepping", "Transient op started"),
}

# starts
SUPPLIES = (1.62, 1.98)
END_CODES = (0, 31)
RAMPS = {"ramp_10ns": 10e-9, "ramp_1us": 1e-6, "ramp_100us": 100e-6}
NORMAL = "ramp_1us"
RUN_ON = 6e-6
TMAX = 20e-9
FORCE_MV = 1.0
SETTLE_WINDOW = 1e-6
SETTLE_MV = 1.0
SETTLE_PCT = 0.1
DROOP_CORNERS = ("ss_cold", "ff_hot")
DROOP_AT = 5e-6
DROOP_LEVEL = 1.2
DROOP_LENGTH = 1e-6
DROOP_EDGE = 10e-9

# code changes, the pins in the order in which they move
CHANGE_AT = 5e-6
BIT_GAP = 50e-9
BIT_EDGE = 1e-9
CHANGES = {
    "from0_msb_first": (0, 31, ("trim4", "trim3", "trim2", "trim1", "trim0")),
    "from0_lsb_first": (0, 31, ("trim0", "trim1", "trim2", "trim3", "trim4")),
    "from31_msb_first": (31, 0, ("trim4", "trim3", "trim2", "trim1", "trim0")),
    "from31_lsb_first": (31, 0, ("trim0", "trim1", "trim2", "trim3", "trim4")),
    "from15_via31": (15, 16, ("trim4", "trim3", "trim2", "trim1", "trim0")),
    "from15_via0": (15, 16, ("trim3", "trim2", "trim1", "trim0", "trim4")),
}

DC_POINTS = ("gmin", "source", "gmin_source")
DC_RUNS = ("sweep", *DC_POINTS)
PARTS = ("dc", "starts", "changes")
MAX_JOBS = 4


class Failed:
    """A run that could not be simulated or read, with the reason, and for stepping where it stopped."""

    def __init__(self, reason, supply=None):
        self.reason = reason
        self.supply = supply


@dataclass
class Start:
    """One transient from rest, from a forced state, through a droop or through a code change."""

    corner: str
    vdd: float
    code: int
    name: str
    first_code: int
    supply: str = ""
    stop: float = RUN_ON
    forced: dict = field(default_factory=dict)
    drivers: dict = field(default_factory=dict)

    @property
    def key(self):
        return self.corner, self.vdd, self.code, self.name


@dataclass
class Sweep:
    """Up and down supply sweeps compared at equal supply, and the up sweep kept for the DC points."""

    dev_mv: float
    idd_pct: float
    apart: dict
    supply: np.ndarray
    up: dict
    window: float
    range_mv: float


# Figures

def _value(values, name, label):
    if name not in values:
        raise measure.MeasurementError(f"{label}: no value for {name}")
    value = values[name]
    if isinstance(value, (str, bytes)) or value is None:
        raise measure.MeasurementError(f"{label}: {name} is not a number ({value!r})")
    value = float(value)
    if not np.isfinite(value):
        raise measure.MeasurementError(f"{label}: {name} is not finite")
    return value


def distances(values, reference, names=tuple(FIGURES)):
    """Distance of each named node from the reference, in mV."""
    return {name: abs(_value(values, name, "run") - _value(reference, name, "reference")) * 1e3
            for name in names}


def distance(values, reference, names=tuple(FIGURES)):
    """dev_mv, the largest distance of the named nodes, and idd_pct, the supply current's."""
    if not names:
        raise measure.MeasurementError("no nodes to compare")
    dev_mv = max(distances(values, reference, names).values())
    current = _value(values, CURRENT, "run")
    normal = _value(reference, CURRENT, "reference")
    if normal <= 0:
        raise measure.MeasurementError(f"reference supply current {normal:g} A is not positive")
    return dev_mv, abs(current - normal) / normal * 100


def _branch_gap(supply, trace, other_supply, other_trace, window):
    """For each point of one branch, how far it lies outside the other branch within +-window."""
    # The other branch is piecewise linear, so its extremes over a window lie at the window's
    # ends or at its own points inside the window
    ends = (np.interp(supply - window, other_supply, other_trace),
            np.interp(supply + window, other_supply, other_trace))
    low, high = np.minimum(*ends), np.maximum(*ends)
    first = np.searchsorted(other_supply, supply - window, side="left")
    last = np.searchsorted(other_supply, supply + window, side="right")
    width = int(np.max(last - first, initial=0))
    if width:
        index = first[:, None] + np.arange(width)[None, :]
        inside = index < last[:, None]
        values = other_trace[np.minimum(index, other_trace.size - 1)]
        high = np.maximum(high, np.where(inside, values, -np.inf).max(axis=1))
        low = np.minimum(low, np.where(inside, values, np.inf).min(axis=1))
    return np.maximum(0.0, np.maximum(trace - high, low - trace))


def hysteresis(supply, traces):
    """Up sweep against down sweep at equal supply, for every traced node and the current.

    A difference counts only where it is larger than a shift of one supply step along the
    other branch would explain, so a steep but common edge is not taken for two states.
    """
    supply = measure._vector("supply", supply)
    if supply.size < 4:
        raise measure.MeasurementError("supply sweep: too few points")
    top = int(np.argmax(supply))
    rising, falling = supply[:top + 1], supply[top:]
    if supply[0] > 1e-3 or falling[-1] > 1e-3:
        raise measure.MeasurementError(
            f"supply sweep: starts at {supply[0]:.3f} V and ends at {falling[-1]:.3f} V, not at 0 V")
    if top == supply.size - 1 or supply[top] < SWEEP_TOP - 1e-3:
        raise measure.MeasurementError(
            f"supply sweep: tops out at {supply[top]:.3f} V with {supply.size - 1 - top} points after it, "
            f"so it did not run both halves to {SWEEP_TOP:g} V")
    if np.any(np.diff(rising) < -1e-9) or np.any(np.diff(falling) > 1e-9):
        raise measure.MeasurementError("supply sweep: the supply does not rise, then fall")
    window = max(np.max(np.diff(rising)), np.max(-np.diff(falling)))
    down_supply = falling[::-1]

    apart, gaps = {}, {}
    for name in TRACES:
        if name not in traces:
            raise measure.MeasurementError(f"supply sweep: no trace for {name}")
        trace = measure._vector(name, traces[name])
        if trace.size != supply.size:
            raise measure.MeasurementError(
                f"supply sweep: {name} has {trace.size} points, supply {supply.size}")
        up, down = trace[:top + 1], trace[top:][::-1]
        gap_up = _branch_gap(rising, up, down_supply, down, window)
        gap_down = _branch_gap(down_supply, down, rising, up, window)
        gaps[name] = (gap_up, gap_down)
        if name == CURRENT:
            continue
        over = np.concatenate([rising[gap_up * 1e3 > SECOND_STATE_MV],
                               down_supply[gap_down * 1e3 > SECOND_STATE_MV]])
        if over.size:
            apart[name] = (float(over.min()), float(over.max()),
                           float(max(gap_up.max(), gap_down.max()) * 1e3))

    dev_mv = max(max(gap_up.max(), gap_down.max()) for name, (gap_up, gap_down) in gaps.items()
                 if name != CURRENT) * 1e3
    inside = (rising >= SUPPLY_RANGE[0] - 1e-9, down_supply >= SUPPLY_RANGE[0] - 1e-9)
    range_mv = max(max(gap_up[inside[0]].max(), gap_down[inside[1]].max())
                   for name, (gap_up, gap_down) in gaps.items() if name != CURRENT) * 1e3
    full = traces[CURRENT][top]
    if not full > 0:
        raise measure.MeasurementError(f"supply sweep: supply current {full:g} A at the top")
    idd_pct = max(gaps[CURRENT][0].max(), gaps[CURRENT][1].max()) / full * 100
    up = {name: measure._vector(name, traces[name])[:top + 1] for name in TRACES}
    return Sweep(dev_mv, idd_pct, apart, rising, up, window, range_mv)


def against_sweep(values, vdd, sweep):
    """A DC point against the up sweep at its supply, as figures with the nodes that sit apart."""
    if not sweep.supply[0] <= vdd <= sweep.supply[-1]:
        raise measure.MeasurementError(f"{vdd:g} V is outside the sweep")
    level = np.array([vdd])
    gaps, on_sweep = {}, {}
    for name in TRACES:
        value = _value(values, name, "operating point")
        gap = _branch_gap(level, np.array([value]), sweep.supply, sweep.up[name], sweep.window)
        gaps[name] = float(gap[0])
        on_sweep[name] = float(np.interp(vdd, sweep.supply, sweep.up[name]))
    if not on_sweep[CURRENT] > 0:
        raise measure.MeasurementError(f"supply current {on_sweep[CURRENT]:g} A on the sweep at {vdd:g} V")
    apart = {name: (gaps[name] * 1e3, float(values[name]), on_sweep[name]) for name in NODES
             if gaps[name] * 1e3 > SECOND_STATE_MV}
    return {"dev_mv": max(gaps[name] for name in NODES) * 1e3,
            "idd_pct": gaps[CURRENT] / on_sweep[CURRENT] * 100, "apart": apart, "against": "the up sweep"}


def pair(values, reference, against, names=tuple(NODES)):
    """Figures of one point against another over the named nodes, with every traced node that sits apart."""
    dev_mv, idd_pct = distance(values, reference, names)
    apart = {name: (mv, float(values[name]), float(reference[name]))
             for name, mv in distances(values, reference, tuple(NODES)).items() if mv > SECOND_STATE_MV}
    return {"dev_mv": dev_mv, "idd_pct": idd_pct, "apart": apart, "against": against}


def forced_misses(start_values, targets, tolerance_mv=FORCE_MV):
    """Forced nodes that were not where they were put at t = 0, as (name, wanted, found)."""
    misses = []
    for name, wanted in targets.items():
        found = _value(start_values, name, "t = 0")
        if abs(found - wanted) * 1e3 > tolerance_mv:
            misses.append((name, wanted, found))
    return misses


def settled_end(time_axis, traces):
    """The traces' values at the end of the run, once the last SETTLE_WINDOW shows them settled."""
    time_axis = measure._vector("time", time_axis)
    window = time_axis >= time_axis[-1] - SETTLE_WINDOW
    if np.count_nonzero(window) < 3 or time_axis[-1] - time_axis[window][0] < 0.9 * SETTLE_WINDOW:
        raise measure.MeasurementError("too few points in the settling window")
    end = {}
    for name in TRACES:
        if name not in traces:
            raise measure.MeasurementError(f"no trace for {name}")
        trace = measure._vector(name, traces[name])
        if trace.size != time_axis.size:
            raise measure.MeasurementError(f"{name} has {trace.size} points, time {time_axis.size}")
        end[name] = float(trace[-1])
    for name in FIGURES:
        moved = np.ptp(traces[name][window]) * 1e3
        if moved > SETTLE_MV:
            raise measure.MeasurementError(f"{name} moved {moved:.2f} mV over the last "
                                           f"{SETTLE_WINDOW * 1e6:g} us, so the run did not settle")
    current = traces[CURRENT][window]
    if not np.mean(current) > 0:
        raise measure.MeasurementError("supply current not positive at the end")
    moved = np.ptp(current) / np.mean(current) * 100
    if moved > SETTLE_PCT:
        raise measure.MeasurementError(f"supply current moved {moved:.3f}% over the last "
                                       f"{SETTLE_WINDOW * 1e6:g} us, so the run did not settle")
    return end


def stepping(method, text):
    """None when the section converged by its own method alone, else the reason it did not."""
    begin, done = STEPPING[method]
    if begin not in text:
        return f"{method} stepping never started"
    foreign = [note for note in FOREIGN[method] if note in text]
    if foreign:
        return f"{method} stepping was not alone ({foreign[0]})"
    if not any(note in text for note in done):
        return f"{method} stepping did not converge"
    return None


# Decks

def replace_once(text, old, new):
    if text.count(old) != 1:
        raise RuntimeError(f"bench deck has no single '{old.strip()}'")
    return text.replace(old, new)


def pin_line(pin, level):
    return f"R{pin} {'vdd' if level else 'vss'} {pin} 1k\n"


def dc_deck(setup, codes):
    """Every code in one ngspice run: a sweep, then each stepping method alone at each supply."""
    supply = f"pwl(0 0 {SWEEP_TIME:g} {SWEEP_TOP:g} {2 * SWEEP_TIME:g} 0)"
    text = circuit(setup, codes[0], True, vdd=SWEEP_TOP, source=QUIET, supply=supply)
    text = replace_once(text, "Vdd vdd vss pwl(", "Vheld held vss dc 0\nVdd vdd held pwl(")

    # each trim pin on two resistors, one of them 1 Tohm, so that the control loop sets a code by alter
    for pin, level in trim.bits(codes[0]).items():
        text = replace_once(text, pin_line(pin, level),
                            f"R{pin}up vdd {pin} {'1k' if level else '1T'}\n"
                            f"R{pin}down {pin} vss {'1T' if level else '1k'}\n")

    vectors = " ".join(TRACES.values()) + " v(vdd)"
    step = SWEEP_TIME * SWEEP_STEP / SWEEP_TOP
    # Backward Euler with the truncation-error control turned off (trtol), so that every step
    # lasts its full second and no transient dynamics enter the sweep. A step whose Newton
    # iteration fails is cut and retried from the point before it.
    lines = [".option method=gear maxord=1 trtol=1e9", ".control", "set num_threads=1",
             f"save {' '.join(SAVED)} v(vdd)"]
    for code in codes:
        for pin, level in trim.bits(code).items():
            lines += [f"alter r{pin}up = {'1k' if level else '1T'}",
                      f"alter r{pin}down = {'1T' if level else '1k'}"]
        lines += [f"echo oppoints_begin sweep {code}", "alter vheld dc = 0", SWEEP_OP,
                  f"tran {step / 10:g} {2 * SWEEP_TIME:g} 0 {step:g}",
                  f"wrdata sweep{code:02d}.dat {vectors}", "echo oppoints_end", "destroy all"]
        for vdd in DC_SUPPLIES:
            for method, option in METHODS.items():
                lines += [f"echo oppoints_begin op {code} {vdd:g} {method}", option,
                          f"alter vheld dc = {vdd:g}", "op"]
                lines += [f"let op_{name} = {expression}" for name, expression in TRACES.items()]
                lines += ["print " + " ".join(f"op_{name}" for name in TRACES), "echo oppoints_end",
                          "destroy all"]
    return text + "\n" + "\n".join(lines + [".endc", ".end"]) + "\n"


def start_deck(setup, start):
    text = circuit(setup, start.first_code, True, vdd=start.vdd, source=QUIET, supply=start.supply)
    levels = trim.bits(start.first_code)
    for pin, wave in start.drivers.items():
        text = replace_once(text, pin_line(pin, levels[pin]),
                            f"V{pin} {pin}_drive vss {wave}\nR{pin} {pin}_drive {pin} 1k\n")
    forced = ""
    if start.forced:
        held = " ".join(f"v({FORCED[name]})={value:g}" for name, value in start.forced.items())
        forced = f".ic {held}\n"
    # Gear integration, because trapezoidal steps of 20 ns ring in the supply current by up to 1%
    # from one point to the next once the filter has settled
    return text + f"""
.option method=gear
{forced}
.control
set num_threads=1
save {' '.join(SAVED)}
tran 1n {start.stop:g} 0 {TMAX:g}
wrdata {run_name(start)}.dat {' '.join(TRACES.values())}
.endc
.end
"""


def run_name(start):
    return f"v{start.vdd:g}_code{start.code:02d}_{start.name}".replace(".", "p")


def ramp_supply(vdd, ramp):
    return f"pwl(0 0 {ramp:g} {vdd:g})"


def code_change(corner, vdd, name):
    first, last, order = CHANGES[name]
    before, after = trim.bits(first), trim.bits(last)
    if sorted(order) != sorted(trim.BITS):
        raise ValueError(f"{name}: pin order {order} is not every trim pin once")
    drivers = {}
    for slot, pin in enumerate(order):
        if before[pin] == after[pin]:
            continue
        at = CHANGE_AT + slot * BIT_GAP
        drivers[pin] = (f"pwl(0 0 {RAMPS[NORMAL]:g} {before[pin] * vdd:g} {at:g} {before[pin] * vdd:g} "
                        f"{at + BIT_EDGE:g} {after[pin] * vdd:g})")
    stop = CHANGE_AT + (len(order) - 1) * BIT_GAP + RUN_ON
    return Start(corner, vdd, last, name, first, ramp_supply(vdd, RAMPS[NORMAL]), stop, drivers=drivers)


def starts(corners, parts):
    """Every transient of the record, the normal points among them."""
    runs = []
    for corner in corners:
        for vdd in SUPPLIES:
            if "starts" in parts:
                for code in END_CODES:
                    for name, ramp in RAMPS.items():
                        runs.append(Start(corner, vdd, code, name, code, ramp_supply(vdd, ramp),
                                          ramp + RUN_ON))
                    for name in FORCED:
                        for rail, level in (("low", 0.0), ("high", vdd)):
                            runs.append(Start(corner, vdd, code, f"force_{name}_{rail}", code,
                                              forced={name: level}))
                    for rail, level in (("low", 0.0), ("high", vdd)):
                        runs.append(Start(corner, vdd, code, f"force_all_{rail}", code,
                                          forced={name: level for name in FORCED}))
                    if corner in DROOP_CORNERS:
                        supply = (f"pwl(0 0 {RAMPS[NORMAL]:g} {vdd:g} {DROOP_AT:g} {vdd:g} "
                                  f"{DROOP_AT + DROOP_EDGE:g} {DROOP_LEVEL:g} "
                                  f"{DROOP_AT + DROOP_EDGE + DROOP_LENGTH:g} {DROOP_LEVEL:g} "
                                  f"{DROOP_AT + 2 * DROOP_EDGE + DROOP_LENGTH:g} {vdd:g})")
                        runs.append(Start(corner, vdd, code, "droop", code, supply,
                                          DROOP_AT + 2 * DROOP_EDGE + DROOP_LENGTH + RUN_ON))
            if "changes" in parts:
                ends = {CHANGES[name][1] for name in CHANGES}
                have = set(END_CODES) if "starts" in parts else set()
                for code in sorted(ends - have):
                    runs.append(Start(corner, vdd, code, NORMAL, code, ramp_supply(vdd, RAMPS[NORMAL]),
                                      RAMPS[NORMAL] + RUN_ON))
                runs += [code_change(corner, vdd, name) for name in CHANGES]
    return runs


# Runs

WORKER = {}


def claim_folder(slots, out):
    WORKER["folder"] = out / f"worker{slots.get()}"


def run_merged(deck, workdir, name):
    """ngspice with its notes on stderr kept in order with the deck's echo lines on stdout."""
    stdbuf = shutil.which("stdbuf")
    if stdbuf is None:
        raise spice.SimulationError("stdbuf not found, so the stepping notes cannot be told apart by section")
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if not env.get("SPICE_USERINIT_DIR"):
        (workdir / ".spiceinit").write_text(spice.SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(workdir)
    proc = subprocess.run([stdbuf, "-o0", "-e0", "ngspice", "-b", path.name], cwd=workdir,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
    (workdir / f"{name}.log").write_text(proc.stdout)
    return proc.returncode, proc.stdout


def sections(log):
    found = {}
    for match in re.finditer(r"^oppoints_begin (.+?)\n(.*?)^oppoints_end$", log, re.MULTILINE | re.DOTALL):
        found[match.group(1).strip()] = match.group(2)
    return found


def read_table(path, names):
    time_axis, columns = measure.read_wrdata(path, len(names))
    return time_axis, dict(zip(names, columns))


def run_dc(job):
    corner, codes, core = job
    started, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    results = {}
    try:
        setup = Setup.local(corner, WORKER["folder"] / corner, **core)
        returncode, log = run_merged(dc_deck(setup, codes), setup.workdir, "dc")
        found = sections(log)
        for code in codes:
            sweep = dc_sweep(setup.workdir, code, found)
            results[(corner, SWEEP_TOP, code, "sweep")] = sweep
            for vdd in DC_SUPPLIES:
                for name, figures in dc_points(code, vdd, found, sweep).items():
                    results[(corner, vdd, code, name)] = figures
        if returncode != 0 and not any(isinstance(value, Failed) for value in results.values()):
            raise spice.SimulationError(f"ngspice exit code {returncode} with every section complete")
    except Exception as error:  # noqa: BLE001, a failed run is reported, never dropped
        reason = Failed(f"{type(error).__name__}: {str(error).splitlines()[0]}")
        for code in codes:
            results.setdefault((corner, SWEEP_TOP, code, "sweep"), reason)
            for vdd in DC_SUPPLIES:
                for name in DC_POINTS:
                    results.setdefault((corner, vdd, code, name), reason)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return results, time.monotonic() - started, used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime


def dc_sweep(workdir, code, found):
    text = found.get(f"sweep {code}")
    if text is None:
        return Failed("sweep section missing from the log")
    fatal = re.search(r"^.*(Error|Timestep too small|aborted).*$", text, re.IGNORECASE | re.MULTILINE)
    if fatal:
        return Failed(f"sweep: {fatal.group(0).strip()}")
    try:
        time_axis, columns = read_table(workdir / f"sweep{code:02d}.dat", [*TRACES, "supply"])
        return hysteresis(columns.pop("supply"), columns)
    except Exception as error:  # noqa: BLE001
        return Failed(f"{type(error).__name__}: {error}")


def operating_point(method, text):
    """The traced values of one stepping section, or a Failed when its method did not converge alone."""
    if text is None:
        return Failed(f"{method} section missing from the log")
    reason = stepping(method, text)
    if reason:
        # ngspice's table of last node voltages shows how far the supply had come
        last = re.search(rf"^vdd\s+({spice.NUMBER})\s", text, re.MULTILINE)
        if last is None:
            return Failed(reason)
        supply = float(last.group(1))
        return Failed(f"{reason}, stopped at {supply:.3f} V of supply", supply)
    values = {name: spice.values(text, f"op_{name}") for name in TRACES}
    missing = [name for name, found in values.items() if len(found) != 1]
    if missing:
        return Failed(f"{method}: no single value for {', '.join(missing)}")
    return {name: found[0] for name, found in values.items()}


def dc_points(code, vdd, found, sweep):
    """Each method's point against the up sweep, and the two methods against each other."""
    points = {method: operating_point(method, found.get(f"op {code} {vdd:g} {method}")) for method in METHODS}
    figures = {}
    for method, point in points.items():
        if isinstance(point, Failed):
            figures[method] = point
        elif isinstance(sweep, Failed):
            figures[method] = Failed("no sweep to compare with")
        else:
            try:
                figures[method] = against_sweep(point, vdd, sweep)
            except Exception as error:  # noqa: BLE001
                figures[method] = Failed(f"{type(error).__name__}: {error}")
    bad = [point for point in points.values() if isinstance(point, Failed)]
    figures["gmin_source"] = (Failed(bad[0].reason) if bad
                              else pair(points["gmin"], points["source"], "source stepping"))
    return figures


def run_start(start_and_core):
    start, core = start_and_core
    started, cpu = time.monotonic(), resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        setup = Setup.local(start.corner, WORKER["folder"] / start.corner, **core)
        setup.run(start_deck(setup, start), run_name(start))
        time_axis, traces = read_table(setup.workdir / f"{run_name(start)}.dat", list(TRACES))
        if start.forced:
            misses = forced_misses({name: traces[name][0] for name in start.forced}, start.forced)
            if misses:
                name, wanted, found = misses[0]
                raise measure.MeasurementError(
                    f"forced node {FORCED[name]} sat at {found:.3f} V at t = 0, not at {wanted:g} V"
                    + (f" ({len(misses)} nodes missed)" if len(misses) > 1 else ""))
        result = settled_end(time_axis, traces)
    except Exception as error:  # noqa: BLE001
        result = Failed(f"{type(error).__name__}: {str(error).splitlines()[0]}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    spent = used.ru_utime + used.ru_stime - cpu.ru_utime - cpu.ru_stime
    return start.key, result, time.monotonic() - started, spent


# Results

def compare(key, end, finals):
    """A start's end against the normal point of its corner, supply and end code."""
    corner, vdd, code, name = key
    normal = finals.get((corner, vdd, code, NORMAL))
    if normal is None:
        return Failed(f"no normal point for {corner}, {vdd:g} V, code {code}")
    if isinstance(normal, Failed):
        return Failed(f"normal point failed ({normal.reason})")
    return pair(end, normal, "the normal point", tuple(FIGURES))


def figures_of(result):
    if isinstance(result, Sweep):
        return {"dev_mv": result.dev_mv, "idd_pct": result.idd_pct, "apart": result.apart,
                "against": "the down sweep", "range_mv": result.range_mv}
    return result


def run_line(key, figures):
    corner, vdd, code, name = key
    head = f"oppoints {corner} {vdd:g} {code} {name}"
    if isinstance(figures, Failed):
        return f"{head} failed: {figures.reason}"
    return f"{head} dev_mv={figures['dev_mv']:.2f} idd_pct={figures['idd_pct']:.3f}"


def apart_text(name, figures):
    if not figures["apart"]:
        return "the supply current only"
    if name == "sweep":
        return ", ".join(f"{node} from {low:.3f} to {high:.3f} V of supply, up to {mv:.0f} mV"
                         for node, (low, high, mv) in figures["apart"].items())
    ranked = sorted(figures["apart"].items(), key=lambda item: -item[1][0])
    return ", ".join(f"{node} {value:.3f} V against {reference:.3f} V"
                     for node, (mv, value, reference) in ranked)


def worst(rows):
    good = [(key, figures) for key, figures in rows if not isinstance(figures, Failed)]
    return max(good, key=lambda item: item[1]["dev_mv"]) if good else None


def cell(rows):
    if not rows:
        return ""
    found = worst(rows)
    failed = sum(isinstance(figures, Failed) for _, figures in rows)
    if found is None:
        return "failed"
    return f"{found[1]['dev_mv']:.2f}" + (f" ({failed} failed)" if failed else "")


def intro_text():
    low, high = SUPPLY_RANGE
    return (
        "The bias of `danaif` holds several loops, so we search the whole filter for a second operating "
        "point, first at DC over the whole supply and then in time, from many starts, at the ends of the "
        f"supply range ({low:g} and {high:g} V). Every run is in narrow mode. Wide mode, mismatch and starts "
        "with `iref` open are not covered.")


def figure_text():
    nodes = ", ".join(f"`{node}`" for node in FORCED.values())
    return (
        "dev_mv is the largest distance of `nbias`, `vcm_ref`, `pbias_x`, `pbias_y` and the x and y "
        "common modes from the normal point, and idd_pct the supply current's distance from it in percent. "
        "The normal point of a corner, supply and code is where a "
        f"{RAMPS[NORMAL] * 1e6:g} us supply ramp from rest ends once settled, not an `.op`, which can "
        "itself be the second state. On the DC lines the distance is taken over every traced node (the "
        f"forced nodes, {nodes}, and both common modes). A figure over {SECOND_STATE_MV:g} mV is a second "
        "state.")


def dc_text():
    supplies = f"{', '.join(f'{v:g}' for v in DC_SUPPLIES[:-1])} and {DC_SUPPLIES[-1]:g} V"
    return (
        f"At every corner and trim code the supply is swept from 0 to {SWEEP_TOP:g} V and back, and the two "
        "sweeps are compared at equal supply. ngspice's `dc` command cannot do this, because under the "
        "kit's hsa behaviour it solves every point from a fresh operating point, as HSPICE does. The sweep "
        f"is therefore a transient in which each half lasts {SWEEP_TIME:g} s, in steps of about 1 s "
        f"({SWEEP_STEP * 1e3:g} mV of supply) with backward Euler and the truncation-error control turned "
        "off. The capacitors then carry no current to speak of, and every point is the DC solution "
        "continued from the one before it. A sweep's line is given at its top, "
        f"{SWEEP_TOP:g} V. Its dev_mv is the largest difference of the two sweeps, counted only where it "
        "exceeds what a shift of one supply step along the other sweep explains, so that a steep edge "
        "common to both is not taken for two states, and its idd_pct is taken over the current at the top.",
        f"At {supplies} the operating point is found once by gmin stepping alone "
        f"(`{METHODS['gmin']}`) and once by source stepping alone (`{METHODS['source']}`). The first three "
        "fields of `optran` turn off the initial iteration and the other method, and the zero step turns "
        "off the transient operating point that ngspice 45 would otherwise fall back on. The log of each "
        "point must show that its own method converged and that no other was tried. Each point is "
        "compared with the up sweep at its supply (lines gmin and source) and with the other method "
        "(gmin_source).")


def starts_text():
    return (
        f"At {' and '.join(f'{v:g}' for v in SUPPLIES)} V and codes {' and '.join(map(str, END_CODES))}, "
        "every start must end at the normal point. The starts are supply ramps from rest of 10 ns, 1 us and "
        "100 us, and starts at full supply with one forced node, or all of them, held by `.ic` (without "
        f"`uic`) at 0 V or at the supply. A forced node more than {FORCE_MV:g} mV from its value at t = 0 "
        "fails the run, because ngspice only warns about an `.ic` on a node that it cannot find. At "
        f"{' and '.join(DROOP_CORNERS)} the supply also droops to {DROOP_LEVEL:g} V for "
        f"{DROOP_LENGTH * 1e6:g} us, with {DROOP_EDGE * 1e9:g} ns edges, once the filter has settled. Every "
        f"transient runs {RUN_ON * 1e6:g} us past its last event under ngspice's truncation-error control "
        f"(Gear, maximum step {TMAX * 1e9:g} ns), and its last {SETTLE_WINDOW * 1e6:g} us must hold the "
        f"six figure nodes within {SETTLE_MV:g} mV and the supply current within {SETTLE_PCT:g}%.")


def changes_text():
    return (
        f"The code is changed on the running filter at {CHANGE_AT * 1e6:g} us, each pin driven through its "
        f"1 kohm with the bits {BIT_GAP * 1e9:g} ns apart, MSB first or LSB first for 0 to 31 and back, and "
        "for 15 to 16 either through 31 (trim4 first) or through 0 (trim4 last). The end is compared with "
        "the normal point of the new code.")


def band(figures):
    """The band of supply over which the node that differs most sits apart, and that node."""
    node, (low, high, mv) = max(figures["apart"].items(), key=lambda item: item[1][2])
    return low, high, node, mv


def dc_tables(corners, rows):
    low, high = SUPPLY_RANGE
    text = ["", "## DC", "", *"\n\n".join(dc_text()).split("\n"), "",
            f"| Corner | Codes | Sweep (mV) | Sweep from {low:g} V (mV) | gmin against sweep (mV) "
            "| source against sweep (mV) | gmin against source (mV) |",
            "|---|---:|---:|---:|---:|---:|---:|"]
    below, stopped = [], []
    for corner in corners:
        mine = [(key, figures) for key, figures in rows if key[0] == corner and key[3] in DC_RUNS]
        if not mine:
            continue
        columns = [[item for item in mine if item[0][3] == name] for name in DC_RUNS]
        inside = [(key, figures if isinstance(figures, Failed)
                   else {**figures, "dev_mv": figures["range_mv"]}) for key, figures in columns[0]]
        cells = [cell(columns[0]), cell(inside)] + [cell(column) for column in columns[1:]]
        text.append(f"| {corner} | {len(columns[0])} | " + " | ".join(cells) + " |")

        apart = [(key, figures) for key, figures in columns[0] if not isinstance(figures, Failed)
                 and figures["apart"] and figures["range_mv"] <= SECOND_STATE_MV]
        if apart:
            bands = [band(figures) for _, figures in apart]
            nodes = sorted({node for _, figures in apart for node in figures["apart"]},
                           key=list(TRACES).index)
            largest = max(bands, key=lambda item: item[3])
            below.append(f"| {corner} | {len(apart)} | {min(item[0] for item in bands):.3f} to "
                         f"{max(item[1] for item in bands):.3f} | {', '.join(nodes)} | "
                         f"{largest[3]:.0f} ({largest[2]}) |")
        failed = [figures for key, figures in columns[2] if isinstance(figures, Failed)]
        if failed:
            supplies = [figures.supply for figures in failed if figures.supply is not None]
            where = f"{min(supplies):.3f} to {max(supplies):.3f}" if supplies else "not given"
            stopped.append(f"| {corner} | {len(failed)} of {len(columns[2])} | {where} |")

    if below:
        text += ["", f"Below {low:g} V the up and down sweeps differ at these corners and codes. The band "
                 "is the supply over which the node that differs most sits apart, over all the codes "
                 "listed.", "",
                 "| Corner | Codes | Band of supply (V) | Nodes over 10 mV | Largest (mV) |",
                 "|---|---:|---|---|---:|", *below]
    if stopped:
        text += ["", "Source stepping alone did not converge at these points. ngspice steps every source "
                 "together, the supply and `iref` alike, and the supply at which it stopped is given "
                 "(the source factor times the supply).", "",
                 "| Corner | Points | Stopped at (V) |", "|---|---:|---|", *stopped]
    return text


def start_tables(corners, rows, parts):
    text = []
    if "starts" in parts:
        text += ["", "## Starts", "", starts_text(), "",
                 "| Corner | Supply (V) | Code | Ramps (mV) | Forced (mV) | Worst forced start "
                 "| Droop (mV) |",
                 "|---|---:|---:|---:|---:|---|---:|"]
        for corner in corners:
            for vdd in SUPPLIES:
                for code in END_CODES:
                    mine = [(key, figures) for key, figures in rows if key[:3] == (corner, vdd, code)
                            and key[3] not in CHANGES and key[3] not in DC_RUNS]
                    if not mine:
                        continue
                    ramps = [item for item in mine if item[0][3] in RAMPS]
                    forced = [item for item in mine if item[0][3].startswith("force_")]
                    droop = [item for item in mine if item[0][3] == "droop"]
                    top = worst(forced)
                    text.append(f"| {corner} | {vdd:g} | {code} | {cell(ramps)} | {cell(forced)} | "
                                f"{top[0][3] if top else ''} | {cell(droop)} |")
    if "changes" in parts:
        headings = [f"{first} to {last}, {name.split('_', 1)[1].replace('_', ' ')} (mV)"
                    for name, (first, last, _) in CHANGES.items()]
        text += ["", "## Code changes", "", changes_text(), "",
                 "| Corner | Supply (V) | " + " | ".join(headings) + " |",
                 "|---|---:|" + "---:|" * len(CHANGES)]
        for corner in corners:
            for vdd in SUPPLIES:
                cells = [cell([(key, figures) for key, figures in rows if key == (corner, vdd, last, name)])
                         for name, (first, last, _) in CHANGES.items()]
                text.append(f"| {corner} | {vdd:g} | " + " | ".join(cells) + " |")
    return text


def spread(values, digits):
    low, high = f"{min(values):.{digits}f}", f"{max(values):.{digits}f}"
    return low if low == high else f"{low} to {high}"


def document(command, view, results, timing, printed, parts):
    corners = list(dict.fromkeys(key[0] for key in results))
    rows = [(key, figures_of(value)) for key, value in results.items()]
    text = ["# Operating points", "", f"Made by `{command}` on {view}.", "", intro_text(), "",
            figure_text()]
    if "dc" in parts:
        text += dc_tables(corners, rows)
    text += start_tables(corners, rows, parts)

    low, high = SUPPLY_RANGE
    inside = [(key, figures) for key, figures in rows if not isinstance(figures, Failed)
              and (figures["range_mv"] if key[3] == "sweep" else figures["dev_mv"]) > SECOND_STATE_MV]
    text += ["", "## Second states", ""]
    if inside:
        text += [f"Each of these runs sits more than {SECOND_STATE_MV:g} mV from the point it is compared "
                 f"with, inside the supply range of {low:g} to {high:g} V. The nodes that differ by more "
                 "than that are listed with both values, or for a sweep with the band of supply over which "
                 "they differ.", ""]
        text += [f"- {run_line(key, figures)}, against {figures['against']}: {apart_text(key[3], figures)}"
                 for key, figures in inside]
    else:
        text.append(f"Inside the supply range of {low:g} to {high:g} V no run ends more than "
                    f"{SECOND_STATE_MV:g} mV from the point it is compared with.")

    failed = [run_line(key, figures) for key, figures in rows if isinstance(figures, Failed)]
    in_range = [(key, figures if isinstance(figures, Failed) or key[3] != "sweep"
                 else {**figures, "dev_mv": figures["range_mv"]}) for key, figures in rows]
    top, top_inside = worst(rows), worst(in_range)
    if top:
        lead = "The worst figure is" if not failed else (
            f"{len(failed)} runs failed, so the last printed line quotes no worst figure. Of the runs that "
            "completed, the worst is")
        line = f"{lead} {top[1]['dev_mv']:.2f} mV (`{run_line(*top)}`)"
        if top_inside[0] != top[0] or top_inside[1]["dev_mv"] != top[1]["dev_mv"]:
            part = ", from 1.62 V up" if top_inside[0][3] == "sweep" else ""
            line += (f", and from {low:g} V up it is {top_inside[1]['dev_mv']:.2f} mV "
                     f"(`{run_line(*top_inside)}`{part})")
        text += ["", line + "."]

    dc_wall, start_wall, wall, cpu, spice_cpu, jobs = timing
    text += ["", "## Run time", "",
             f"The record took {wall / 60:.1f} min of wall time on {jobs} workers and {cpu / 60:.1f} min "
             f"of CPU time, {spice_cpu / 60:.1f} min of it in ngspice."
             + (f" The DC run of a corner took {spread(dc_wall, 0)} s." if dc_wall else "")
             + (f" A transient took {spread(start_wall, 1)} s." if start_wall else "")]
    text += closing(failed, printed)
    return "\n".join(text) + "\n"


def settle_figures(results):
    """Every run's figures in the printed order, the starts against their normal points."""
    finals = {key: value for key, value in results.items() if key[3] not in DC_RUNS}
    ordered = {}
    for key, value in results.items():
        if key[3] in DC_RUNS or isinstance(value, Failed):
            ordered[key] = value
        elif key[3] == NORMAL:
            ordered[key] = {"dev_mv": 0.0, "idd_pct": 0.0, "apart": {}, "against": "itself"}
        else:
            try:
                ordered[key] = compare(key, value, finals)
            except Exception as error:  # noqa: BLE001
                ordered[key] = Failed(f"{type(error).__name__}: {error}")
    return ordered


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", type=Path, default=EXTRACTED, help="extracted core netlist")
    parser.add_argument("--schematic", action="store_true", help="the core's schematic in place of --core")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS), choices=list(kit.CORNERS))
    parser.add_argument("--dc-codes", nargs="+", type=int, default=list(range(trim.CODES)),
                        choices=range(trim.CODES))
    parser.add_argument("--parts", nargs="+", default=list(PARTS), choices=PARTS)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "oppoints")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "oppoints.md")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "records.oppoints", *(sys.argv[1:] if argv is None else argv)])

    if args.schematic:
        core, view = {}, "the schematic netlists in `spice/`"
    else:
        path = args.core.resolve()
        if not path.is_file():
            print(f"oppoints: {path} missing: run make extract", file=sys.stderr)
            return 1
        source = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        core, view = {"core": path}, f"the drawn core extracted (`{source}`), the other blocks from `spice/`"

    started = time.monotonic()
    out = args.out.resolve()
    runs = starts(args.corners, args.parts)
    results, dc_wall, start_wall, spice_cpu = {}, [], [], 0.0
    slots = multiprocessing.Queue()
    for slot in range(args.jobs):
        slots.put(slot)
    with ProcessPoolExecutor(args.jobs, initializer=claim_folder, initargs=(slots, out)) as pool:
        # the long DC runs go first, so that the transients fill in around them
        dc_jobs = [pool.submit(run_dc, (corner, args.dc_codes, core)) for corner in args.corners] \
            if "dc" in args.parts else []
        start_jobs = [pool.submit(run_start, (start, core)) for start in runs]
        for job in dc_jobs:
            found, seconds, cpu = job.result()
            results.update(found)
            dc_wall.append(seconds)
            spice_cpu += cpu
        for done, job in enumerate(start_jobs, start=1):
            key, found, seconds, cpu = job.result()
            results[key] = found
            start_wall.append(seconds)
            spice_cpu += cpu
            if done % 100 == 0:
                print(f"oppoints: {done} of {len(start_jobs)} transients", file=sys.stderr, flush=True)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)

    ordered = settle_figures(results)
    printed = [run_line(key, figures_of(value)) for key, value in ordered.items()]
    every = [figures_of(value) for value in ordered.values()]
    failed = any(isinstance(figures, Failed) for figures in every)
    top = max((figures["dev_mv"] for figures in every if not isinstance(figures, Failed)), default=None)
    printed.append(f"oppoints_worst_dev_mv = {'failed' if failed or top is None else f'{top:.2f}'}")
    for line in printed:
        print(line, flush=True)

    timing = (dc_wall, start_wall, time.monotonic() - started, used.ru_utime + used.ru_stime, spice_cpu,
              args.jobs)
    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(document(command, view, ordered, timing, printed, args.parts))
    return 1 if failed or top is None else 0


if __name__ == "__main__":
    sys.exit(main())
