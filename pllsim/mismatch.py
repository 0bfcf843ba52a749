import math
import re
from pathlib import Path

import numpy

from pllsim.errors import MeasurementError

SUBCKT = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS = re.compile(r"(?i)^\s*\.ends\b")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")
UNITS = re.compile(r"(?i)^\s*(\S+)\s+units\b(.*)$")
GROUP = re.compile(r"(?i)^\s+of\s+([a-z][a-z0-9_]*)\b")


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


def _definitions(lines):
    """Port list and body lines of every subcircuit in the netlist, by lower-case name."""
    found, inside = {}, None
    for line in lines:
        if match := SUBCKT.match(line):
            if inside:
                raise MeasurementError(f"{match.group(1)} is defined inside {inside}")
            inside = match.group(1).lower()
            if inside in found:
                raise MeasurementError(f"{inside} is defined twice")
            found[inside] = (line.split("$", 1)[0].split()[2:], [])
        elif ENDS.match(line):
            inside = None
        elif inside:
            found[inside][1].append(line)
    return found


def _units(comment, where):
    """The unit count and group name of a device comment, or None for a device that is not merged."""
    match = UNITS.match(comment)
    if not match:
        return None
    count, rest = match.groups()
    if not count.isdigit() or int(count) < 1:
        raise MeasurementError(f"{where} gives '{count}' units, not a whole number of one or more")
    if re.match(r"(?i)^\s+of\b", rest):
        group = GROUP.match(rest)
        if not group:
            raise MeasurementError(f"{where} names no group after 'units of'")
        return int(count), group.group(1).lower()
    return int(count), None


def _instance(line, definitions, where):
    """The unit subcircuit that an X line instances, or None when the netlist does not define it."""
    fields = line.split("$", 1)[0].split()
    names = [field for field in fields[1:] if "=" not in field]
    if not names or names[-1].lower() not in definitions:
        return None
    if len(names) != len(fields) - 1:
        raise MeasurementError(f"{where} passes parameters to a unit subcircuit")
    return names[-1].lower()


def _comments(text):
    """Device comments of an annotated netlist, by lower-case subcircuit and device name."""
    found = {}
    for cell, (_, body) in _definitions(text.splitlines()).items():
        for line in body:
            if line[:1] in ("N", "n"):
                device, _, comment = line.partition("$")
                found.setdefault(cell, {})[device.split()[0].lower()] = comment
    return found


def _devices(body, definitions, path, stack, comments):
    """Device lines of a subcircuit body in order, with X instances of defined subcircuits flattened.

    Each entry is (path, line number in the body, device name, units, group), and groups are kept
    apart between instances by their path.
    """
    found = []
    for number, line in enumerate(body):
        where = ".".join(path)
        if line.startswith("+"):
            raise MeasurementError(f"a continued line in {where} cannot be given a delvtrand value")
        if line[:1] in ("N", "n"):
            device, _, comment = line.partition("$")
            name = device.split()[0]
            if "delvtrand" in device.lower():
                raise MeasurementError(f"{name} in {where} already has a delvtrand value")
            if comments is not None:
                if name.lower() not in comments.get(stack[-1], {}):
                    raise MeasurementError(f"{name} in {stack[-1]} is not in the annotated netlist")
                comment = comments[stack[-1]][name.lower()]
            units = _units(comment, f"{name} in {where}")
            count, group = units if units else (1, None)
            if units and group is None:
                group = f"{name.lower()} alone"
            found.append((path, number, name, count, group))
        elif line[:1] in ("X", "x"):
            name = line.split()[0]
            unit = _instance(line, definitions, f"{name} in {where}")
            if unit is None:
                continue
            if unit in stack:
                raise MeasurementError(f"{unit} instances itself through {where}")
            found += _devices(definitions[unit][1], definitions, path + (name,), stack + (unit,), comments)
    return found


def _draw(devices, generator, sigma, where):
    """One value a device line: n times k draws for a merged group of k devices of n units, each device the mean
    of its own n draws, taken at the position of the group's first device."""
    members = {}
    for device in devices:
        path, _, name, count, group = device
        if group is None:
            continue
        key = (path, group)
        if key in members and members[key][0][3] != count:
            raise MeasurementError(f"{name} in {where} gives {count} units, but its group {group} "
                                   f"gives {members[key][0][3]}")
        members.setdefault(key, []).append(device)
    values = {}
    for device in devices:
        path, _, _, count, group = device
        if group is None:
            values[device[:2]] = float(generator.normal(0.0, sigma))
            continue
        group_devices = members[(path, group)]
        if device is not group_devices[0]:
            continue
        draws = generator.normal(0.0, sigma, count * len(group_devices)).reshape(count, len(group_devices))
        for member, value in zip(group_devices, draws.mean(axis=0)):
            values[member[:2]] = float(value)
    return values


def _with_values(body, definitions, path, values, copies, cell):
    """Body lines with their delvtrand values, and X lines pointed at a copy of their unit subcircuit."""
    lines = []
    for number, line in enumerate(body):
        if line[:1] in ("N", "n"):
            device = line.split("$", 1)[0].rstrip()
            line = f"{device} delvtrand={values[(path, number)]:.6e}"
        elif line[:1] in ("X", "x"):
            name = line.split()[0]
            unit = _instance(line, definitions, name)
            if unit is not None:
                inner = path + (name,)
                copy = "_".join((unit, cell) + tuple(part.lower() for part in inner[1:]))
                if copy in definitions or copy in copies:
                    raise MeasurementError(f"the copy name {copy} is taken")
                copies[copy] = None
                inner_lines = _with_values(definitions[unit][1], definitions, inner, values, copies, cell)
                copies[copy] = [f".subckt {copy} {' '.join(definitions[unit][0])}"] + inner_lines + [f".ends {copy}"]
                fields = line.split("$", 1)[0].split()
                line = " ".join(fields[:-1] + [copy])
        lines.append(line)
    return lines


def with_threshold_mismatch(netlist, cells, seed, sigma, annotated=None):
    """The netlist with a delvtrand value on every device of the named subcircuits, and those values by device.

    Values are drawn from a normal distribution in the order in which the devices appear, so a seed
    gives the same draw for the same netlist. A device whose comment starts with 'N units of GROUP' (or
    'N units' alone, a group of its own) stands for N units in parallel: a group of k such devices takes
    N times k draws at its first device, unit 0's k devices first, and each device gets the mean of its
    N draws. So a merged netlist gets the same unit offsets as the netlist that listed each unit.
    X instances of subcircuits defined in the netlist are drawn device by device at the X line, and each
    instance is pointed at its own copy of the subcircuit that carries its values. Comments after '$' on
    a drawn line are dropped. A netlist whose comments were stripped takes the unit comments from the
    annotated netlist, the cell files as written, where every drawn device must be found.
    """
    if not sigma > 0:
        raise MeasurementError(f"sigma must be positive, not {sigma}")
    generator = numpy.random.default_rng(seed)
    source = netlist.splitlines()
    definitions = _definitions(source)
    comments = None if annotated is None else _comments(annotated)
    wanted = list(dict.fromkeys(cell.lower() for cell in cells))
    missing = [cell for cell in wanted if cell not in definitions]
    if missing:
        raise MeasurementError(f"no subcircuit {', '.join(missing)} in the netlist")

    # draw in the order of the file
    values, drawn, bodies, copies = {}, {}, {}, {}
    for cell in sorted(wanted, key=list(definitions).index):
        devices = _devices(definitions[cell][1], definitions, (cell,), (cell,), comments)
        if not devices:
            raise MeasurementError(f"no device found in {cell}")
        values.update(_draw(devices, generator, sigma, cell))
        for path, number, name, _, _ in devices:
            drawn[".".join(path + (name,))] = values[(path, number)]
        bodies[cell] = _with_values(definitions[cell][1], definitions, (cell,), values, copies, cell)

    # rewrite
    lines, inside = [], None
    for line in source:
        if match := SUBCKT.match(line):
            inside = match.group(1).lower()
            lines.append(line)
            if inside in bodies:
                lines += bodies[inside]
        elif ENDS.match(line):
            inside = None
            lines.append(line)
        elif inside not in bodies:
            lines.append(line)
    for body in copies.values():
        lines += [""] + body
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
