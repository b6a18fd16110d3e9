"""Running ngspice in batch mode and reading its printed values."""

import os
import queue
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The kit's models need ngspice's HSPICE-compatible behaviour. signoff gives its runs a start-up
# file with these lines, so runs outside it get the same one, or their figures would differ.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


FATAL = re.compile(r"^(Error\b|.*fatal|.*aborted|.*Timestep too small|.*singular matrix).*$",
                   re.IGNORECASE | re.MULTILINE)


def _prepare(deck, workdir, name):
    """The deck written into its run folder, and ngspice's environment with the start-up file."""
    workdir = Path(workdir or tempfile.mkdtemp(prefix="danaif_"))
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if not env.get("SPICE_USERINIT_DIR"):
        (workdir / ".spiceinit").write_text(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(workdir)
    return workdir, path, env


def run(deck, workdir=None, timeout=600, name="run"):
    """Run a deck in ngspice batch mode and return its standard output."""
    workdir, path, env = _prepare(deck, workdir, name)
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice timed out after {timeout} s on {path}") from exc
    out = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(out)
    fatal = FATAL.search(out)
    if proc.returncode != 0 or fatal:
        line = fatal.group(0) if fatal else f"exit code {proc.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {line}")
    return out


class Session:
    """One ngspice process in pipe mode, which parses the netlist and the kit's models once.

    Commands then run one at a time, as in a .control section, and each one's output is checked
    as a batch run's would be. Every command and its output go to NAME.log in the run folder.
    """

    MARKER = "@@danaif_done"

    def __init__(self, deck, workdir=None, name="session", timeout=600):
        self.workdir, path, env = _prepare(deck, workdir, name)
        self.timeout = timeout
        self.count = 0
        self.log = open(self.workdir / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.workdir, env=env,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command("echo netlist loaded")
        except Exception:
            self.close(check=False)
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *lines):
        """Run commands and return their output; an error, warning or fatal line raises."""
        self.count += 1
        marker = f"{self.MARKER}{self.count}"
        text = "".join(f"{line}\n" for line in lines)
        self.log.write(text)
        self.process.stdin.write(f"{text}echo {marker}\n")
        self.process.stdin.flush()
        out = []
        deadline = time.monotonic() + self.timeout
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.0))
            except queue.Empty:
                self.process.kill()
                self.close(check=False)
                raise SimulationError(f"ngspice gave no answer for {self.timeout} s in {self.workdir}")
            if line is None:
                self.log.write("".join(out))
                raise SimulationError(f"ngspice ended during '{lines[0]}' in {self.workdir}")
            if line.strip() == marker:
                break
            out.append(line)
        output = "".join(out)
        self.log.write(output)
        self.log.flush()
        problem = FATAL.search(output) or re.search(r"^.*Warning from checkvalid.*$", output, re.M)
        if problem:
            raise SimulationError(f"ngspice failed on '{lines[0]}' in {self.workdir}: {problem.group(0)}")
        return output

    def close(self, check=True):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except OSError:
                pass
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        if not self.log.closed:
            self.log.close()
        if check and self.process.returncode != 0:
            raise SimulationError(f"ngspice exited with {self.process.returncode} in {self.workdir}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        self.close(check=kind is None)


def values(text, name):
    """All values printed as 'name = number' in ngspice output, in order."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", re.MULTILINE | re.IGNORECASE)
    return [float(m) for m in pattern.findall(text)]


def value(text, name):
    found = values(text, name)
    if not found:
        raise SimulationError(f"no value '{name}' in ngspice output")
    return found[-1]


def read_table(path, columns):
    """Read a wrdata file: pairs of (x, y) columns, one pair for each vector."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing ngspice data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return data
