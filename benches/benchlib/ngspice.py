# ------------------------------------------------------------------
# ngspice.py  run one deck and read its printed figures
# ------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$")
FATAL = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|Timestep too small|simulation\(s\) aborted|"
                   r"Unable to open|no such vector|could not find a valid modelname|^Undefined parameter", re.M)


class SimulationError(Exception):
    """ngspice did not run, stopped, or printed an error."""


def environment():
    """One thread a run, and a start-up file that loads the kit's OSDI models if none is given."""
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in env:
        raise SimulationError("SPICE_USERINIT_DIR is not set: run the bench through signoff")
    return env


def run(deck, folder, name):
    """Write folder/name.sp, run it in ngspice and return its log text.

    No wall clock stops the run here: the sign-off's own bench minutes bound it, and a loaded
    machine takes twice as long for the same deck."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment(), capture_output=True,
                              text=True)
    except FileNotFoundError as error:
        raise SimulationError(f"ngspice is not installed: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exit {done.returncode} on {path}: {tail(log)}")
    if bad := FATAL.search(log):
        raise SimulationError(f"{path}: {bad.group(0).strip()} ... {tail(log)}")
    return log


def tail(log, lines=6):
    return " | ".join(log.strip().split("\n")[-lines:])


def values(log, names):
    """The named figures printed as 'name = number'; a missing or repeated one is an error."""
    found = {}
    for line in log.split("\n"):
        match = VALUE.match(line)
        if match and match[1] in names:
            if match[1] in found:
                raise SimulationError(f"{match[1]} is printed twice")
            found[match[1]] = float(match[2])
    if missing := [name for name in names if name not in found]:
        raise SimulationError(f"the run printed no {', '.join(missing)}")
    return found


def measure(name, how):
    """Control lines that measure m_NAME and print it as raw_NAME (a measure prints its own line too)."""
    return [f"meas tran m_{name} {how}", f'echo "raw_{name} = $&m_{name}"']
