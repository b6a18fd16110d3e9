"""CPU seconds and figures of each bench of a sign-off configuration, one corner at a time.

Each bench runs through `signoff sim` in a folder of its own, and its CPU time is the user plus
system time of that command and everything it started. Run it on another checkout with --repo
to compare two states of the benches on the same machine.
"""

import argparse
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


def printed(text):
    """Figures printed as 'name = number', a repeated name numbered from its second value on."""
    figures = {}
    for name, value in FIGURE.findall(text):
        key, count = name, 1
        while key in figures:
            count += 1
            key = f"{name}_{count}"
        figures[key] = float(value)
    return figures


def benches(repo, config):
    text = (repo / config).read_text()
    return [bench["name"] for bench in tomllib.loads(text).get("bench", [])]


def sim(repo, config, bench, corner, samples, out):
    """(cpu seconds, wall seconds, {run: {figure: value}}, output) of one signoff sim."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(out), "-j", "1"]
    if samples is not None:
        command += ["--samples", str(samples)]
    start = time.monotonic()
    with open(out.with_suffix(".log"), "w") as log:
        proc = subprocess.Popen(command, cwd=repo, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    wall = time.monotonic() - start
    text = out.with_suffix(".log").read_text()
    if os.waitstatus_to_exitcode(status) not in (0, 1):
        raise RuntimeError(f"signoff sim {bench} --corner {corner} exited with {status}:\n{text[-2000:]}")
    runs = {}
    for folder in sorted((out / "spec" / bench).iterdir()) if (out / "spec" / bench).is_dir() else []:
        logs = [folder / "command.log", folder / "run.log"]
        log = next((path for path in logs if path.is_file()), None)
        if log is None:
            raise RuntimeError(f"{folder}: no command.log or run.log")
        runs[folder.name] = printed(log.read_text())
    if not runs or not all(runs.values()):
        raise RuntimeError(f"signoff sim {bench} --corner {corner} printed no figures:\n{text[-2000:]}")
    return usage.ru_utime + usage.ru_stime, wall, runs, text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--repo", type=Path, default=ROOT, help="checkout whose benches run")
    parser.add_argument("--config", default="signoff/danaif.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bench", nargs="*", help="these benches only")
    parser.add_argument("--samples", type=int, help="mismatch samples for rows that have them")
    parser.add_argument("--workers", type=int, default=4, help="benches run side by side")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "benchtime")
    args = parser.parse_args(argv)

    repo = args.repo.resolve()
    names = args.bench or [name for name in benches(repo, args.config) if name != "core_cap"]
    folder = args.out.resolve() / args.corner
    folder.mkdir(parents=True, exist_ok=True)

    def one(name):
        try:
            return name, sim(repo, args.config, name, args.corner, args.samples, folder / name)
        except Exception as error:  # noqa: BLE001, a bench that fails is printed and fails the record
            return name, error

    total, failed = 0.0, []
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        for name, result in pool.map(one, names):
            if isinstance(result, Exception):
                failed.append(name)
                print(f"benchtime {args.corner} {name} failed: {result}", flush=True)
                continue
            cpu, wall, runs, _ = result
            total += cpu
            print(f"benchtime {args.corner} {name} cpu_s={cpu:.1f} wall_s={wall:.1f} runs={len(runs)}")
            for run, figures in runs.items():
                listed = " ".join(f"{key}={value:.6g}" for key, value in figures.items())
                print(f"  {run}: {listed}", flush=True)
    print(f"benchtime_total_cpu_s = {total:.1f}")
    if failed:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
