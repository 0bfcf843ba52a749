import re
import subprocess
from pathlib import Path

from pllsim import model_run
from pllsim.logic import BuildError, compile_vvp

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
MODULES = ("mash1", "dtc_lms", "lock_detect", "ref_monitor", "ref_window", "pll_regs", "pll_seq", "pll_logic")
SOURCES = [RTL / f"{name}.sv" for name in MODULES]
RESET_BENCH = RTL / "tb" / "pll_logic_reset_tb.sv"
PERIOD_MONITOR = RTL / "tb" / "output_period_monitor.sv"
FIGURE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class RunError(RuntimeError):
    pass


def reset_unknowns(folder, parameters=None, sources=None, timeout=120):
    """Build and run the pll_logic reset testbench and return the number of output bits seen unknown.

    parameters go to the testbench (RESET_NINT, RESET_FRAC, RESET_GAIN, RESET_MANUAL, RESET_START).
    sources replaces the RTL list, for a patched copy of a module.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(source) for source in (sources or SOURCES)]
    missing = [str(source) for source in sources + [RESET_BENCH] if not source.is_file()]
    if missing:
        raise BuildError(f"missing sources: {', '.join(missing)}")
    vvp = compile_vvp(sources + [RESET_BENCH], "pll_logic_reset_tb", folder / "pll_logic_reset.vvp",
                      dict(parameters or {}))

    try:
        done = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise RunError(f"reset testbench timed out after {timeout} s") from error
    text = done.stdout + done.stderr
    if done.returncode != 0:
        raise RunError(f"reset testbench exited with {done.returncode}:\n{text}")
    # an assertion that fires makes the run invalid, whatever the count says
    if "ERROR" in text or "FATAL" in text:
        raise RunError(f"reset testbench reported an error:\n{text}")
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise RunError(f"expected one unknown_outputs line, found {len(found)}:\n{text}")
    return int(found[0])


def build_model(folder, monitor=PERIOD_MONITOR):
    """Compile pll_model around pll_logic with the output period monitor as a second top level."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [model_run.MODEL / name for name in model_run.BLOCKS] + model_run.logic_sources() + [Path(monitor)]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise BuildError(f"missing sources: {', '.join(missing)}")
    output = folder / "pll_model.vvp"
    command = ["iverilog", "-g2012", "-s", "pll_model", "-s", "output_period_monitor", "-o", str(output)]
    command += [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise BuildError(f"iverilog failed on the model:\n{done.stdout}{done.stderr}")
    return output.resolve()
