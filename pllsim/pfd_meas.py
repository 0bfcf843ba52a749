import math

from pllsim.errors import MeasurementError
from pllsim.wrdata import check_signal, crossings, level_at


def pair_edges(reference, feedback, period):
    """FB minus REF_D edge time for each reference edge, against the one FB edge within half a period of it."""
    if not reference:
        raise MeasurementError("no reference edge")
    if not period > 0:
        raise MeasurementError("the period must be positive")
    errors = []
    for edge in reference:
        near = [other - edge for other in feedback if abs(other - edge) < period / 2]
        if len(near) != 1:
            raise MeasurementError(f"the reference edge at {edge:.4g} s has {len(near)} FB edges within half a period")
        errors.append(near[0])
    return errors


def decisions(times, sign, flop_qn, reference, feedback, period, low, high):
    """SIGN as the sampler left it in each reference cycle, and as the logic's flop read it.

    The sampler's level is taken three quarters of a period after the REF_D edge. The flop reads SIGN on the
    first FB edge more than half a period after that REF_D edge, and its inverted output is taken a quarter
    period after that FB edge. A read with no valid level is None.
    """
    check_signal(times, sign)
    check_signal(times, flop_qn)
    signs, reads = [], []
    for edge in reference:
        level = level_at(times, sign, edge + 0.75 * period, low, high)
        if level is None:
            raise MeasurementError(f"SIGN has no valid level in the cycle of the REF_D edge at {edge:.4g} s")
        signs.append(level)
        clock = [other for other in feedback if other > edge + period / 2]
        if not clock:
            raise MeasurementError(f"no FB edge reads the decision of the REF_D edge at {edge:.4g} s")
        read = level_at(times, flop_qn, clock[0] + 0.25 * period, low, high)
        reads.append(None if read is None else 1 - read)
    return signs, reads


def pulse(times, values, threshold, start, stop):
    """Rise and fall of the first pulse that rises between start and stop."""
    rises = [t for t in crossings(times, values, threshold, True) if start <= t <= stop]
    if not rises:
        raise MeasurementError(f"no pulse rises between {start:.4g} s and {stop:.4g} s")
    falls = [t for t in crossings(times, values, threshold, False) if t > rises[0]]
    if not falls:
        raise MeasurementError(f"the pulse that rises at {rises[0]:.4g} s never falls")
    return rises[0], falls[0]


def pulse_width(times, values, threshold, start, stop):
    """Width of the first pulse that rises between start and stop, to its own fall."""
    rise, fall = pulse(times, values, threshold, start, stop)
    return fall - rise


def pulse_pair(times, full, limited, threshold, start, stop, skew):
    """Widths of a pump command and of its limited copy, both rising between start and stop.

    The copy must rise within skew of the command, so that a copy taken from the other path fails.
    """
    full_rise, full_fall = pulse(times, full, threshold, start, stop)
    limited_rise, limited_fall = pulse(times, limited, threshold, start, stop)
    if abs(limited_rise - full_rise) > skew:
        raise MeasurementError(f"the limited pulse rises {(limited_rise - full_rise) * 1e12:.1f} ps from its "
                               f"command at {full_rise:.4g} s")
    return full_fall - full_rise, limited_fall - limited_rise


def _widths(name, widths):
    widths = list(widths)
    if not widths:
        raise MeasurementError(f"no {name} width given")
    if not all(math.isfinite(width) and width > 0 for width in widths):
        raise MeasurementError(f"a {name} width is not positive and finite")
    return widths


def limit_widths(widths):
    """The longest limited pulse and the spread from the shortest to it."""
    widths = _widths("limited", widths)
    return max(widths), max(widths) - min(widths)


def largest_difference(expected, found):
    """The difference found minus expected of largest size, pair by pair, with its sign."""
    expected, found = _widths("expected", expected), _widths("found", found)
    if len(expected) != len(found):
        raise MeasurementError("expected and found widths must be of equal length")
    return max((b - a for a, b in zip(expected, found)), key=abs)


def reset_widths(phase_errors, up_widths, dn_widths):
    """UP and DN widths at the smallest phase error, and their mean, the reset pulse."""
    if not len(phase_errors) == len(up_widths) == len(dn_widths) or not phase_errors:
        raise MeasurementError("phase errors and widths must be of equal length, one point at least")
    zero = min(range(len(phase_errors)), key=lambda k: abs(phase_errors[k]))
    up, dn = up_widths[zero], dn_widths[zero]
    if not up > 0 or not dn > 0:
        raise MeasurementError("a pulse width is not positive")
    return (up + dn) / 2, up, dn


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
    if all(sign == 1 for _, sign in points) or all(sign == 0 for _, sign in points):
        raise MeasurementError("the sign does not flip inside the sweep")
    best = None
    for k in range(1, len(points)):
        misses = sum(sign != 1 for _, sign in points[:k]) + sum(sign != 0 for _, sign in points[k:])
        if best is None or misses < best[0]:
            best = (misses, (points[k - 1][0] + points[k][0]) / 2)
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
    rises_up, rises_dn = crossings(times, up, threshold), crossings(times, dn, threshold)
    rises = [t for t in rises_up + rises_dn if start <= t < stop]
    if not rises:
        raise MeasurementError(f"no command rises between {start:.4g} s and {stop:.4g} s")
    first = min(rises)

    def off(when):
        return level_at(times, up, when, threshold, threshold) == 0 and \
            level_at(times, dn, when, threshold, threshold) == 0

    falls = sorted(t for t in crossings(times, up, threshold, False) + crossings(times, dn, threshold, False)
                   if t > first)
    end = next((t for t in falls if off(t + 1e-15)), None)
    if end is None or end >= stop:
        raise MeasurementError(f"the commands that rise at {first:.4g} s are still on at {stop:.4g} s")
    again = [t for t in rises_up + rises_dn if end < t < stop]
    return end - first, 0 if again else 1


def trip(times, up, dn, tripped, threshold, start, release):
    """Time from the first command that rises after start to TRIP high, and whether TRIP is low again by the
    end of the record after ARM falls at release.

    Returns (time, cleared), where cleared is 1 when TRIP falls after release and stays low.
    """
    check_signal(times, up)
    check_signal(times, dn)
    check_signal(times, tripped)
    rises = [t for t in _edges(times, up, threshold) + _edges(times, dn, threshold) if start <= t < release]
    if not rises:
        raise MeasurementError(f"no command rises between {start:.4g} s and {release:.4g} s")
    first = min(rises)
    trips = [t for t in _edges(times, tripped, threshold) if first < t < release]
    if not trips:
        raise MeasurementError(f"TRIP does not rise between {first:.4g} s and {release:.4g} s")
    falls = [t for t in _edges(times, tripped, threshold, False) if t > release]
    return trips[0] - first, 1 if falls and tripped[-1] < threshold else 0


def _edges(times, values, threshold, rising=True):
    # a signal without an edge is an empty list here; the caller decides whether that fails
    try:
        return crossings(times, values, threshold, rising)
    except MeasurementError:
        return []
