from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The first line names the columns (time first), and every other line holds one number a column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasureError(f"{path} does not start with a header of unique names led by time")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path} holds a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path} has rows whose length differs from its header")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasureError(f"{path} has a time column that does not rise")
    return {name: rows[:, column] for column, name in enumerate(names)}


def rising_edges(time, values, threshold):
    """Times at which values cross threshold going up, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasureError("time and values must be equal vectors of two samples or more")
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a period needs two edges")
    return np.diff(edges)


def frequency(edges):
    """Mean frequency over the whole cycles between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("a frequency needs two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_differences(reference, feedback):
    """FB edge time minus REF_D edge time, one a REF_D edge, each paired with its nearest FB edge.

    Every REF_D edge must have its own FB edge within half a reference period, and every FB edge
    inside the span of the REF_D edges must be paired, so a missing or extra edge on either side fails.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("edge differences need two REF_D edges and an FB edge")
    half = 0.5 * float(np.median(np.diff(reference)))
    nearest = np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)
    differences = feedback[nearest] - reference
    late = np.nonzero(np.abs(differences) >= half)[0]
    if late.size:
        raise MeasureError(f"the REF_D edge at {reference[late[0]]:.4e} s has no FB edge within half a period")
    if np.unique(nearest).size != nearest.size:
        raise MeasureError("two REF_D edges share one FB edge, so an FB edge is missing")
    inside = np.count_nonzero((feedback > reference[0] - half) & (feedback < reference[-1] + half))
    if inside != reference.size:
        raise MeasureError(f"{inside} FB edges lie in the span of {reference.size} REF_D edges")
    return differences


def rms(values, count):
    """Root mean square about zero of the last count values."""
    last = last_values(values, count)
    return float(np.sqrt(np.mean(last ** 2)))


def last_values(values, count):
    values = np.asarray(values, dtype=float)
    if count < 2 or values.size < count:
        raise MeasureError(f"need {count} values, have {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a value is not finite")
    return values[-count:]


def settling_index(values, band, count):
    """Index of the first value after which every value stays within band of the mean of the last count.

    None when the settled stretch is shorter than count, since the run then never settled.
    """
    last = last_values(values, count)
    values = np.asarray(values, dtype=float)
    outside = np.nonzero(np.abs(values - last.mean()) > band)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if values.size - first < count:
        return None
    return first


def lock_figures(times, errors, release, band, count):
    """Phase error (rms about zero), mean and settling of the REF_D-to-FB differences after release.

    times are the REF_D edges of errors. A loop that never settled gets its figures all the same, with
    settled 0 and the settling time of the whole record after release.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape:
        raise MeasureError("times and errors must be equal vectors")
    first = settling_index(errors, band, count)
    end = times[-1] if first is None else times[first]
    return {"phase_error": rms(errors, count),
            "mean_error": float(np.mean(last_values(errors, count))),
            "settled": int(first is not None),
            "settle_time": float(end - release)}


def cycle_counts(feedback, ring):
    """Ring rising edges in each interval between consecutive FB rising edges."""
    feedback = np.asarray(feedback, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if feedback.size < 2:
        raise MeasureError("a division cycle needs two FB edges")
    if ring.size == 0 or ring[0] > feedback[0] or ring[-1] < feedback[-1]:
        raise MeasureError("the ring edges do not span the FB edges")
    counts = np.searchsorted(ring, feedback[1:]) - np.searchsorted(ring, feedback[:-1])
    return counts.astype(int)

