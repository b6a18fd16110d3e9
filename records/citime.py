"""The CPU time of CI's benches before and after a change, from records.benchtime outputs.

Each --before and --after file is the printed output of one `python3 -m records.benchtime` run
at one corner. The record gives each bench's CPU seconds, its row figures on both sides and the
largest change of any figure that it prints. With --ci it adds the closing lines of a run of
.ci/run: its wall time and bash's `times`.
"""

import argparse
import math
import re
import shlex
import sys
from pathlib import Path

from records import closing

ROOT = Path(__file__).resolve().parent.parent

# the figures that the locked rows judge, bench by bench
ROW_FIGURES = {
    "ac": ["f0_mhz", "bw_narrow_mhz", "bw_wide_mhz", "gain_narrow_db", "gain_wide_db", "push_mhz"],
    "tone": ["select_db"],
    "step": ["decay_trim", "decay_code0", "decay_code31"],
    "power": ["narrow_mw"],
    "mismatch": ["rejection_db", "bw_narrow_mhz"],
    "noise": ["input_nv"],
    "p1db": ["input_dbm"],
    "startup": ["error_mv"],
    "cmfb": ["pm_deg"],
    "model": ["f0_error_pct"],
}

# An absolute change under this counts as none, for figures that sit at round-off (the start-up
# bench's differential output is about 1e-8 mV).
FLOOR = 1e-6


def parse(path):
    """(corner, {bench: {"cpu": seconds, "runs": {run: {figure: value}}}}) from one output file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} missing")
    corners, benches, bench = set(), {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        head = re.match(r"^benchtime (\S+) (\S+) cpu_s=([0-9.]+) wall_s=([0-9.]+) runs=(\d+)$", line)
        if head:
            corners.add(head.group(1))
            bench = head.group(2)
            benches[bench] = {"cpu": float(head.group(3)), "runs": {}, "count": int(head.group(5))}
            continue
        run = re.match(r"^  (\S+): (.*)$", line)
        if run:
            if bench is None:
                raise ValueError(f"{path}:{number}: a run before any bench")
            figures = {}
            for item in run.group(2).split():
                name, _, value = item.partition("=")
                figures[name] = float(value)
            benches[bench]["runs"][run.group(1)] = figures
            continue
        if line.startswith("benchtime ") and "failed" in line:
            raise ValueError(f"{path}:{number}: {line}")
    if len(corners) != 1 or not benches:
        raise ValueError(f"{path}: expected the benches of one corner, found corners {sorted(corners)}")
    for name, bench in benches.items():
        if len(bench["runs"]) != bench["count"]:
            raise ValueError(f"{path}: bench {name} lists {len(bench['runs'])} of {bench['count']} runs")
    return corners.pop(), benches


def change(before, after):
    """Relative change of a figure, or the absolute one where the figure sits at round-off."""
    if abs(before) < FLOOR and abs(after) < FLOOR:
        return 0.0
    if before == 0:
        return math.inf
    return abs(after - before) / abs(before)


def largest_change(before, after):
    """(relative change, run, figure, before, after) of the figure that moved most."""
    worst = (0.0, "", "", 0.0, 0.0)
    for run, figures in before["runs"].items():
        if run not in after["runs"]:
            raise ValueError(f"run {run} missing after the change")
        for name, value in figures.items():
            if name not in after["runs"][run]:
                raise ValueError(f"figure {name} of run {run} missing after the change")
            moved = change(value, after["runs"][run][name])
            if moved > worst[0]:
                worst = (moved, run, name, value, after["runs"][run][name])
    return worst


def span(runs, name):
    values = [figures[name] for figures in runs.values()]
    if len(values) == 1:
        return f"{values[0]:.6g}"
    return f"{min(values):.6g} to {max(values):.6g}"


def ci_lines(path):
    """Wall time and CPU time of a .ci/run output: (seconds, user + system of what it ran)."""
    text = Path(path).read_text()
    took = re.findall(r"^CI took (\d+) s$", text, re.M)
    times = re.findall(r"^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$", text, re.M)
    if not took or len(times) < 2:
        raise ValueError(f"{path}: no 'CI took' line or no output of times")
    minutes = [int(whole) + float(part) / 60 for whole, part in
               zip(times[-1][0::2], times[-1][1::2])]
    verdicts = re.findall(r"^(SIGNOFF \w+ \S+?):", text, re.M)
    tests = re.findall(r"^(\d+ passed)", text, re.M)
    if len(verdicts) != 2 or not tests:
        raise ValueError(f"{path}: expected two signoff verdicts and a test count")
    return int(took[-1]), minutes[0] + minutes[1], verdicts, tests[-1]


def document(command, pairs, ci, base):
    text = ["# CI time", "", f"Made by `{command}`.", ""]
    text += [
        "Most of CI's time goes into ngspice, and most of that went into three things: parsing",
        "the netlist and the kit's models once for every run, operating points, and transients",
        "at a 5 ps step. A bench that searches the trim now keeps one ngspice process in pipe mode",
        "for all its analyses (`danaif.spice.Session`, `danaif.filterbench.Filter`). The trim and",
        "mode pins are driven through their 1 kohm from controlled sources of gain 0 or 1 on vdd,",
        "which the session alters, and the narrow-mode AC run of the trimmed code that ends the",
        "search also gives the bench's narrow figures. Each analysis still starts from its own",
        "operating point. These sessions and the start-up deck use KLU, which halves the time of an",
        "operating point and an AC sweep of the filter. The tone and step transients run at a",
        "10 ps step, the step's edge comes 5 ns after the start (the run starts from the",
        "operating point), the start-up transients run at 200 ps, the compression bench stops at",
        "the first power compressed by 1 dB, and the common-mode fault is a compensation",
        "capacitor at a tenth of its area aimed at the stability row, in place of swapped inputs",
        "aimed at the start-up row. No row, corner, mismatch sample, code or figure was cut.",
        "",
        "Each bench below ran through `signoff sim` at one corner, once on the benches before the",
        f"change (`python3 -m records.benchtime --repo CLONE --corner CORNER` on a clone of {base})",
        "and once after (`python3 -m records.benchtime --corner CORNER`), on the same machine, two",
        "to four benches side by side beside other work. CPU time is user plus system time of that",
        "command and every process that it started. It grows when the machine is busy: the same",
        "ac bench at tt took 12.4 and 18.1 s in two runs after the change, so a ratio below is",
        "good to a few tens of percent. The mismatch bench ran its 16 samples, and the rows of tt",
        "alone (power, noise and compression) ran at tt only. The figures are those that each run",
        "printed, drawn core extracted, other blocks schematic.",
        "",
    ]
    for corner, (before, after) in pairs.items():
        text += [f"## {corner}", "",
                 "| Bench | CPU s before | CPU s after | After / before | Largest change of a printed figure |",
                 "|---|---:|---:|---:|---|"]
        total_before = total_after = 0.0
        for bench, old in before.items():
            if bench not in after:
                raise ValueError(f"bench {bench} missing after the change at {corner}")
            new = after[bench]
            total_before += old["cpu"]
            total_after += new["cpu"]
            moved, run, name, value, now = largest_change(old, new)
            where = f" ({run})" if len(old["runs"]) > 1 else ""
            note = "none" if moved == 0 else f"{name}{where}: {value:.6g} to {now:.6g} ({100 * moved:.3g}%)"
            text.append(f"| {bench} | {old['cpu']:.1f} | {new['cpu']:.1f} | "
                        f"{new['cpu'] / old['cpu']:.2f} | {note} |")
        text += [f"| all | {total_before:.1f} | {total_after:.1f} | {total_after / total_before:.2f} | |", ""]

        text += ["| Bench | Row figure | Before | After |", "|---|---|---|---|"]
        for bench, old in before.items():
            for name in ROW_FIGURES.get(bench, []):
                text.append(f"| {bench} | {name} | {span(old['runs'], name)} | "
                            f"{span(after[bench]['runs'], name)} |")
        text.append("")

    if ci:
        for label, (seconds, minutes, verdicts, tests) in ci.items():
            text += ["## The whole of CI", "",
                     f"The run of `.ci/run` {label} took {seconds} s and {minutes:.1f} core-minutes "
                     f"of user and system time (the second line of `times`). Its tests ended {tests}, "
                     f"and its sign-off runs ended {' and '.join(f'`{verdict}`' for verdict in verdicts)}.",
                     ""]
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--before", nargs="+", type=Path, required=True)
    parser.add_argument("--after", nargs="+", type=Path, required=True)
    parser.add_argument("--ci", nargs=2, action="append", metavar=("LABEL", "LOG"), default=[],
                        help="a .ci/run output and the words that say how it ran")
    parser.add_argument("--base", required=True, help="the commit whose benches ran before the change")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "ci_time.md")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "records.citime", *(sys.argv[1:] if argv is None else argv)])

    before = dict(parse(path) for path in args.before)
    after = dict(parse(path) for path in args.after)
    if set(before) != set(after):
        raise SystemExit(f"citime: corners {sorted(before)} before against {sorted(after)} after")
    pairs = {corner: (before[corner], after[corner]) for corner in before}
    ci = {label: ci_lines(path) for label, path in args.ci}
    printed = [line for path in [*args.before, *args.after] for line in path.read_text().splitlines()
               if line.startswith("benchtime")]
    args.doc.write_text("\n".join(document(command, pairs, ci, args.base) + closing([], printed)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
