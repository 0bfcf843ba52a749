import os
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"(?im)^(error|fatal|.*\baborted\b|.*timestep too small|.*simulation interrupted"
                     r"|.*no such vector|.*doAnalyses: |.*singular matrix|.*gmin stepping failed|.*source stepping failed)")
# warnings on the way to an operating point that was then found
STEPPING = re.compile(r"(?im)^\s*(warning: singular matrix:.*|warning: (dynamic |true )?gmin stepping failed)\s*$")
CONVERGED = re.compile(r"(?im)^\s*(initial transient solution|note: (dynamic |true )?gmin stepping completed"
                       r"|note: source stepping completed)\s*$")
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
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {log}")
    check(text, log)
    return text


def check(text, log="the log"):
    """Raise on an abort or error in an ngspice log; ngspice can abort with exit code 0.

    A loop's operating point converges only through gmin or source stepping, with singular-matrix warnings
    on internal device nodes. Those warnings pass when the log shows that the operating point was found.
    """
    if CONVERGED.search(text):
        text = STEPPING.sub("", text)
    if found := FAILURE.search(text):
        raise SimulationError(f"ngspice reported '{found.group(0).strip()}'; see {log}")


def values(text, names):
    """The named values that a deck printed as 'name = number', last one wins; a missing one is an error."""
    found = {}
    for name, number in VALUE.findall(text):
        found[name.lower()] = float(number)
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise SimulationError(f"the log has no value for {', '.join(missing)}")
    return {name: found[name.lower()] for name in names}
