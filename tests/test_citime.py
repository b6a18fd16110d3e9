import math

import pytest

from records import citime

OUTPUT = """benchtime tt ac cpu_s=28.5 wall_s=28.2 runs=1
  tt: trim_code=17 f0_mhz=403.959 push_mhz=1.9959
benchtime tt mismatch cpu_s=332.2 wall_s=349.1 runs=2
  tt_sample_1: rejection_db=57.4696 bw_narrow_mhz=27.0
  tt_sample_2: rejection_db=37.4899 bw_narrow_mhz=27.3
benchtime_total_cpu_s = 360.7
"""


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_output_is_read_bench_by_bench(tmp_path):
    corner, benches = citime.parse(write(tmp_path, "before.txt", OUTPUT))
    assert corner == "tt"
    assert benches["ac"]["cpu"] == 28.5
    assert benches["mismatch"]["runs"]["tt_sample_2"]["rejection_db"] == 37.4899


def test_the_figure_that_moved_most_is_found_in_either_order(tmp_path):
    _, before = citime.parse(write(tmp_path, "before.txt", OUTPUT))
    moved = OUTPUT.replace("rejection_db=37.4899", "rejection_db=37.8648").replace("f0_mhz=403.959", "f0_mhz=403.999")
    _, after = citime.parse(write(tmp_path, "after.txt", moved))
    change, run, name, old, new = citime.largest_change(before["mismatch"], after["mismatch"])
    assert (run, name, old, new) == ("tt_sample_2", "rejection_db", 37.4899, 37.8648)
    assert change == pytest.approx(0.01, rel=1e-3)
    backwards = citime.largest_change(after["mismatch"], before["mismatch"])
    assert backwards[1:3] == ("tt_sample_2", "rejection_db")
    assert citime.largest_change(before["ac"], after["ac"])[2] == "f0_mhz"


def test_round_off_figures_count_as_unchanged():
    assert citime.change(4.6e-8, 9.5e-9) == 0.0
    assert citime.change(0.0, 1.0) == math.inf
    assert citime.change(2.0, 1.0) == 0.5


@pytest.mark.parametrize("text", [
    "",
    OUTPUT.replace("runs=2", "runs=3"),
    "benchtime tt ac failed: ngspice ended\n",
    OUTPUT + "benchtime ss_hot ac cpu_s=1.0 wall_s=1.0 runs=1\n  ss_hot: f0_mhz=1\n",
])
def test_garbled_or_failed_output_is_refused(tmp_path, text):
    with pytest.raises(ValueError):
        citime.parse(write(tmp_path, "bad.txt", text))


def test_a_missing_output_is_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        citime.parse(tmp_path / "none.txt")


def test_a_run_lost_after_the_change_is_refused(tmp_path):
    _, before = citime.parse(write(tmp_path, "before.txt", OUTPUT))
    lost = OUTPUT.replace("runs=2", "runs=1").replace("  tt_sample_2: rejection_db=37.4899 bw_narrow_mhz=27.3\n", "")
    _, after = citime.parse(write(tmp_path, "after.txt", lost))
    with pytest.raises(ValueError, match="missing"):
        citime.largest_change(before["mismatch"], after["mismatch"])
