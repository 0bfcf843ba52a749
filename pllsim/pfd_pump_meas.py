import math

from pllsim.errors import MeasurementError


def window_charges(times, current, windows):
    """Charge of a current over each (start, stop) window, by the trapezoid rule on the samples inside.

    The ends of each window are interpolated, so the result does not depend on where the samples fall.
    """
    if len(times) != len(current) or len(times) < 2:
        raise MeasurementError("times and current must be of equal length, two samples at least")
    if not all(map(math.isfinite, current)) or not all(map(math.isfinite, times)):
        raise MeasurementError("the record holds a value that is not finite")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("times must increase")

    def at(t):
        k = next(k for k in range(1, len(times)) if times[k] >= t)
        share = (t - times[k - 1]) / (times[k] - times[k - 1])
        return current[k - 1] + share * (current[k] - current[k - 1])

    charges = []
    for start, stop in windows:
        if not times[0] <= start < stop <= times[-1]:
            raise MeasurementError(f"the window {start:g} to {stop:g} s is not inside the record")
        points = [(start, at(start))]
        points += [(t, i) for t, i in zip(times, current) if start < t < stop]
        points.append((stop, at(stop)))
        charges.append(sum((t1 - t0) * (i0 + i1) / 2 for (t0, i0), (t1, i1) in zip(points, points[1:])))
    return charges


def zero_crossing(offsets, response):
    """Offset at which a falling response crosses zero, interpolated between the two points around it.

    The response must fall as the offset grows, which is the loop's sign: a later FB edge must lower
    VINT. A rising fit, a response on one side of zero only, or more than one crossing raises.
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
    slope = sum((x - mean_offset) * (y - mean_response) for x, y in zip(offsets, response))
    if not slope < 0:
        raise MeasurementError("the response does not fall with the offset, so its sign is swapped or it is dead")
    crossings = [k for k in range(1, count) if (response[k - 1] > 0) != (response[k] > 0)]
    if not crossings:
        raise MeasurementError("the response never crosses zero over the offsets run")
    if len(crossings) > 1:
        raise MeasurementError("the response crosses zero more than once")
    k = crossings[0]
    before, after = response[k - 1], response[k]
    return offsets[k - 1] + (offsets[k] - offsets[k - 1]) * before / (before - after)
