import math
from pathlib import Path


class MeasurementError(ValueError):
    pass


def read_columns(path, names):
    """Time and the named signals from an ngspice wrdata file, which writes a time column before each signal."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    times, columns = [], [[] for _ in names]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise MeasurementError(f"{path}:{number} has {len(fields)} fields, not {2 * len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number} is not numeric") from None
        if not all(map(math.isfinite, row)):
            raise MeasurementError(f"{path}:{number} holds a value that is not finite")
        times.append(row[0])
        for column, value in zip(columns, row[1::2]):
            column.append(value)
    if len(times) < 2:
        raise MeasurementError(f"{path} holds fewer than two samples")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError(f"{path}: times must increase")
    return times, dict(zip(names, columns))


def _check(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasurementError("times and values must be of equal length, two samples at least")
    if not all(map(math.isfinite, values)):
        raise MeasurementError("the signal holds a value that is not finite")


def edges(times, values, threshold, rising=True):
    """Times where the signal crosses threshold in one direction, by linear interpolation."""
    _check(times, values)
    found = []
    for k in range(1, len(times)):
        before, after = values[k - 1] - threshold, values[k] - threshold
        if (before < 0 <= after) if rising else (before >= 0 > after):
            found.append(times[k - 1] + (times[k] - times[k - 1]) * before / (before - after))
    return found


def level_at(times, values, when, low, high):
    """1 or 0 for the logic level at a time, None where the signal is between low and high."""
    _check(times, values)
    if not times[0] <= when <= times[-1]:
        raise MeasurementError(f"{when:g} s is outside the run")
    k = next(k for k in range(1, len(times)) if times[k] >= when)
    value = values[k - 1] + (values[k] - values[k - 1]) * (when - times[k - 1]) / (times[k] - times[k - 1])
    return 1 if value >= high else 0 if value <= low else None


def pulse_width(times, values, threshold, start, stop):
    """Width of the first pulse that rises between start and stop."""
    rises = [t for t in edges(times, values, threshold, True) if start <= t <= stop]
    if not rises:
        raise MeasurementError(f"no pulse rises between {start:g} s and {stop:g} s")
    falls = [t for t in edges(times, values, threshold, False) if t > rises[0]]
    if not falls:
        raise MeasurementError(f"the pulse that rises at {rises[0]:g} s never falls")
    return falls[0] - rises[0]


def sampler_offset(delays, signs):
    """The delay where the sign flips from 1 (feedback early) to 0 (feedback late).

    Taken as the midpoint between the two neighbouring points that best split the sweep, so
    that a stray wrong point moves it least. Raises when the sign does not flip inside the sweep.
    """
    if len(delays) != len(signs) or len(delays) < 2:
        raise MeasurementError("delays and signs must be of equal length, two points at least")
    if any(sign not in (0, 1) for sign in signs):
        raise MeasurementError("a sign that is not 0 or 1 gives no offset")
    points = sorted(zip(delays, signs))
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise MeasurementError("two points share one delay")
    best = None
    for k in range(1, len(points)):
        misses = sum(sign != 1 for _, sign in points[:k]) + sum(sign != 0 for _, sign in points[k:])
        if best is None or misses < best[0]:
            best = (misses, (points[k - 1][0] + points[k][0]) / 2)
    if all(sign == 1 for _, sign in points) or all(sign == 0 for _, sign in points):
        raise MeasurementError("the sign does not flip inside the sweep")
    return best[1]


def sign_errors(delays, reads, offset, dead_band):
    """Points outside offset +- dead_band whose read is not the expected sign (1 below the offset).

    A read of None (no valid logic level) counts as an error.
    """
    if len(delays) != len(reads) or not delays:
        raise MeasurementError("delays and reads must be of equal length, one point at least")
    if dead_band < 0:
        raise MeasurementError("the dead band must not be negative")
    counted = [(delay, read) for delay, read in zip(delays, reads) if abs(delay - offset) > dead_band]
    if not counted:
        raise MeasurementError("the dead band leaves no point to count")
    return sum(read != (1 if delay < offset else 0) for delay, read in counted)


def gain_error_pct(phase_errors, up_widths, dn_widths):
    """Slope of up minus dn width against phase error, between the extreme errors, as a percentage off 1."""
    if not len(phase_errors) == len(up_widths) == len(dn_widths) or len(phase_errors) < 2:
        raise MeasurementError("phase errors and widths must be of equal length, two points at least")
    low = min(range(len(phase_errors)), key=lambda k: phase_errors[k])
    high = max(range(len(phase_errors)), key=lambda k: phase_errors[k])
    span = phase_errors[high] - phase_errors[low]
    if span <= 0:
        raise MeasurementError("the phase errors span nothing")
    net = (up_widths[high] - dn_widths[high]) - (up_widths[low] - dn_widths[low])
    return 100 * (net / span - 1)


def watchdog(times, up, dn, threshold, start, stop):
    """Time from the first command that rises after start to both commands off, and whether they stay off until stop.

    Returns (time, held), where held is 1 when neither command rises again before stop.
    """
    _check(times, up)
    _check(times, dn)
    rises = [t for t in edges(times, up, threshold) + edges(times, dn, threshold) if start <= t < stop]
    if not rises:
        raise MeasurementError(f"no command rises between {start:g} s and {stop:g} s")
    first = min(rises)

    def high_at(values, when):
        return level_at(times, values, when, threshold, threshold) == 1

    falls = sorted(t for t in edges(times, up, threshold, False) + edges(times, dn, threshold, False) if t > first)
    off = next((t for t in falls if not high_at(up, t + 1e-15) and not high_at(dn, t + 1e-15)), None)
    if off is None or off >= stop:
        raise MeasurementError(f"the commands that rise at {first:g} s are still on at {stop:g} s")
    again = [t for t in edges(times, up, threshold) + edges(times, dn, threshold) if off < t < stop]
    return off - first, 0 if again else 1
