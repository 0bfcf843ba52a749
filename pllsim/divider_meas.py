import math

import numpy as np

from pllsim.errors import MeasurementError
from pllsim.wrdata import check_signal, crossings, level_at, transitions

# a trapezoid's 10 to 90 % edge is this share of its whole ramp
EDGE_SHARE = 0.8


def step_times(fb_start, period, schedule, first_ratio, step_delay):
    """Times at which the P sources step, and the ratio of each step, for a divider that divides right.

    Interval k of the schedule starts at an FB edge, the first at fb_start, and lasts schedule[k] clock periods.
    The ratio of interval k + 1 is set step_delay after the FB edge that starts interval k.
    """
    if not period > 0 or not math.isfinite(fb_start):
        raise MeasurementError("the period must be positive and the start finite")
    times, ratios, edge = [], [], fb_start
    for k, ratio in enumerate(schedule):
        if ratio != (schedule[k - 1] if k else first_ratio):
            times.append(edge + step_delay)
            ratios.append(ratio)
        edge += ratio * period
    return times, ratios


def clock_period(edges):
    """Mean period of a run of rising edges."""
    edges = _edge_array(edges, "clock")
    if edges.size < 2:
        raise MeasurementError("fewer than two clock edges give no period")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def clock_shape(times, wave, start):
    """Swing, edges and period of a clock after start, over its whole cycles.

    low and high are the means of each cycle's extremes, rise and fall the mean 10 to 90 % times of the swing,
    and duty the share of the period spent above mid-swing. drift is the change of the mean period from the
    first half of the cycles to the second, relative to the period.
    """
    check_signal(times, wave)
    times, wave = np.asarray(times, dtype=float), np.asarray(wave, dtype=float)
    keep = times >= start
    times, wave = times[keep], wave[keep]
    if times.size < 2:
        raise MeasurementError(f"no samples after {start:.4e} s")
    rises = np.array(crossings(times, wave, (wave.min() + wave.max()) / 2))
    if rises.size < 3:
        raise MeasurementError("fewer than three rising edges give no whole cycles")
    lows, highs = [], []
    for first, last in zip(rises[:-1], rises[1:]):
        cycle = wave[(times >= first) & (times <= last)]
        lows.append(cycle.min())
        highs.append(cycle.max())
    low, high = float(np.mean(lows)), float(np.mean(highs))
    swing = high - low

    levels = [low + share * swing for share in (0.1, 0.5, 0.9)]
    up = [np.array(crossings(times, wave, level, True)) for level in levels]
    down = [np.array(crossings(times, wave, level, False)) for level in levels]
    rises = up[1][up[1] > up[0][0]]
    if rises.size < 3:
        raise MeasurementError("fewer than three whole rising edges")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    periods = np.diff(rises)
    half = periods.size // 2
    drift = (periods[-half:].mean() - periods[:half].mean()) / period
    rise, fall, high_time = [], [], []
    for first, last in zip(rises[:-1], rises[1:]):
        rise.append(_after(up[2], first, last) - _before(up[0], first))
        middle = _after(down[1], first, last)
        fall.append(_after(down[0], middle, last) - _before(down[2], middle))
        high_time.append(middle - first)
    return {"low": low, "high": high, "rise": float(np.mean(rise)), "fall": float(np.mean(fall)),
            "period": float(period), "duty": float(np.mean(high_time) / period), "drift": float(drift)}


def _before(edges, time):
    earlier = edges[edges <= time]
    if earlier.size == 0:
        raise MeasurementError(f"no edge before {time:.4e} s")
    return earlier[-1]


def _after(edges, time, limit):
    later = edges[(edges >= time) & (edges <= limit)]
    if later.size == 0:
        raise MeasurementError(f"no edge between {time:.4e} and {limit:.4e} s")
    return later[0]


def pulse_timing(shape):
    """Whole ramps and top width of a trapezoid with the clock's 10 to 90 % edges and mid-swing duty."""
    rise, fall = shape["rise"] / EDGE_SHARE, shape["fall"] / EDGE_SHARE
    width = shape["duty"] * shape["period"] - (rise + fall) / 2
    if not all(math.isfinite(value) and value > 0 for value in (rise, fall, width)):
        raise MeasurementError(f"the clock's edges of {rise:.4g} and {fall:.4g} s leave no top in its "
                               f"{shape['period']:.4g} s period")
    if width + rise + fall >= shape["period"]:
        raise MeasurementError("the clock's edges and top fill its period")
    return rise, fall, width


def aligned(divided_edges, expected, period):
    """The divided edges from the one within a quarter period of expected on; raises when there is none."""
    edges = _edge_array(divided_edges, "divided")
    k = np.nonzero(np.abs(edges - expected) <= period / 4)[0]
    if k.size != 1:
        raise MeasurementError(f"{k.size} divided edges lie within a quarter period of {expected:.4e} s, not 1")
    return edges[k[0]:]


def pin_ratios(times, pins, divided_edges, setup, low, high):
    """The ratio on the P pins setup before each divided edge after the first, the one set for the interval it ends.

    pins holds the waveforms of P0 up to P4. A pin between low and high at that time raises.
    """
    ratios = []
    for edge in list(divided_edges)[1:]:
        ratio = 0
        for i, pin in enumerate(pins):
            level = level_at(times, pin, edge - setup, low, high)
            if level is None:
                raise MeasurementError(f"P{i} has no valid level {setup:.3g} s before the divided edge at {edge:.4e} s")
            ratio |= level << i
        ratios.append(ratio)
    return ratios


def pin_changes(times, pins, threshold):
    """Every time any P pin crosses threshold, either way, sorted."""
    changes = []
    for pin in pins:
        changes += transitions(times, pin, threshold)
    return sorted(changes)


def check_window(delays, low, high):
    """Raise unless every delay lies between low and high."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0 or not np.all(np.isfinite(delays)):
        raise MeasurementError("no delays, or a delay that is not finite")
    if delays.min() < low or delays.max() > high:
        raise MeasurementError(f"delays of {delays.min():.4g} to {delays.max():.4g} s lie outside {low:.4g} to "
                               f"{high:.4g} s")


def _finite_array(times, name):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1:
        raise MeasurementError(f"the {name} times are not one list")
    if not np.all(np.isfinite(times)):
        raise MeasurementError(f"a {name} time is not finite")
    return times


def _edge_array(edges, name):
    edges = _finite_array(edges, name)
    if edges.size == 0:
        raise MeasurementError(f"no {name} edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edge times must rise")
    return edges


def cycle_counts(clock_edges, divided_edges):
    """Clock rising edges in each interval (divided_edges[k], divided_edges[k + 1]]."""
    clock_edges = _edge_array(clock_edges, "clock")
    divided_edges = _edge_array(divided_edges, "divided")
    if divided_edges.size < 2:
        raise MeasurementError("fewer than two divided edges")
    if clock_edges[0] > divided_edges[0] or clock_edges[-1] < divided_edges[-1]:
        raise MeasurementError("the clock edges do not span the divided edges")
    below = np.searchsorted(clock_edges, divided_edges, side="right")
    return [int(n) for n in np.diff(below)]


def edge_delays(clock_edges, divided_edges):
    """Delay of each divided edge from the latest clock edge before it."""
    clock_edges = _edge_array(clock_edges, "clock")
    divided_edges = _edge_array(divided_edges, "divided")
    before = np.searchsorted(clock_edges, divided_edges, side="left") - 1
    if np.any(before < 0):
        raise MeasurementError("a divided edge comes before the first clock edge")
    return divided_edges - clock_edges[before]


def settle_delays(divided_edges, change_times):
    """Time from each divided edge to the first change after it, for the edges a change follows."""
    divided_edges = _edge_array(divided_edges, "divided")
    change_times = np.sort(_finite_array(change_times, "change"))
    if change_times.size == 0:
        raise MeasurementError("no changes")
    delays = []
    for start, stop in zip(divided_edges, [*divided_edges[1:], math.inf]):
        after = change_times[(change_times > start) & (change_times < stop)]
        if after.size:
            delays.append(after[0] - start)
    if not delays:
        raise MeasurementError("no change follows a divided edge")
    return np.array(delays)


def check_schedule(ratios, schedule):
    """Raise unless the ratios seen on the pins are the schedule's, as far as both go."""
    length = min(len(ratios), len(schedule))
    if length == 0:
        raise MeasurementError("no ratios seen")
    if list(ratios[:length]) != list(schedule[:length]):
        raise MeasurementError(f"the pins held {list(ratios[:length])}, not the schedule {list(schedule[:length])}")


def trusted_intervals(counts, schedule):
    """Intervals up to and including the first wrong count. After it the steps, placed for a divider that
    divides right, no longer follow FB."""
    for k, (count, ratio) in enumerate(zip(counts, schedule)):
        if count != ratio:
            return k + 1
    return min(len(counts), len(schedule))


def ratio_errors(counts, schedule, sweep, alternate):
    """Ratios of the sweep with any wrong interval, plus one if the alternating part has one.

    Intervals that counts does not reach are wrong, since the divider stopped or lost step before them.
    """
    if len(counts) > len(schedule):
        raise MeasurementError(f"{len(counts)} intervals against a schedule of {len(schedule)}")
    if not sweep or not alternate:
        raise MeasurementError("the sweep and the alternating part must not be empty")
    reached = list(counts) + [None] * (len(schedule) - len(counts))
    wrong = {k for k, (count, ratio) in enumerate(zip(reached, schedule)) if count != ratio}
    ratios = {schedule[k] for k in sweep if k in wrong}
    return len(ratios) + (1 if wrong & set(alternate) else 0), sorted(ratios)


def restart_delay(divided_edges, reference_edges, sync_rise):
    """First divided edge after a SYNC restart, less the reference edge after the restart edge.

    The divider stops at its first edge after sync_rise and restarts at the next reference edge. Raises when
    an edge is missing, or when the divided edge after the restart comes within a reference period and a quarter
    of the stop edge, as it does when the divider ran on instead of stopping.
    """
    divided = _edge_array(divided_edges, "divided")
    reference = _edge_array(reference_edges, "reference")
    if not math.isfinite(sync_rise):
        raise MeasurementError("the SYNC time is not finite")
    stops = divided[divided > sync_rise]
    if stops.size == 0:
        raise MeasurementError("no divided edge after SYNC")
    restarts = reference[reference > stops[0]]
    if restarts.size < 2:
        raise MeasurementError("fewer than two reference edges after the stop edge")
    after = divided[divided > restarts[0]]
    if after.size == 0:
        raise MeasurementError("no divided edge after the restart")
    period = restarts[1] - restarts[0]
    if after[0] - stops[0] < 1.25 * period:
        raise MeasurementError(f"the divided edge {after[0] - stops[0]:.4g} s after the stop edge shows no hold")
    if abs(after[0] - restarts[1]) > period / 2:
        raise MeasurementError("the divided edge after the restart lies more than half a period from a reference edge")
    return float(after[0] - restarts[1])


def named_values(text, names):
    """The values of "name = number" lines in a file that a deck wrote; a missing, repeated or garbled name raises."""
    found = {}
    for line in text.splitlines():
        fields = line.split("=")
        name = fields[0].strip()
        if name not in names:
            continue
        if len(fields) != 2 or name in found:
            raise MeasurementError(f"{line.strip()!r} is garbled or repeats {name}")
        try:
            found[name] = float(fields[1])
        except ValueError:
            raise MeasurementError(f"{line.strip()!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise MeasurementError(f"{name} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"no value for {', '.join(missing)}")
    return found


def check_shape(used, measured, tolerance):
    """Raise unless the clock shape a deck used agrees with the measured one, each figure within tolerance of
    itself (of 1 V for the levels)."""
    for name in ("period", "low", "high", "rise", "fall", "duty"):
        scale = 1.0 if name in ("low", "high") else abs(measured[name])
        if not abs(used[name] - measured[name]) <= tolerance * scale:
            raise MeasurementError(f"the deck's clock {name} of {used[name]:.6g} differs from the measured "
                                   f"{measured[name]:.6g}")
