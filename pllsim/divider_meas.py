import math
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    pass


def read_columns(path, names):
    """Vectors that ngspice's wrdata wrote with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasurementError(f"{path} has no vector names in its first line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path} line {number} is not numeric") from None
        if len(row) != len(header):
            raise MeasurementError(f"{path} line {number} has {len(row)} columns, not {len(header)}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path} has time that does not rise")
    columns = {name.lower(): table[:, k] for k, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasurementError(f"{path} has no vector {', '.join(missing)}")
    return {name: columns[name.lower()] for name in ["time", *names]}


def rising_edges(times, values, threshold):
    """Times at which values rise through threshold, linearly interpolated."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasurementError("times and values must be equal one-dimensional arrays of two or more points")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("a time or value is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times must rise")
    k = np.nonzero((values[:-1] < threshold) & (values[1:] >= threshold))[0]
    share = (threshold - values[k]) / (values[k + 1] - values[k])
    return times[k] + share * (times[k + 1] - times[k])


def cycle_counts(clock_edges, divided_edges):
    """Clock rising edges in each interval (divided_edges[k], divided_edges[k + 1]]."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if divided_edges.size < 2:
        raise MeasurementError("fewer than two divided edges")
    if clock_edges.size == 0 or clock_edges[0] > divided_edges[0] or clock_edges[-1] < divided_edges[-1]:
        raise MeasurementError("the clock edges do not span the divided edges")
    if np.any(np.diff(clock_edges) <= 0) or np.any(np.diff(divided_edges) <= 0):
        raise MeasurementError("edge times must rise")
    below = np.searchsorted(clock_edges, divided_edges, side="right")
    return [int(n) for n in np.diff(below)]


def edge_delays(clock_edges, divided_edges):
    """Delay of each divided edge from the latest clock edge before it."""
    clock_edges = np.asarray(clock_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if divided_edges.size == 0:
        raise MeasurementError("no divided edges")
    before = np.searchsorted(clock_edges, divided_edges, side="left") - 1
    if np.any(before < 0):
        raise MeasurementError("a divided edge comes before the first clock edge")
    return divided_edges - clock_edges[before]


def settle_delays(divided_edges, change_times):
    """Time from each divided edge to the first change after it, for the edges a change follows."""
    divided_edges = np.asarray(divided_edges, dtype=float)
    change_times = np.sort(np.asarray(change_times, dtype=float))
    if divided_edges.size == 0 or change_times.size == 0:
        raise MeasurementError("no edges or no changes")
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
