"""The extracted core with its computed gate resistance, once and twice, at every corner (make gateres)."""

import argparse
import json
import math
import shlex
import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from bench import ac, step
from danaif import kit, measure, trim
from danaif.filterbench import EXTRACTED, ROOT, Setup, ac_response
from records import closing
from records.crossings import run_bench

TABLE = ROOT / "build" / "gds" / "danaif_core_gateres.json"
FIELDS = ("instance", "drain", "gate", "source", "l", "ohm")
SCALES = (0, 1, 2)
CODES = ("0", "trimmed", "31")
MAX_JOBS = 5

# figure: (least, most), the rows of the specification
ROWS = {
    "f0_mhz": (trim.TARGET / 1e6 * 0.98, trim.TARGET / 1e6 * 1.02),
    "bw_narrow_mhz": (20, 40),
    "bw_wide_mhz": (100, None),
    "gain_narrow_db": (3, None),
    "gain_wide_db": (3, None),
    "push_mhz": (None, 4),
}
TRIMMED_FIGURES = ("f0_mhz", "bw_wide_mhz", "gain_narrow_db", "gain_wide_db", "push_mhz")
DECAY_ROW = 0.5
DECAY_CODE31 = 0.25
BW_MOVE = 0.05
DECAY_MOVE = 0.05


class GateError(ValueError):
    pass


# Netlist rewriting

def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise GateError(f"{path} missing: the layout script writes it with the drawn core")
    try:
        devices = json.loads(path.read_text())["devices"]
    except (ValueError, KeyError, TypeError) as error:
        raise GateError(f"{path}: no devices list ({error})") from error
    if not isinstance(devices, list) or not devices:
        raise GateError(f"{path}: empty devices list")
    names = set()
    for entry in devices:
        if not isinstance(entry, dict):
            raise GateError(f"{path}: entry {entry!r} is not an object")
        missing = [name for name in FIELDS if name not in entry]
        if missing:
            raise GateError(f"{path}: {entry.get('instance', entry)} lacks {', '.join(missing)}")
        ohm = float(entry["ohm"])
        if not math.isfinite(ohm) or ohm < 0:
            raise GateError(f"{path}: {entry['instance']} has {ohm} ohm")
        if entry["instance"] in names:
            raise GateError(f"{path}: {entry['instance']} listed twice")
        names.add(entry["instance"])
    return devices


def logical_lines(text):
    """Netlist lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def mosfet(line):
    """(drain, gate, source, l) of an extracted MOSFET line in lower case, or None for other lines."""
    words = line.lower().split()
    if len(words) < 6 or not words[0].startswith("x") or "fet" not in words[5]:
        return None
    params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
    try:
        length = float(params["l"])
    except (KeyError, ValueError) as error:
        raise GateError(f"no readable l= on '{line}'") from error
    return words[1], words[2], words[3], length


def matches(device, drain, gate, source, length):
    pair = {device["drain"].lower(), device["source"].lower()}
    return (gate == device["gate"].lower() and {drain, source} == pair
            and math.isclose(length, float(device["l"]), rel_tol=1e-6))


def assign(lines, devices):
    """The instance of every matched line, by line index."""
    owner = {}
    found = {device["instance"]: 0 for device in devices}
    for index, line in enumerate(lines):
        terminals = mosfet(line)
        if terminals is None:
            continue
        names = [device["instance"] for device in devices if matches(device, *terminals)]
        if len(names) > 1:
            raise GateError(f"extracted device {line.split()[0]} matches {' and '.join(names)}")
        if names:
            owner[index] = names[0]
            found[names[0]] += 1
    unmatched = [name for name, count in found.items() if count == 0]
    if unmatched:
        raise GateError(f"no extracted device matches {', '.join(unmatched)}")
    return owner


def gate_node(instance):
    return f"gate_{instance.lower()}"


def with_gate_resistance(text, devices, scale):
    """The netlist with scale times each instance's gate resistance in series with its gates."""
    lines = logical_lines(text)
    owner = assign(lines, devices)
    if scale == 0:
        return text

    words = {word for line in lines for word in line.lower().split()}
    taken = [gate_node(device["instance"]) for device in devices if gate_node(device["instance"]) in words]
    if taken:
        raise GateError(f"node names already in the netlist: {', '.join(taken)}")
    ends = next((index for index in range(max(owner), len(lines))
                 if lines[index].strip().lower().startswith(".ends")), None)
    if ends is None:
        raise GateError("no .ends after the matched devices")

    # A diode's drain stays on its net: only the gate terminal moves
    ohms = {device["instance"]: scale * float(device["ohm"]) for device in devices}
    for index, instance in owner.items():
        if ohms[instance] > 0:
            fields = lines[index].split()
            fields[2] = gate_node(instance)
            lines[index] = " ".join(fields)

    resistors = [f"* gate resistance, {scale} times the computed value"]
    resistors += [f"Rgate_{device['instance']} {device['gate']} {gate_node(device['instance'])} "
                  f"{ohms[device['instance']]:.6g}" for device in devices if ohms[device["instance"]] > 0]
    lines[ends:ends] = resistors
    return "\n".join(lines) + "\n"


# Runs

class Failed:
    """A run that could not be simulated or read, with the reason."""

    def __init__(self, reason):
        self.reason = reason


def code_figures(setup, label):
    if label == "trimmed":
        figures = run_bench(ac.main, setup)
        for name in ("trim_code", "bw_narrow_mhz", *TRIMMED_FIGURES):
            if name not in figures:
                raise RuntimeError(f"ac bench printed no {name}")
        code = int(figures["trim_code"])
    else:
        code = int(label)
        freq, response = ac_response(setup, code, True)
        figures = {"bw_narrow_mhz": measure.bandwidth(freq, response) / 1e6}
    figures["code"] = code
    with step.session(setup) as bench:
        figures["decay"] = step.decay(bench, code)
    return figures


def point(job):
    corner, scale, labels, netlist, out = job
    results = {}
    try:
        setup = Setup.local(corner, out / f"scale{scale}" / corner, core=netlist)
    except Exception as error:  # noqa: BLE001, every code of the point is reported as failed
        return corner, scale, {label: Failed(f"{type(error).__name__}: {error}") for label in labels}
    for label in labels:
        try:
            results[label] = code_figures(setup, label)
        except Exception as error:  # noqa: BLE001, a failed run is reported, never dropped
            results[label] = Failed(f"{type(error).__name__}: {str(error).splitlines()[0]}")
    return corner, scale, results


def code_name(label, figures):
    return str(figures["code"]) if isinstance(figures, dict) else label


def run_line(corner, scale, label, figures):
    head = f"gateres {corner} {code_name(label, figures)} {scale}"
    if isinstance(figures, Failed):
        return [f"{head} failed: {figures.reason}"]
    lines = [f"{head} bw_narrow_mhz={figures['bw_narrow_mhz']:.3f} decay={figures['decay']:.4f}"]
    if label == "trimmed":
        lines.append(head + " " + " ".join(f"{name}={figures[name]:.3f}" for name in TRIMMED_FIGURES))
    return lines


# Rules

def inside(value, limits):
    least, most = limits
    return (least is None or value >= least) and (most is None or value <= most)


def limit_text(limits, unit=""):
    least, most = limits
    if least is not None and most is not None:
        return f"{least:g} to {most:g}{unit}"
    return f"at least {least:g}{unit}" if most is None else f"at most {most:g}{unit}"


class Rule:
    """One rule over many points: met, missed with the points outside, or not judged."""

    def __init__(self, text, unit=""):
        self.text = text
        self.unit = unit
        self.points = []
        self.gaps = []

    def add(self, value, where, ok):
        self.points.append((value, where, ok))

    def gap(self, where):
        self.gaps.append(where)

    def verdict(self, digits=4):
        values = [value for value, _, _ in self.points]
        span = f"{min(values):.{digits}g} to {max(values):.{digits}g}{self.unit}" if values else ""
        missed = [f"{value:.{digits}g}{self.unit} at {where}" for value, where, ok in self.points if not ok]
        if missed:
            return "MISSED", "; ".join(missed)
        if self.gaps or not self.points:
            return "not judged", "no figure at " + ", ".join(self.gaps or ["any point"])
        return "met", span


def rules(results, corners):
    """The checked rules as (text, verdict, figure), from results[(corner, scale, label)]."""
    def get(corner, scale, label):
        figures = results.get((corner, scale, label))
        return figures if isinstance(figures, dict) else None

    checks = []
    for name, limits in ROWS.items():
        unit = " MHz" if name.endswith("mhz") else " dB"
        rule = Rule(f"{name} at the trimmed code, scale 2: {limit_text(limits, unit)}", unit)
        for corner in corners:
            figures = get(corner, 2, "trimmed")
            if figures is None:
                rule.gap(f"{corner}")
            else:
                rule.add(figures[name], corner, inside(figures[name], limits))
        checks.append(rule)

    rule = Rule(f"step decay at codes 0, trimmed and 31, scale 2: at most {DECAY_ROW:g}")
    for corner in corners:
        for label in CODES:
            figures = get(corner, 2, label)
            if figures is None:
                rule.gap(f"{corner} code {label}")
            else:
                rule.add(figures["decay"], f"{corner} code {figures['code']}", figures["decay"] <= DECAY_ROW)
    checks.append(rule)

    rule = Rule(f"step decay at code 31, scale 2: at most {DECAY_CODE31:g}")
    for corner in corners:
        figures = get(corner, 2, "31")
        if figures is None:
            rule.gap(corner)
        else:
            rule.add(figures["decay"], corner, figures["decay"] <= DECAY_CODE31)
    checks.append(rule)

    rule = Rule(f"narrow bandwidth at scale 1 against scale 0, at each code: moved at most {BW_MOVE:.0%}",
                "%")
    for corner in corners:
        for label in CODES:
            low, high = get(corner, 0, label), get(corner, 1, label)
            if low is None or high is None or low["bw_narrow_mhz"] <= 0:
                rule.gap(f"{corner} code {label}")
                continue
            move = high["bw_narrow_mhz"] / low["bw_narrow_mhz"] - 1
            rule.add(move * 100, f"{corner} code {code_name(label, high)}", abs(move) <= BW_MOVE)
    checks.append(rule)

    rule = Rule(f"step decay at code 31 at scale 1 against scale 0: moved at most {DECAY_MOVE:g}")
    for corner in corners:
        low, high = get(corner, 0, "31"), get(corner, 1, "31")
        if low is None or high is None:
            rule.gap(corner)
        else:
            move = high["decay"] - low["decay"]
            rule.add(move, corner, abs(move) <= DECAY_MOVE)
    checks.append(rule)

    return [(rule.text, *rule.verdict()) for rule in checks]


def worst_code31(results, corners):
    decays = [(results[(corner, 2, "31")]["decay"], corner) for corner in corners
              if isinstance(results.get((corner, 2, "31")), dict)]
    return max(decays) if decays else None


# Document

def cell(figures, name, digits=3):
    if isinstance(figures, Failed):
        return "failed"
    return f"{figures[name]:.{digits}f}"


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def document(command, table, core, devices, results, corners, scales, labels, checks, worst, printed):
    text = ["# Gate resistance runs", "",
            f"Made by `{command}` on `{shown(core)}`, with the gate resistance of `{shown(table)}`.", "",
            "The kit's MOS models carry no gate resistance and the extraction is C only, so the signed-off "
            "runs see ideal gates. Here we copy the extracted core and move the gate of every extracted "
            "finger of each listed device to a node of its own, fed from the gate net through one resistor "
            "of the scale times the device's computed value (scale 0 adds none). Each corner is trimmed "
            "again on its own netlist, and the ac and step benches run in narrow mode at codes "
            f"{', '.join(labels)}, scales {', '.join(map(str, scales))} and corners "
            f"{', '.join(corners)}.", "",
            "## Gate resistance", "",
            "| Device | Gate | Drain, source | L (um) | Computed (ohm) |",
            "|---|---|---|---:|---:|"]
    for device in devices:
        text.append(f"| {device['instance']} | {device['gate']} | {device['drain']}, {device['source']} "
                    f"| {float(device['l']):g} | {float(device['ohm']):g} |")

    text += ["", "## Narrow bandwidth and decay", "",
             "| Corner | Scale | Code | bw_narrow (MHz) | Step decay |", "|---|---:|---:|---:|---:|"]
    for corner in corners:
        for scale in scales:
            for label in labels:
                figures = results[(corner, scale, label)]
                text.append(f"| {corner} | {scale} | {code_name(label, figures)} | "
                            f"{cell(figures, 'bw_narrow_mhz')} | {cell(figures, 'decay', 4)} |")

    if "trimmed" in labels:
        text += ["", "## At the trimmed code", "",
                 "| Corner | Scale | Code | f0 (MHz) | bw_wide (MHz) | Gain narrow (dB) | Gain wide (dB) "
                 "| Pushing (MHz) |", "|---|---:|---:|---:|---:|---:|---:|---:|"]
        for corner in corners:
            for scale in scales:
                figures = results[(corner, scale, "trimmed")]
                cells = " | ".join(cell(figures, name) for name in TRIMMED_FIGURES)
                text.append(f"| {corner} | {scale} | {code_name('trimmed', figures)} | {cells} |")

    text += ["", "## Rules", "",
             "Every row of the specification must hold with twice the computed gate resistance, the "
             "net loss at code 31 must keep its margin there, and the computed value itself must move "
             "the filter only a little. A missed rule is kept here with its figures.", "",
             "| Rule | Verdict | Figures |", "|---|---|---|"]
    text += [f"| {rule} | {verdict} | {figure} |" for rule, verdict, figure in checks]
    if worst:
        text += ["", f"The worst decay at code 31 with twice the computed value is {worst[0]:.4f} "
                 f"({worst[1]})."]

    failed = [line for (corner, scale, label), figures in results.items() if isinstance(figures, Failed)
              for line in run_line(corner, scale, label, figures)]
    text += closing(failed, printed)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--core", type=Path, default=EXTRACTED, help="extracted core netlist")
    parser.add_argument("--table", type=Path, default=TABLE, help="gate resistance of each device")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS), choices=list(kit.CORNERS))
    parser.add_argument("--codes", nargs="+", default=list(CODES), choices=CODES)
    parser.add_argument("--scales", nargs="+", type=int, default=list(SCALES), choices=SCALES)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gateres")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "gate_resistance_runs.md")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "records.gateres", *(sys.argv[1:] if argv is None else argv)])
    labels = [label for label in CODES if label in args.codes]
    scales = sorted(set(args.scales))
    out = args.out.resolve()
    core = args.core.resolve()
    table = args.table.resolve()

    # Netlists
    try:
        devices = load_table(table)
        if not core.is_file():
            raise GateError(f"{core} missing: run make extract")
        out.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(core, out / "danaif_core.spice")
        text = (out / "danaif_core.spice").read_text()
        netlists = {}
        for scale in scales:
            netlists[scale] = out / f"danaif_core_scale{scale}.spice"
            netlists[scale].write_text(with_gate_resistance(text, devices, scale))
    except GateError as error:
        print(f"gateres: {error}", file=sys.stderr)
        return 1

    # Runs, one worker a corner and scale
    jobs = [(corner, scale, labels, netlists[scale], out) for corner in args.corners for scale in scales]
    results, printed = {}, []

    def say(line):
        printed.append(line)
        print(line, flush=True)

    with ProcessPoolExecutor(args.jobs) as pool:
        for corner, scale, figures in pool.map(point, jobs):
            for label in labels:
                results[(corner, scale, label)] = figures[label]
                for line in run_line(corner, scale, label, figures[label]):
                    say(line)

    checks = rules(results, args.corners)
    for rule, verdict, figure in checks:
        say(f"gateres rule {rule}: {verdict} ({figure})")
    worst = worst_code31(results, args.corners)
    say("gateres worst decay_code31 scale 2 = " + (f"{worst[0]:.4f} ({worst[1]})" if worst else "not run"))

    args.doc.parent.mkdir(parents=True, exist_ok=True)
    args.doc.write_text(document(command, table, core, devices, results, args.corners, scales, labels,
                                 checks, worst, printed))
    return 1 if any(isinstance(figures, Failed) for figures in results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
