import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from danaif import trim
from danaif.measure import MeasurementError
from records import oppoints
from records.oppoints import (CURRENT, FIGURES, NODES, TRACES, distance, forced_misses, hysteresis,
                              settled_end, stepping)

ROOT = Path(__file__).resolve().parent.parent
PATCH = ROOT / "tests" / "faults" / "bias_sink_on_nbias.patch"
LINE = re.compile(r"^oppoints (\S+) (\S+) (\d+) (\S+) dev_mv=(\S+) idd_pct=(\S+)$")


def point(**shifts):
    values = {name: 1.0 for name in NODES}
    values[CURRENT] = 2e-3
    for name, shift in shifts.items():
        values[name] += shift
    return values


# dev_mv and idd_pct

def test_distance_known_answer():
    dev_mv, idd_pct = distance(point(nbias=-0.012, idd=0.2e-3), point())
    assert dev_mv == pytest.approx(12.0, abs=1e-9)
    # relative to the reference's 2 mA, not the run's 2.2 mA
    assert idd_pct == pytest.approx(10.0, abs=1e-9)


def test_distance_picks_the_worst_node_in_either_order():
    first = distance(point(vcm_ref=0.005, cm_y=-0.012), point())
    second = distance(point(vcm_ref=-0.012, cm_y=0.005), point())
    assert first[0] == second[0] == pytest.approx(12.0, abs=1e-9)
    assert distance(point(), point(pbias_x=0.030))[0] == pytest.approx(30.0, abs=1e-9)


def test_distance_counts_only_the_figure_nodes_by_default():
    assert distance(point(pv=0.5), point())[0] == pytest.approx(0.0, abs=1e-9)
    assert distance(point(pv=0.5), point(), tuple(NODES))[0] == pytest.approx(500.0, abs=1e-9)


@pytest.mark.parametrize("broken", [
    {"drop": "cm_x"},
    {"set": ("nbias", "0.7a")},
    {"set": ("pbias_y", float("nan"))},
    {"drop": CURRENT},
])
def test_distance_fails_on_missing_or_garbled_values(broken):
    values = point()
    if "drop" in broken:
        del values[broken["drop"]]
    else:
        name, value = broken["set"]
        values[name] = value
    with pytest.raises(MeasurementError):
        distance(values, point())
    with pytest.raises(MeasurementError):
        distance(point(), values)


def test_distance_fails_without_a_reference_current():
    reference = point()
    reference[CURRENT] = 0.0
    with pytest.raises(MeasurementError):
        distance(point(), reference)


# up and down sweeps

STEP = 2e-3


def sweep(offset=None, current_offset=0.0, down_shift=0.0):
    """A triangular supply sweep whose nodes follow the supply, with an optional offset on one branch."""
    up = np.arange(0.0, oppoints.SWEEP_TOP + STEP / 2, STEP)
    down = np.concatenate([[oppoints.SWEEP_TOP], np.clip(up[::-1][1:] - down_shift, 0, None)])
    down[-1] = 0.0
    supply = np.concatenate([up, down[1:]])
    branch = np.concatenate([np.zeros(up.size), np.ones(down.size - 1)])
    traces = {}
    for index, name in enumerate(TRACES):
        if name == CURRENT:
            traces[name] = 1e-3 * supply + current_offset * branch
            continue
        # a steep edge near 1.25 V on every node, as the loops show when they take over
        traces[name] = 0.3 * supply + 0.01 * index + 0.175 * (1 + np.tanh((supply - 1.25) / 0.001))
    if offset:
        name, low, high, volts, on_down = offset
        band = (supply >= low) & (supply <= high) & ((branch == 1) if on_down else (branch == 0))
        traces[name] = traces[name] + volts * band
    return supply, traces


def test_equal_sweeps_show_no_difference_even_at_a_steep_edge():
    supply, traces = sweep(down_shift=STEP / 2)
    result = hysteresis(supply, traces)
    assert result.dev_mv < 1.0
    assert result.idd_pct < 0.1
    assert result.apart == {}


@pytest.mark.parametrize("on_down", [True, False])
def test_an_offset_branch_is_found_on_either_sweep(on_down):
    supply, traces = sweep(offset=("nbias", 1.0, 1.3, 0.050, on_down))
    result = hysteresis(supply, traces)
    # 50 mV less the edge's share of one supply step at the band's ends
    assert result.dev_mv == pytest.approx(50.0, abs=1.0)
    low, high, mv = result.apart["nbias"]
    assert low == pytest.approx(1.0, abs=2 * STEP) and high == pytest.approx(1.3, abs=2 * STEP)
    assert list(result.apart) == ["nbias"]
    # below the supply range, so nothing is left from 1.62 V up
    assert result.range_mv < 1.0


def test_an_offset_inside_the_supply_range_counts_there():
    supply, traces = sweep(offset=("amp_y", 1.7, 1.8, -0.020, True))
    result = hysteresis(supply, traces)
    assert result.range_mv == pytest.approx(20.0, abs=1.0)
    assert result.dev_mv == pytest.approx(result.range_mv)


def test_the_current_difference_is_relative_to_the_top():
    # 0.1 mA on the down sweep against 1.98 mA at the top
    supply, traces = sweep(current_offset=0.1e-3)
    assert hysteresis(supply, traces).idd_pct == pytest.approx(0.1 / 1.98 * 100, rel=1e-3)


def test_a_sweep_that_did_not_come_back_down_fails():
    supply, traces = sweep()
    half = int(np.argmax(supply)) + 1
    with pytest.raises(MeasurementError):
        hysteresis(supply[:half], {name: trace[:half] for name, trace in traces.items()})
    stop = supply.size - 200
    with pytest.raises(MeasurementError):
        hysteresis(supply[:stop], {name: trace[:stop] for name, trace in traces.items()})


def test_a_sweep_short_of_the_top_fails():
    supply, traces = sweep()
    with pytest.raises(MeasurementError):
        hysteresis(supply * 0.9, traces)


def test_a_sweep_with_a_missing_or_garbled_trace_fails():
    supply, traces = sweep()
    missing = dict(traces)
    del missing["rcas"]
    with pytest.raises(MeasurementError):
        hysteresis(supply, missing)
    garbled = dict(traces)
    garbled["pv"] = traces["pv"].copy()
    garbled["pv"][10] = np.nan
    with pytest.raises(MeasurementError):
        hysteresis(supply, garbled)
    with pytest.raises(MeasurementError):
        hysteresis(supply, {name: trace[:-1] for name, trace in traces.items()})


def test_a_dc_point_is_held_against_the_up_sweep():
    supply, traces = sweep(offset=("pv", 1.0, 1.98, 0.2, True))
    result = hysteresis(supply, traces)
    on_sweep = {name: float(np.interp(1.8, result.supply, result.up[name])) for name in TRACES}
    assert oppoints.against_sweep(on_sweep, 1.8, result)["dev_mv"] < 0.01
    # the up sweep is the reference, not the down sweep that sits 200 mV higher on pv
    off = dict(on_sweep, cm_x=on_sweep["cm_x"] - 0.030, idd=on_sweep[CURRENT] * 1.05)
    figures = oppoints.against_sweep(off, 1.8, result)
    # less the 0.3 V/V slope over one supply step, which the comparison allows for
    assert figures["dev_mv"] == pytest.approx(30.0 - 0.3 * STEP * 1e3, abs=0.01)
    assert figures["idd_pct"] == pytest.approx(5.0 - STEP / 1.8 * 100, abs=0.01)
    assert list(figures["apart"]) == ["cm_x"]
    with pytest.raises(MeasurementError):
        oppoints.against_sweep(dict(on_sweep, cm_x=None), 1.8, result)


# forced nodes

def test_a_forced_node_that_took_its_value_passes():
    assert forced_misses({"nbias": 0.0004, "pv": 1.9795}, {"nbias": 0.0, "pv": 1.98}) == []


def test_a_forced_node_that_did_not_take_its_value_is_a_miss():
    misses = forced_misses({"nbias": 0.64, "pv": 1.98}, {"nbias": 0.0, "pv": 1.98})
    assert misses == [("nbias", 0.0, 0.64)]
    assert forced_misses({"nbias": 0.0, "pv": 1.978}, {"nbias": 0.0, "pv": 1.98}) == [("pv", 1.98, 1.978)]


def test_a_forced_node_without_a_value_fails():
    with pytest.raises(MeasurementError):
        forced_misses({"pv": 1.98}, {"nbias": 0.0, "pv": 1.98})
    with pytest.raises(MeasurementError):
        forced_misses({"nbias": "n/a"}, {"nbias": 0.0})


# settling

def run_traces(drift_mv=0.0, ripple_pct=0.0):
    time = np.arange(0, 7e-6, 20e-9)
    traces = {name: np.full(time.size, 0.8) for name in TRACES}
    traces["cm_y"] = traces["cm_y"] + drift_mv * 1e-3 * time / time[-1]
    traces[CURRENT] = 3e-3 * (1 + ripple_pct / 100 * (np.arange(time.size) % 2))
    return time, traces


def test_a_settled_run_gives_its_end():
    time, traces = run_traces(drift_mv=0.5)
    end = settled_end(time, traces)
    assert end["cm_y"] == pytest.approx(0.8005)
    assert end[CURRENT] == pytest.approx(3e-3)


def test_a_run_still_moving_at_its_end_fails():
    # 10 mV over 7 us is 1.4 mV over the last 1 us
    with pytest.raises(MeasurementError):
        settled_end(*run_traces(drift_mv=10.0))
    with pytest.raises(MeasurementError):
        settled_end(*run_traces(ripple_pct=0.5))


def test_a_run_with_a_missing_trace_fails():
    time, traces = run_traces()
    del traces["nbias"]
    with pytest.raises(MeasurementError):
        settled_end(time, traces)


# stepping notes

GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


def test_each_method_alone_is_accepted():
    assert stepping("gmin", GMIN) is None
    assert stepping("gmin", "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n") is None
    assert stepping("source", "Note: Starting source stepping\nNote: Source stepping completed\n") is None


def test_a_method_that_failed_or_had_help_is_refused():
    failed = "Note: Starting source stepping\nWarning: source stepping failed\nError: ...\n"
    assert "did not converge" in stepping("source", failed)
    helped = GMIN + "Note: Transient op started\nNote: Transient op finished successfully\n"
    assert "not alone" in stepping("gmin", helped)
    assert "not alone" in stepping("source", "Note: Starting source stepping\n" + GMIN)
    assert "never started" in stepping("source", GMIN)
    assert "never started" in stepping("gmin", "")


def test_a_failed_point_says_how_far_the_supply_had_come():
    text = ("Note: Starting source stepping\nWarning: source stepping failed\n\nLast Node Voltages\n"
            "Node      Last Voltage    Previous Iter\nheld      1.31205   1.31205\nvdd       1.31205   1.31205\n"
            "vdd_pin   1.31205   1.31205\n")
    point = oppoints.operating_point("source", text)
    assert isinstance(point, oppoints.Failed)
    assert point.supply == pytest.approx(1.31205)
    assert "1.312 V" in point.reason
    assert isinstance(oppoints.operating_point("gmin", None), oppoints.Failed)


def test_a_converged_point_needs_every_value_once():
    values = "".join(f"op_{name} = 1.0e-01\n" for name in TRACES)
    assert oppoints.operating_point("gmin", GMIN + values)["pv"] == pytest.approx(0.1)
    short = "".join(f"op_{name} = 1.0e-01\n" for name in TRACES if name != "amp_x")
    assert isinstance(oppoints.operating_point("gmin", GMIN + short), oppoints.Failed)


# code changes

def passed_codes(name):
    first, last, order = oppoints.CHANGES[name]
    start = oppoints.code_change("tt", 1.8, name)
    levels = trim.bits(first)
    codes = [first]
    for pin in order:
        if pin in start.drivers:
            levels[pin] = 1 - levels[pin]
            codes.append(sum(level << (4 - trim.BITS.index(pin)) for pin, level in levels.items()))
    return codes


def test_code_changes_pass_through_the_worst_codes():
    assert passed_codes("from15_via31") == [15, 31, 23, 19, 17, 16]
    assert passed_codes("from15_via0") == [15, 7, 3, 1, 0, 16]
    assert passed_codes("from0_msb_first") == [0, 16, 24, 28, 30, 31]
    assert passed_codes("from31_lsb_first") == [31, 30, 28, 24, 16, 0]


# the whole DC part on a copy of the tree

def dc_lines(tmp_path, patched):
    for folder in ("danaif", "records", "spice"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, check=True, capture_output=True)
    command = [sys.executable, "-m", "records.oppoints", "--parts", "dc", "--corners", "ff_hot",
               "--dc-codes", "1", "--schematic", "--jobs", "1", "--out", str(tmp_path / "build"),
               "--doc", str(tmp_path / "oppoints.md")]
    done = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    lines = [LINE.match(line) for line in done.stdout.splitlines() if line.startswith("oppoints ")]
    assert lines and all(lines), done.stdout
    return {(match[2], match[4]): float(match[5]) for match in lines}


def test_the_patched_bias_shows_its_second_state(tmp_path):
    figures = dc_lines(tmp_path, patched=True)
    assert figures[("1.8", "gmin_source")] > 100.0
    assert max(figures.values()) > oppoints.SECOND_STATE_MV


def test_the_bias_as_drawn_has_one_operating_point_there(tmp_path):
    figures = dc_lines(tmp_path, patched=False)
    assert len(figures) == 1 + 3 * 3
    assert max(figures.values()) < oppoints.SECOND_STATE_MV
