"""Datasheet plots and their figures from the drawn core's extraction (make datasheet)."""

import shutil
import sys
from concurrent.futures import ProcessPoolExecutor

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter  # noqa: E402
import numpy as np  # noqa: E402

from bench import mismatch, step  # noqa: E402
from danaif import kit, measure, trim
from records import trimsweep  # noqa: E402
from danaif.filterbench import ROOT, Setup, ac_response, trim_search, trimmed_code  # noqa: E402

OUT = ROOT / "build" / "datasheet"
DOC = ROOT / "doc"
JOBS = 4
CORNERS = list(kit.CORNERS)
SEEDS = range(1, 7)
STEP_CORNER = "tt"
CENTRE_TOLERANCE = 0.02
REJECTION_LIMIT_DB = 20.0
VIEW = "extracted core"
COLOURS = dict(zip(CORNERS, plt.get_cmap("tab10").colors))


def figures(freq, response):
    """Centre, bandwidth and peak gain of one AC sweep."""
    centre, gain = measure.peak(freq, response)
    return centre, measure.bandwidth(freq, response), gain


# Worker tasks, one run folder each

def response_task(corner):
    setup = Setup.local(corner, OUT / "response" / corner, extracted=True)
    code, _ = trimmed_code(setup)
    modes = {}
    for narrow in (True, False):
        freq, response = ac_response(setup, code, narrow, start=100e6, stop=1e9, points=200)
        modes["narrow" if narrow else "wide"] = (freq, response, *figures(freq, response))
    return code, modes


def trim_task(corner, code):
    _, _, centre = trimsweep.run(corner, code, OUT / "trim_law", extracted=True)
    if isinstance(centre, trimsweep.Failed):
        raise RuntimeError(centre.reason)
    return centre


def step_task(corner):
    setup = Setup.local(corner, OUT / "step" / corner, extracted=True)
    with step.session(setup) as bench:
        code, _, _ = trim_search(bench)
        time, vout = step.response(bench, code)
    return code, time, vout, measure.decay(time, vout, step.EDGE)


def rejection_task(seed):
    setup = Setup.local("tt", OUT / "psrr" / f"seed{seed}", mismatch=True, seed=seed, extracted=True)
    with mismatch.session(setup) as bench:
        code, _, narrow = trim_search(bench)
        freq, transfer = mismatch.supply_transfer(bench, code)
    centre, bandwidth, _ = figures(*narrow)
    return code, centre, bandwidth, freq, transfer, measure.rejection_db(freq, transfer)


def describe(key):
    kind, *where = key
    if kind == "trim":
        return f"trim law at {where[0]}, code {where[1]}"
    if kind == "psrr":
        return f"supply rejection at tt, mismatch seed {where[0]}"
    return f"{kind} at {where[0]}"


def simulate():
    """Every task through one pool, the long ones first; a failed task is listed, never dropped."""
    tasks = {("step", STEP_CORNER): (step_task, STEP_CORNER)}
    tasks.update({("psrr", seed): (rejection_task, seed) for seed in SEEDS})
    tasks.update({("response", corner): (response_task, corner) for corner in CORNERS})
    tasks.update({("trim", corner, code): (trim_task, corner, code)
                  for corner in CORNERS for code in trimsweep.CODES})

    results, failed = {}, []
    with ProcessPoolExecutor(JOBS) as pool:
        futures = {key: pool.submit(*task) for key, task in tasks.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except Exception as error:  # noqa: BLE001, every failure is reported below
                failed.append(f"{describe(key)}: {type(error).__name__}: {error}")
    return results, failed


# Plots

def new_figure(title, xlabel, ylabel, panels=1):
    figure, axes = plt.subplots(1, panels, figsize=(6, 3.6), dpi=100, sharey=True, squeeze=False)
    for axis in axes[0]:
        axis.set_xlabel(xlabel)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel(ylabel)
    figure.suptitle(f"{title} ({VIEW})", fontsize=10)
    return figure, axes[0]


def log_frequency(axis, ticks):
    axis.set_xscale("log")
    axis.set_xlim(ticks[0], ticks[-1])
    axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axis.xaxis.set_minor_formatter(NullFormatter())


def save(figure, name):
    figure.tight_layout()
    path = DOC / name
    figure.savefig(path)
    plt.close(figure)
    return path


def plot_response(responses):
    figure, axes = new_figure("Gain at the trimmed codes", "Frequency (MHz)", "Gain (dB)", panels=2)
    for axis, mode in zip(axes, ("narrow", "wide")):
        for corner, (code, modes) in responses.items():
            freq, response = modes[mode][:2]
            axis.plot(freq / 1e6, 20 * np.log10(np.abs(response)), color=COLOURS[corner],
                      linewidth=1, label=f"{corner}, code {code}")
        log_frequency(axis, [100, 200, 400, 1000])
        axis.axvline(trim.TARGET / 1e6, color="grey", linewidth=0.8, linestyle=":")
        axis.set_title(f"{mode} mode", fontsize=9)
        axis.set_ylim(-20, 25)
    axes[0].legend(fontsize=7, loc="upper left")
    return save(figure, "ds_response.png")


def plot_trim_law(centres):
    figure, (axis,) = new_figure("Narrow-mode centre against trim code", "Trim code", "Centre (MHz)")
    target = trim.TARGET / 1e6
    axis.axhspan(target * (1 - CENTRE_TOLERANCE), target * (1 + CENTRE_TOLERANCE), color="grey",
                 alpha=0.25, linewidth=0, label=f"{target:g} MHz ± {CENTRE_TOLERANCE:.0%}")
    axis.axhline(target, color="grey", linewidth=0.8)
    for corner, f0 in centres.items():
        codes = list(trimsweep.CODES)
        axis.plot(codes, [f0[code] / 1e6 for code in codes], marker=".", markersize=3, linewidth=1,
                  color=COLOURS[corner], label=corner)
    axis.set_xlim(0, trim.CODES - 1)
    axis.legend(fontsize=7, loc="upper left")
    return save(figure, "ds_trim_law.png")


def plot_step(corner, code, time, vout):
    figure, (axis,) = new_figure(f"Narrow-mode step response, {corner}, code {code}", "Time (ns)",
                                 "v(outp, outn) (mV)")
    axis.plot(time * 1e9, vout * 1e3, linewidth=0.8)
    axis.axvline(step.EDGE * 1e9, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlim(0, time[-1] * 1e9)
    return save(figure, "ds_step.png")


def plot_rejection(samples):
    figure, (axis,) = new_figure("Supply rejection at tt under mismatch", "Frequency (MHz)",
                                 "20 log10 |1/H| (dB)")
    for seed, (code, _, _, freq, transfer, _) in samples.items():
        axis.plot(freq / 1e6, -20 * np.log10(np.abs(transfer)), linewidth=1,
                  label=f"seed {seed}, code {code}")
    axis.axhline(REJECTION_LIMIT_DB, color="red", linewidth=0.8, linestyle="--",
                 label=f"{REJECTION_LIMIT_DB:g} dB limit")
    log_frequency(axis, [1, 10, 100, 1000])
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    return save(figure, "ds_psrr.png")


# Summary tables

def response_lines(responses):
    lines = ["| Corner | Code | Mode | Centre (MHz) | Bandwidth (MHz) | Peak gain (dB) |",
             "|---|---:|---|---:|---:|---:|"]
    for corner, (code, modes) in responses.items():
        for mode, (_, _, centre, bandwidth, gain) in modes.items():
            lines.append(f"| {corner} | {code} | {mode} | {centre / 1e6:.1f} | {bandwidth / 1e6:.1f} "
                         f"| {gain:.2f} |")
    return lines


def trim_lines(centres):
    lines = ["| Corner | Code 0 (MHz) | Code 31 (MHz) | Largest step (%) | Nearest code "
             "| Centre there (MHz) |",
             "|---|---:|---:|---:|---:|---:|"]
    for corner, f0 in centres.items():
        law = trimsweep.summary(f0)
        lines.append(f"| {corner} | {f0[0] / 1e6:.1f} | {f0[trim.CODES - 1] / 1e6:.1f} "
                     f"| {law['largest']:.2f} | {law['trimmed']} | {law['trimmed_f0'] / 1e6:.1f} |")
    return lines


def step_lines(corner, code, time, vout, decay):
    after = time >= step.EDGE
    peak = float(np.max(np.abs(vout[after])))
    return ["| Corner | Code | Peak output (mV) | Decay ratio |",
            "|---|---:|---:|---:|",
            f"| {corner} | {code} | {peak * 1e3:.2f} | {decay:.4f} |"]


def rejection_lines(samples):
    lines = ["| Seed | Code | Centre (MHz) | Narrow bandwidth (MHz) | Least rejection (dB) "
             "| At sweep point (MHz) |",
             "|---:|---:|---:|---:|---:|---:|"]
    for seed, (code, centre, bandwidth, freq, transfer, rejection) in samples.items():
        worst = freq[int(np.argmax(np.abs(transfer)))]
        lines.append(f"| {seed} | {code} | {centre / 1e6:.1f} | {bandwidth / 1e6:.1f} | {rejection:.2f} "
                     f"| {worst / 1e6:.1f} |")
    return lines


def document(sections):
    text = ["# Datasheet runs", "",
            "The datasheet plots in `doc/` are made by `make datasheet`, which runs "
            "`python3 -m records.datasheet` after `make startplot` (`doc/startup_ss_cold.png`) and "
            "`make layout-plot` (`doc/layout_core.png`). Every run simulates the drawn core from its "
            "C-only extraction (`make extract`), with the other blocks as schematics. Each corner and "
            f"each mismatch sample is trimmed on its own to the code whose narrow-mode centre lies "
            f"closest to {trim.TARGET / 1e6:g} MHz.", ""]
    for title, lines in sections:
        text += [f"## {title}", "", *lines, ""]
    return "\n".join(text)


def main():
    shutil.rmtree(OUT, ignore_errors=True)
    results, failed = simulate()
    if failed:
        for line in failed:
            print(f"failed: {line}", file=sys.stderr)
        print(f"{len(failed)} of {len(results) + len(failed)} datasheet runs failed, no plot written",
              file=sys.stderr)
        return 1

    responses = {corner: results["response", corner] for corner in CORNERS}
    centres = {corner: {code: results["trim", corner, code] for code in trimsweep.CODES}
               for corner in CORNERS}
    code, time, vout, decay = results["step", STEP_CORNER]
    samples = {seed: results["psrr", seed] for seed in SEEDS}

    DOC.mkdir(parents=True, exist_ok=True)
    sections = [
        (f"Frequency response (`{plot_response(responses).name}`)", response_lines(responses)),
        (f"Trim law (`{plot_trim_law(centres).name}`)", trim_lines(centres)),
        (f"Step response (`{plot_step(STEP_CORNER, code, time, vout).name}`)",
         step_lines(STEP_CORNER, code, time, vout, decay)),
        (f"Supply rejection under mismatch (`{plot_rejection(samples).name}`)", rejection_lines(samples)),
    ]
    for title, lines in sections:
        print(f"{title}\n" + "\n".join(lines) + "\n")
    runs = DOC / "datasheet_runs.md"
    runs.write_text(document(sections))
    print(f"summary written to {runs.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
