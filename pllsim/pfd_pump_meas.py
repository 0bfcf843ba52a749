import math

from pllsim.errors import MeasurementError


def _check_record(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasurementError("times and values must be of equal length, two samples at least")
    if not all(map(math.isfinite, values)) or not all(map(math.isfinite, times)):
        raise MeasurementError("the record holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("times must increase")


def _at(times, values, when):
    k = next(k for k in range(1, len(times)) if times[k] >= when)
    share = (when - times[k - 1]) / (times[k] - times[k - 1])
    return values[k - 1] + share * (values[k] - values[k - 1])


def window_charges(times, current, windows):
    """Charge of a current over each (start, stop) window, by the trapezoid rule on the samples inside.

    The ends of each window are interpolated, so the result does not depend on where the samples fall.
    """
    _check_record(times, current)
    charges = []
    for start, stop in windows:
        if not times[0] <= start < stop <= times[-1]:
            raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the record")
        points = [(start, _at(times, current, start))]
        points += [(t, i) for t, i in zip(times, current) if start < t < stop]
        points.append((stop, _at(times, current, stop)))
        charges.append(sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:])))
    return charges


def window_means(times, values, windows):
    """Mean of a signal over each (start, stop) window."""
    return [area / (stop - start) for area, (start, stop) in zip(window_charges(times, values, windows), windows)]


def cycle_changes(times, values, edges, lead, quiet):
    """Change of a held level across each cycle between successive edges.

    The level before each edge is the signal's mean from lead to quiet before it, a stretch in which
    nothing drives the node, so ripple that repeats faster than the stretch averages out. Cycle k runs
    from edges[k] to edges[k + 1], so there is one change fewer than edges.
    """
    if not lead > quiet >= 0:
        raise MeasurementError("the quiet stretch must end after it starts and before the edge")
    if len(edges) < 2 or any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise MeasurementError("two edges at least are needed, in rising order")
    if any(later - earlier < lead for earlier, later in zip(edges, edges[1:])):
        raise MeasurementError("the quiet stretch reaches back past the edge before it")
    levels = window_means(times, values, [(edge - lead, edge - quiet) for edge in edges])
    return [later - earlier for earlier, later in zip(levels, levels[1:])]


def filter_charges(times, voltage, windows, resistance, capacitance):
    """Charge delivered into a resistor with a capacitor across it over each window, from the voltage across
    them: the resistor's share is the integral of voltage over resistance, the capacitor's the change of
    its voltage times its capacitance.
    """
    if not resistance > 0 or not capacitance > 0:
        raise MeasurementError("the filter's resistance and capacitance must be positive")
    areas = window_charges(times, voltage, windows)
    steps = [_at(times, voltage, stop) - _at(times, voltage, start) for start, stop in windows]
    return [area / resistance + capacitance * step for area, step in zip(areas, steps)]


def line_crossing(offsets, response):
    """Offset at which the least-squares line through a falling response crosses zero.

    The response must fall as the offset grows, which is the loop's sign: a later FB edge must lower
    VINT. With two points the line runs through both, and a crossing beyond them is read off the same line.
    A rising or flat line raises.
    """
    if len(offsets) != len(response) or len(offsets) < 2:
        raise MeasurementError("offsets and response must be of equal length, two points at least")
    if not all(map(math.isfinite, response)) or not all(map(math.isfinite, offsets)):
        raise MeasurementError("the response holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(offsets, offsets[1:])):
        raise MeasurementError("offsets must increase")
    count = len(offsets)
    mean_offset = sum(offsets) / count
    mean_response = sum(response) / count
    spread = sum((x - mean_offset) ** 2 for x in offsets)
    slope = sum((x - mean_offset) * (y - mean_response) for x, y in zip(offsets, response)) / spread
    if not slope < 0:
        raise MeasurementError("the response does not fall with the offset, so its sign is swapped or it is dead")
    return mean_offset - mean_response / slope
