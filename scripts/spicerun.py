"""Runs ngspice decks for the command benches and refuses any run that failed."""

import os
import re
import resource
import subprocess
from pathlib import Path

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error|"
                    r"no such command|unable to open|could not find|undefined parameter|^too (few|many) parameters", re.I | re.M)


class SpiceError(Exception):
    pass


def environment():
    """The signoff run's header, netlist and folder; a bench can't run without them."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"{', '.join(missing)} not set: run this bench through signoff")
    return {name: os.environ[name] for name in names}


# The Icarus shim of d_cosim reports it as an error when the analog solver steps back behind the digital time.
# The shim then waits for the analog time to catch up; the sequencer reads no analog input near its own edges.
SHIM_STEP_BACK = re.compile(r"^Error: time reversal \(.*\) in Icarus Shim VPI!$")


def failures(log):
    """Lines of an ngspice log that void its results, failed measures among them."""
    found = [line.strip() for line in log.splitlines() if ERRORS.search(line) and not SHIM_STEP_BACK.match(line.strip())]
    found += [line.strip() for line in log.splitlines() if re.search(r"\bfailed!?\s*$", line)]
    return found


def run(deck, folder, name):
    """Write deck as NAME.sp in folder, run it there and return (log text, CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.endswith("\n") else deck + "\n")
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode} on {path}")
    if bad := failures(log):
        raise SpiceError(f"ngspice failed on {path}: {bad[0]}")
    return log, seconds


def link_model(folder, model):
    """ngspice lowers the case of a d_cosim path, so the compiled sequencer is linked in under a plain name."""
    model = Path(model).resolve()
    if not model.is_file():
        raise SpiceError(f"{model} is missing: build it with make")
    Path(folder).mkdir(parents=True, exist_ok=True)
    place = Path(folder) / "sequencer.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(model)
    return "./sequencer.vvp"
