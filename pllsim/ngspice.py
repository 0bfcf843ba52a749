import os
import re
import resource
import subprocess
from pathlib import Path

FAILURE = re.compile(r"(?im)^(error|fatal|.*\baborted\b|.*timestep too small|.*simulation interrupted"
                     r"|.*no such vector|.*doAnalyses: |.*singular matrix|.*gmin stepping failed|.*source stepping failed"
                     r"|.*mismatched xspice/co-simulator|.*unable to open input file)")
# warnings on the way to an operating point, accepted only ahead of the line that reports it found
STEPPING = re.compile(r"(?im)^\s*(warning: singular matrix:.*|warning: (dynamic |true )?gmin stepping failed"
                      r"|warning: source stepping failed)\s*$")
CONVERGED = re.compile(r"(?im)^\s*(initial transient solution|note: transient op finished successfully"
                       r"|note: (dynamic |true )?gmin stepping completed|note: source stepping completed)\s*$")
VALUE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class SimulationError(RuntimeError):
    pass


def corner():
    """Corner settings that signoff passes to a command bench."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise SimulationError(f"not run by signoff: {missing} is not set") from None


def run(deck, folder, name, minutes=30):
    """Write and run one ngspice deck, and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    path.write_text(deck)
    # a piped ngspice buffers stdout by blocks, so both streams are made line-buffered to keep their order
    try:
        done = subprocess.run(["stdbuf", "-oL", "-eL", "ngspice", "-b", path.name], cwd=folder, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} had not finished after {minutes} minutes") from None
    except FileNotFoundError as missing:
        raise SimulationError(f"cannot start ngspice: {missing}") from None
    text = done.stdout
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    check(text, log)
    return text


def run_first_start(decks, folder, name, minutes=30):
    """run() on each deck in turn until one finds its operating point, and its log.

    The pumps' VINT follower and the VPM precharge leave Newton without a start at some seeds and corners,
    and a shunt or another guess for the same nodes finds the same operating point. Any other failure ends
    the search.
    """
    if not decks:
        raise SimulationError(f"{name}: no deck to run")
    for attempt, deck in enumerate(decks):
        label = name if attempt == 0 else f"{name}_retry{attempt}"
        try:
            return run(deck, folder, label, minutes)
        except SimulationError:
            # a run that timed out or never started leaves no log, and ends the search as it is
            log = Path(folder) / f"{label}.log"
            if not log.is_file() or "operating point could not be simulated" not in log.read_text().lower():
                raise
            print(f"note: {label} found no operating point")
    raise SimulationError(f"{name}: none of {len(decks)} starts found an operating point")


def check(text, log="the log"):
    """Raise on an abort or error in an ngspice log; ngspice can abort with exit code 0.

    A loop's operating point converges only through gmin or source stepping, with singular-matrix warnings
    on internal device nodes. Those warnings pass when they come before the line that reports the operating
    point found, and the same warnings after it, in the transient, fail.
    """
    if found := CONVERGED.search(text):
        text = STEPPING.sub("", text[:found.start()]) + text[found.start():]
    if failure := FAILURE.search(text):
        raise SimulationError(f"ngspice reported '{failure.group(0).strip()}'; see {log}")


def values(text, names):
    """The named values that a deck printed as 'name = number', last one wins; a missing one is an error."""
    found = {}
    for name, number in VALUE.findall(text):
        found[name.lower()] = float(number)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"the log has no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}


def cpu_seconds():
    """User and system CPU seconds of this process and of every child it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total
