"""Running ngspice in batch mode and reading its printed values."""

import os
import re
import subprocess
import tempfile
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# The kit's models need ngspice's HSPICE-compatible behaviour. signoff gives its runs a start-up
# file with these lines, so runs outside it get the same one, or their figures would differ.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class SimulationError(RuntimeError):
    pass


def run(deck, workdir=None, timeout=600, name="run"):
    """Run a deck in ngspice batch mode and return its standard output."""
    workdir = Path(workdir or tempfile.mkdtemp(prefix="danaif_"))
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    if not env.get("SPICE_USERINIT_DIR"):
        (workdir / ".spiceinit").write_text(SPICEINIT)
        env["SPICE_USERINIT_DIR"] = str(workdir)
    try:
        proc = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout, env=env)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice timed out after {timeout} s on {path}") from exc
    out = proc.stdout + proc.stderr
    (workdir / f"{name}.log").write_text(out)
    fatal = re.search(r"^(Error\b|.*fatal|.*aborted|.*Timestep too small|.*singular matrix).*$", out,
                      re.IGNORECASE | re.MULTILINE)
    if proc.returncode != 0 or fatal:
        line = fatal.group(0) if fatal else f"exit code {proc.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {line}")
    return out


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
