import math

from pllsim.errors import MeasurementError


def edges_per_cycle(reference_edges, output_edges, period):
    """Output edges counted in each reference cycle, from its reference edge to the next or one period on."""
    bounds = _cycles(reference_edges, period)
    return [sum(1 for edge in output_edges if start <= edge < end) for start, end in bounds]


def cycle_delays(reference_edges, output_edges, period):
    """Delay from each reference edge to the one output edge of its own cycle.

    A cycle runs from its reference edge to the next (the last one for one period). A cycle with no
    output edge or with more than one raises, so a dropped edge never borrows the next cycle's.
    """
    delays = []
    for k, (start, end) in enumerate(_cycles(reference_edges, period)):
        inside = [edge for edge in output_edges if start <= edge < end]
        if len(inside) != 1:
            raise MeasurementError(f"reference cycle {k} at {start:.4g} s holds {len(inside)} output edges, not 1")
        delays.append(inside[0] - start)
    return delays


def follow_delays(starts, ends):
    """Time from each start to the first end after it, which must come before the next start."""
    ends = sorted(ends)
    if not starts:
        raise MeasurementError("no start times")
    bounds = list(starts[1:]) + [math.inf]
    delays = []
    for start, bound in zip(starts, bounds):
        after = [end for end in ends if start <= end < bound]
        if not after:
            raise MeasurementError(f"nothing follows the start at {start:.4g} s")
        delays.append(after[0] - start)
    return delays


def step_schedule(reference_edge, period, codes, delay_of, after, code_delay):
    """Times at which the code sources step to codes[k + 1], so that the pins change after the REF_D edge of cycle k.

    Cycle k starts at reference_edge + k * period with codes[k] in force, and its REF_D edge follows by that
    code's delay. The sources lead the pins by code_delay.
    """
    if not period > 0 or not after > 0:
        raise MeasurementError("the period and the spacing must be positive")
    missing = sorted({code for code in codes[:-1] if code not in delay_of})
    if missing:
        raise MeasurementError(f"the sweep has no delay at code {missing[0]}")
    times = [reference_edge + k * period + delay_of[code] + after - code_delay for k, code in enumerate(codes[:-1])]
    if any(not math.isfinite(time) for time in times):
        raise MeasurementError("a step time is not finite")
    return times


def step_errors(delays, codes, delay_of):
    """Largest difference of each cycle's delay from the sweep's delay at that cycle's code."""
    if len(delays) != len(codes) or not delays:
        raise MeasurementError("delays and codes must be of equal length, one at least")
    missing = sorted({code for code in codes if code not in delay_of})
    if missing:
        raise MeasurementError(f"the sweep has no delay at code {missing[0]}")
    return max(abs(delay - delay_of[code]) for delay, code in zip(delays, codes))


def code_lsb(delay_low, delay_high):
    """Step of one code from the delays at codes 0 and 127."""
    step = (_finite("delay", delay_high) - _finite("delay", delay_low)) / 127
    if step <= 0:
        raise MeasurementError("the delay does not grow from code 0 to code 127")
    return step


def delay_range(codes, delays):
    """Delay at the top code minus delay at code 0."""
    table = _table(codes, delays)
    return table[127] - table[0]


def endpoint_inl(codes, delays):
    """Worst deviation from the line through codes 0 and 127, in LSB of that line."""
    table = _table(codes, delays)
    if len(table) < 9:
        raise MeasurementError("the code sweep needs at least 9 codes")
    lsb = (table[127] - table[0]) / 127
    if lsb <= 0:
        raise MeasurementError("the delay does not grow from code 0 to code 127")
    return max(abs(delay - table[0] - code * lsb) for code, delay in table.items()) / lsb


def _finite(name, value):
    if not math.isfinite(value):
        raise MeasurementError(f"the {name} {value} is not finite")
    return value


def _cycles(reference_edges, period):
    if len(reference_edges) < 1:
        raise MeasurementError("no reference edge")
    if not period > 0:
        raise MeasurementError("the period must be positive")
    for edge in reference_edges:
        _finite("reference edge", edge)
    if any(later <= earlier for earlier, later in zip(reference_edges, reference_edges[1:])):
        raise MeasurementError("reference edges must rise in time")
    ends = list(reference_edges[1:]) + [reference_edges[-1] + period]
    return list(zip(reference_edges, ends))


def _table(codes, delays):
    if len(codes) != len(delays):
        raise MeasurementError("codes and delays must be of equal length")
    table = {}
    for code, delay in zip(codes, delays):
        if not 0 <= code <= 127 or code != int(code):
            raise MeasurementError(f"code {code} is outside 0 to 127")
        if not math.isfinite(delay):
            raise MeasurementError(f"the delay at code {code} is not finite")
        if code in table:
            raise MeasurementError(f"code {code} appears twice")
        table[int(code)] = delay
    if 0 not in table or 127 not in table:
        raise MeasurementError("the sweep must hold codes 0 and 127")
    return table
