"""Runs ngspice decks for the command benches and refuses any run that failed."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import decks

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


def deck_paths(environment, root):
    """The header, netlist and project root that every deck of a command bench includes."""
    return {"header": environment["SIGNOFF_HEADER"], "netlist": environment["SIGNOFF_NETLIST"], "root": str(root)}


# The Icarus shim of d_cosim reports it as an error when the analog solver steps back behind the digital time.
# The shim then waits for the analog time to catch up; the sequencer reads no analog input near its own edges.
SHIM_STEP_BACK = re.compile(r"^Error: time reversal \(.*\) in Icarus Shim VPI!$")


def failures(log):
    """Lines of an ngspice log that void its results, failed measures among them."""
    found = [line.strip() for line in log.splitlines() if ERRORS.search(line) and not SHIM_STEP_BACK.match(line.strip())]
    found += [line.strip() for line in log.splitlines() if re.search(r"\bfailed!?\s*$", line)]
    return found


# Integration settings tried in turn when a run stops with a time step too small: extra options and a largest time
# step, or None for the deck's own. At a fast internal edge the first Newton iterate can push a small node past a
# rail, the PSP model has no voltage limiting, and the iterates run away to NaN, which every smaller retry inherits.
# A shorter largest step keeps that first iterate closer, and another method or tolerance steps differently past
# the edge.
FALLBACKS = (("", None), (".options method=trap", None), ("", 2e-9), (".options method=trap", 2e-9),
             (".options method=gear reltol=3e-4", None), (".options method=trap trtol=1", None), ("", 1e-9),
             (".options method=trap", 1e-9), (".options method=gear reltol=3e-4", 1e-9))
# trapezoidal integration rings at the pump's plate edges with a 2 ns step and reads 0.2 V too high on the cross-coupled
# pair (4.04 V against 3.83 V at 0.5 ns), so runs that look for a device's largest voltage use it only at 0.5 ns
PEAK_FALLBACKS = (("", None), ("", 1e-9), (".options method=trap", 0.5e-9), ("", 0.5e-9),
                  (".options method=gear reltol=3e-4", 0.5e-9))
STEP_FAILURE = re.compile(r"timestep too small", re.I)

# runs repeated under a later setting since the bench started
retries = 0
TRAN = re.compile(r"^([ \t]*tran[ \t]+\S+[ \t]+\S+)(?:[ \t]+(\S+)(?:[ \t]+(\S+))?)?(.*)$", re.I | re.M)


def seconds_of(text):
    """A SPICE time such as 10n or 2e-9 in seconds."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(f|p|n|u|m)?s?", text.strip(), re.I)
    if not found:
        raise SpiceError(f"unreadable time {text!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}[found.group(2) and found.group(2).lower()]
    return float(found.group(1)) * scale


def limit_step(deck, step):
    """The deck with the largest time step of its one tran command cut to step, where the deck allows more."""
    lines = TRAN.findall(deck)
    if len(lines) != 1:
        raise SpiceError(f"the deck has {len(lines)} tran commands, so its step can't be limited")

    def cut(found):
        head, start, largest, rest = found.group(1), found.group(2) or "0", found.group(3), found.group(4)
        seconds_of(start)
        if largest is not None and seconds_of(largest) <= step:
            return found.group(0)
        return f"{head} {start} {step:g}{rest}"

    return TRAN.sub(cut, deck, count=1)


def run(deck, folder, name, fallbacks=FALLBACKS):
    """Write deck as NAME.sp in folder, run it there and return (log text, CPU seconds). A run that stops with a
    time step too small is repeated with the next setting of fallbacks, written before the deck's .control; every
    attempt keeps its deck and log, and each repeat adds one to retries."""
    global retries
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "\n.control" not in deck:
        raise SpiceError(f"the deck {name} has no .control section")
    seconds, tried, stopped = 0.0, set(), None
    for attempt, (options, step) in enumerate(fallbacks):
        stem = name if not attempt else f"{name}.retry{attempt}"
        path = folder / f"{stem}.sp"
        text = deck.replace("\n.control", f"\n{options}\n.control", 1) if options else deck
        text = limit_step(text, step) if step else text
        if text in tried:
            continue
        tried.add(text)
        if stopped:
            retries += 1
            print(f"note: {stopped} stopped with a time step too small; repeated with {options or 'the deck options'} "
                  f"and {f'a largest step of {step:g} s' if step else 'its own largest step'}")
        path.write_text(text if text.endswith("\n") else text + "\n")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
        seconds += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        log = done.stdout + done.stderr
        (folder / f"{stem}.log").write_text(log)
        bad = failures(log)
        if bad and STEP_FAILURE.search(bad[0]):
            stopped = path.name
            continue
        if done.returncode != 0:
            raise SpiceError(f"ngspice exited {done.returncode} on {path}")
        if bad:
            raise SpiceError(f"ngspice failed on {path}: {bad[0]}")
        return log, seconds
    raise SpiceError(f"no setting completed {name}; the last one stopped in {stopped} with a time step too small")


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


def from_template(root, name, setup, replacements=()):
    """The plain deck benches/NAME.sp with its include of the macro replaced by the signoff run's header, cell
    netlist and the macro's upper levels, and each (old, new) of replacements made."""
    text = (Path(root) / "benches" / f"{name}.sp").read_text()
    include = ".include ../cells/stimulator.spice"
    for old, _ in ((include, None), *replacements):
        if old not in text:
            raise SpiceError(f"benches/{name}.sp lacks {old}")
    text = text.replace(include, decks.head(setup["SIGNOFF_HEADER"], setup["SIGNOFF_NETLIST"], root))
    for old, new in replacements:
        text = text.replace(old, new)
    return text


def report(figures, seconds):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"cpu_s = {seconds:.1f}")
    print(f"retries = {retries}")


def guard(main, *errors):
    """Run a bench's main and exit non-zero, with the reason on stderr, on any of these errors or a SpiceError."""
    try:
        main()
    except (SpiceError, KeyError, OSError, *errors) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
