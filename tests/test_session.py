import math
from pathlib import Path

import numpy as np
import pytest

from danaif import filterbench, measure, spice, trim
from danaif.filterbench import Filter, Setup, pin_levels, preamble, trim_search
from danaif.spice import Session, SimulationError

RC = """rc low-pass, 1 kohm and 1 nF
V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 1n
.end
"""
CORNER_HZ = 1 / (2 * math.pi * 1e3 * 1e-9)


def corner_frequency(session, name):
    session.command("ac dec 50 1k 100meg", f"wrdata {name}.dat v(b)", "destroy all")
    freq, (h,) = measure.read_wrdata(session.workdir / f"{name}.dat", 1, complex=True)
    return float(np.interp(3.0103, -20 * np.log10(np.abs(h)), freq))


# One ngspice session

def test_session_answers_and_follows_an_alter(tmp_path):
    with Session(RC, tmp_path, name="rc") as session:
        first = corner_frequency(session, "first")
        session.command("alter r1 = 2k")
        second = corner_frequency(session, "second")
    assert first == pytest.approx(CORNER_HZ, rel=0.01)
    assert second == pytest.approx(CORNER_HZ / 2, rel=0.01)
    log = (tmp_path / "rc.log").read_text()
    assert "alter r1 = 2k" in log


@pytest.mark.parametrize("line", ["alter rbogus = 1k", "print v(nowhere)", "tran 1n 1n 2n bad"])
def test_session_refuses_a_failed_command(tmp_path, line):
    with Session(RC, tmp_path, name="rc") as session:
        with pytest.raises(SimulationError):
            session.command(line)


def test_session_refuses_a_broken_deck(tmp_path):
    with pytest.raises(SimulationError):
        Session(RC.replace("R1 a b 1k", "X1 a b no_such_cell"), tmp_path, name="broken")


def test_session_reports_a_hang(tmp_path):
    session = Session(RC, tmp_path, name="rc", timeout=1)
    with pytest.raises(SimulationError, match="no answer"):
        session.command("tran 1p 1 0 1p")
    assert session.process.returncode is not None
    with pytest.raises(SimulationError, match="exited"):
        session.close()


# Pins of a session

def setup_in(tmp_path):
    return Setup(Path("header.spice"), Path("cells.spice"), tmp_path, 1.8, "tt")


def test_switched_pins_follow_the_code_and_mode(tmp_path):
    text = preamble(setup_in(tmp_path), 17, False, "pins", switched=True)
    assert "Etrim4 trim4_level vss vdd vss 1\nRtrim4 trim4_level trim4 1k" in text
    assert "Etrim3 trim3_level vss vdd vss 0\n" in text
    assert "Etrim0 trim0_level vss vdd vss 1\n" in text
    assert "Enarrow narrow_level vss vdd vss 0\n" in text
    assert "Rtrim4 vdd" not in text


def test_fixed_pins_tie_each_pin_to_a_rail(tmp_path):
    text = preamble(setup_in(tmp_path), 17, True, "pins")
    assert "Rtrim4 vdd trim4 1k\nRtrim3 vss trim3 1k" in text
    assert "Rnarrow vdd narrow 1k" in text


class Recorder:
    def __init__(self):
        self.lines = []

    def command(self, *lines):
        self.lines += lines
        return ""


def bench_with_recorder(tmp_path):
    bench = Filter.__new__(Filter)
    bench.setup = setup_in(tmp_path)
    bench.code, bench.narrow, bench.vdd = 0, True, 1.8
    bench.session = Recorder()
    return bench


def test_only_the_pins_that_change_are_altered(tmp_path):
    bench = bench_with_recorder(tmp_path)
    bench.set(code=17)
    assert bench.session.lines == ["alter etrim4 gain = 1", "alter etrim0 gain = 1"]
    bench.session.lines.clear()
    bench.set(code=16, narrow=False, vdd=1.7)
    assert bench.session.lines == ["alter etrim0 gain = 0", "alter enarrow gain = 0", "alter vdd dc = 1.7"]
    bench.session.lines.clear()
    bench.set(code=16, narrow=False, vdd=1.7)
    assert bench.session.lines == []
    assert pin_levels(bench.code, bench.narrow) == {**trim.bits(16), "narrow": 0}


def test_trim_search_hands_back_the_trimmed_codes_response(tmp_path):
    freq = np.geomspace(100e6, 1e9, 401)

    class Tank:
        calls = []

        def ac(self, code, narrow):
            assert narrow
            self.calls.append(code)
            f0 = 250e6 * 1.025 ** code
            s = 2j * np.pi * freq
            w0 = 2 * np.pi * f0
            return freq, (s * w0 / 10) / (s * s + s * w0 / 10 + w0 * w0)

    bench = Tank()
    code, f0, (grid, response) = trim_search(bench)
    assert code == 19
    assert f0 == pytest.approx(250e6 * 1.025 ** 19, rel=1e-3)
    assert measure.peak(grid, response)[0] == f0
    assert len(set(bench.calls)) == len(bench.calls) <= 7


def test_session_options_keep_the_default_solver_for_noise():
    assert "klu" in filterbench.SESSION_OPTIONS
    assert spice.SPICEINIT.count("klu") == 0
