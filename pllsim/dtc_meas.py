import math

from pllsim.wrdata import MeasurementError, read_columns


def rising_edges(times, values, threshold, hysteresis):
    """Times where the signal rises through threshold, by linear interpolation.

    A rise counts only after the signal has been below threshold - hysteresis, so that a
    slow or noisy crossing is one edge, while a runt that reaches the threshold again counts.
    """
    if len(times) != len(values) or len(times) < 2:
        raise MeasurementError("times and values must be of equal length, two samples at least")
    if hysteresis <= 0:
        raise MeasurementError("hysteresis must be positive")
    if any(not math.isfinite(value) for value in values):
        raise MeasurementError("the signal holds a value that is not finite")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("times must not decrease")

    armed = values[0] < threshold - hysteresis
    edges = []
    for i in range(1, len(values)):
        before, after = values[i - 1], values[i]
        if after < threshold - hysteresis:
            armed = True
        if armed and before < threshold <= after:
            fraction = (threshold - before) / (after - before)
            edges.append(times[i - 1] + fraction * (times[i] - times[i - 1]))
            armed = False
    return edges


def edges_per_cycle(reference_edges, output_edges):
    """Output edges counted in each whole reference cycle, from one reference edge to the next."""
    if len(reference_edges) < 2:
        raise MeasurementError("at least two reference edges are needed for one whole cycle")
    counts = []
    for start, end in zip(reference_edges, reference_edges[1:]):
        counts.append(sum(1 for edge in output_edges if start <= edge < end))
    return counts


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


