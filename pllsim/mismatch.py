import math
import re
from pathlib import Path

import numpy

from pllsim.errors import MeasurementError

SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def read_seeds(path):
    """Named seeds, one 'name seed' pair a line; blank lines and lines starting with # are skipped."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    seeds = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 2 or not NAME.match(fields[0]) or not fields[1].isdigit():
            raise MeasurementError(f"{path}:{number} is not a 'name seed' pair")
        name, seed = fields[0], int(fields[1])
        if name in seeds:
            raise MeasurementError(f"{path}:{number} repeats the name {name}")
        if seed in seeds.values():
            raise MeasurementError(f"{path}:{number} repeats the seed {seed}")
        seeds[name] = seed
    if not seeds:
        raise MeasurementError(f"{path} holds no seed")
    return seeds


def with_threshold_mismatch(netlist, cells, seed, sigma):
    """The netlist with a delvtrand value on every device of the named subcircuits, and those values by device.

    Values are drawn from a normal distribution in the order in which the devices appear, so a seed
    gives the same draw for the same netlist. Comments after '$' on a device line are dropped.
    """
    if not sigma > 0:
        raise MeasurementError(f"sigma must be positive, not {sigma}")
    generator = numpy.random.default_rng(seed)
    wanted = {cell.lower() for cell in cells}
    inside = None
    lines, drawn = [], {}
    for line in netlist.splitlines():
        if match := SUBCKT.match(line):
            inside = match.group(1).lower() if match.group(1).lower() in wanted else None
        elif ENDS.match(line):
            inside = None
        elif inside and line[:1] in ("N", "n"):
            device = line.split("$", 1)[0].rstrip()
            if "delvtrand" in device.lower():
                raise MeasurementError(f"{device.split()[0]} in {inside} already has a delvtrand value")
            value = float(generator.normal(0.0, sigma))
            drawn[f"{inside}.{device.split()[0]}"] = value
            line = f"{device} delvtrand={value:.6e}"
        elif inside and line.startswith("+"):
            raise MeasurementError(f"a continued line in {inside} cannot be given a delvtrand value")
        lines.append(line)
    missing = wanted - {key.split(".")[0] for key in drawn}
    if missing:
        raise MeasurementError(f"no device found in {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n", drawn


def _finite(values, what):
    values = [float(value) for value in values]
    if not values or not all(map(math.isfinite, values)):
        raise MeasurementError(f"{what} must be finite numbers")
    return values


def code_needed(by_code, target):
    """The code whose value lies nearest the target, for values listed from code 0 upwards."""
    by_code = _finite(by_code, "the values by code")
    if len(by_code) < 2:
        raise MeasurementError("at least two codes are needed")
    return min(range(len(by_code)), key=lambda code: abs(by_code[code] - target))


def monotonic(by_code):
    """True when the values move one way with the code."""
    by_code = _finite(by_code, "the values by code")
    steps = [later - earlier for earlier, later in zip(by_code, by_code[1:])]
    return all(step > 0 for step in steps) or all(step < 0 for step in steps)


def binary_sum(single):
    """Values of every code of a binary-weighted additive trim from code 0 and the four single-bit codes.

    Each leg adds its own current, so a code's value is code 0's plus the step of every bit it sets.
    """
    single = _finite(single, "the single-bit values")
    if len(single) != 5:
        raise MeasurementError("code 0 and the codes 1, 2, 4 and 8 are needed")
    base, steps = single[0], [value - single[0] for value in single[1:]]
    return [base + sum(step for bit, step in enumerate(steps) if code >> bit & 1) for code in range(16)]


def trim_steps(single):
    """Values of every TRIM code from code 0 and the four single-bit codes.

    Bits 0 to 2 add legs to one stage, and bit 3 multiplies the current by its own ratio.
    """
    single = _finite(single, "the single-bit values")
    if len(single) != 5:
        raise MeasurementError("code 0 and the codes 1, 2, 4 and 8 are needed")
    if not all(value > 0 for value in single):
        raise MeasurementError("every value must be positive")
    base = single[0]
    legs = [value / base - 1 for value in single[1:4]]
    ratio = single[4] / base
    values = []
    for code in range(16):
        value = base * (1 + sum(leg for bit, leg in enumerate(legs) if code >> bit & 1))
        values.append(value * ratio if code & 8 else value)
    return values


def worst_deviation_pct(ratios):
    """The ratio furthest from 1, as (ratio - 1) in percent with its sign."""
    ratios = _finite(ratios, "the ratios")
    worst = max(ratios, key=lambda ratio: abs(ratio - 1))
    return (worst - 1) * 100


def worst_code(codes, middle):
    """The code furthest from the middle code, the first one on a tie."""
    if not codes:
        raise MeasurementError("no code given")
    return max(codes, key=lambda code: abs(code - middle))


def reach_sigma(middle, lowest, highest):
    """Reach of a trim in units of the seeds' spread, on the worse side.

    Each list holds one value a seed: the quantity to be corrected at the trim's middle code, and
    the value at which the lowest and the highest code would just correct it. The reach on each side
    runs from the seeds' mean to the mean of those limits, so an offset of the mean uses up one side.
    The result is the smaller side over the standard deviation of the middle values, and is negative
    when the mean itself lies outside the reach.
    """
    middle = _finite(middle, "the middle values")
    lowest = _finite(lowest, "the lowest limits")
    highest = _finite(highest, "the highest limits")
    if not len(middle) == len(lowest) == len(highest) or len(middle) < 3:
        raise MeasurementError("the lists must be of equal length, three seeds at least")
    if any(low >= high for low, high in zip(lowest, highest)):
        raise MeasurementError("a lowest limit is not below its highest limit")
    spread = float(numpy.std(middle, ddof=1))
    if not spread > 0:
        raise MeasurementError("the seeds do not spread, so no reach in sigma can be given")
    mean = float(numpy.mean(middle))
    side = min(float(numpy.mean(highest)) - mean, mean - float(numpy.mean(lowest)))
    return side / spread, spread
