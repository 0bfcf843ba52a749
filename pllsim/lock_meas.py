import re

import numpy as np

from pllsim.errors import MeasurementError


def rising_edges(time, values, threshold):
    """Times at which values cross threshold going up, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise MeasurementError("time and values must be equal vectors of two samples or more")
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    index = np.nonzero(below & above)[0]
    fraction = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def periods(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("a period needs two edges")
    return np.diff(edges)


def frequency(edges):
    """Mean frequency over the whole cycles between the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasurementError("a frequency needs two edges")
    return (edges.size - 1) / (edges[-1] - edges[0])


def edge_differences(reference, feedback):
    """FB edge time minus REF_D edge time, one a REF_D edge, each paired with its nearest FB edge.

    Every REF_D edge must have its own FB edge within half a reference period, and every FB edge
    inside the span of the REF_D edges must be paired, so a missing or extra edge on either side fails.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasurementError("edge differences need two REF_D edges and an FB edge")
    half = 0.5 * float(np.median(np.diff(reference)))
    nearest = np.abs(feedback[None, :] - reference[:, None]).argmin(axis=1)
    differences = feedback[nearest] - reference
    late = np.nonzero(np.abs(differences) >= half)[0]
    if late.size:
        raise MeasurementError(f"the REF_D edge at {reference[late[0]]:.4e} s has no FB edge within half a period")
    if np.unique(nearest).size != nearest.size:
        raise MeasurementError("two REF_D edges share one FB edge, so an FB edge is missing")
    inside = np.count_nonzero((feedback > reference[0] - half) & (feedback < reference[-1] + half))
    if inside != reference.size:
        raise MeasurementError(f"{inside} FB edges lie in the span of {reference.size} REF_D edges")
    return differences


def rms(values, count):
    """Root mean square about zero of the last count values."""
    last = last_values(values, count)
    return _rms(last)


def _rms(values):
    return float(np.sqrt(np.mean(values ** 2)))


def last_values(values, count):
    values = np.asarray(values, dtype=float)
    if count < 2 or values.size < count:
        raise MeasurementError(f"need {count} values, have {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a value is not finite")
    return values[-count:]


def settling_index(values, band, count, last=None):
    """Index of the first value after which every value stays within band of the mean of the last count.

    None when the settled stretch is shorter than count, since the run then never settled.
    """
    if last is None:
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
        raise MeasurementError("times and errors must be equal vectors")
    last = last_values(errors, count)
    first = settling_index(errors, band, count, last)
    end = times[-1] if first is None else times[first]
    return {"phase_error": _rms(last),
            "mean_error": float(np.mean(last)),
            "settled": int(first is not None),
            "settle_time": float(end - release)}


def cycle_counts(feedback, ring):
    """Ring rising edges in each interval between consecutive FB rising edges."""
    feedback = np.asarray(feedback, dtype=float)
    ring = np.asarray(ring, dtype=float)
    if feedback.size < 2:
        raise MeasurementError("a division cycle needs two FB edges")
    if ring.size == 0 or ring[0] > feedback[0] or ring[-1] < feedback[-1]:
        raise MeasurementError("the ring edges do not span the FB edges")
    counts = np.searchsorted(ring, feedback[1:]) - np.searchsorted(ring, feedback[:-1])
    return counts.astype(int)



def bus_values(time, levels, at, threshold):
    """Integer value of a bus (levels LSB first) at each of the times in at."""
    time = np.asarray(time, dtype=float)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if not levels:
        raise MeasurementError("a bus needs one level or more")
    if at.size == 0 or at.min() < time[0] or at.max() > time[-1]:
        raise MeasurementError("a bus is read outside its record")
    value = np.zeros(at.size, dtype=int)
    for bit, level in enumerate(levels):
        level = np.asarray(level, dtype=float)
        if level.shape != time.shape or not np.all(np.isfinite(level)):
            raise MeasurementError(f"bus bit {bit} is not a finite vector of the record's length")
        value += (np.interp(at, time, level) > threshold).astype(int) << bit
    return value


def nearest(measured, target):
    """Key of the value nearest target; a tie goes to the lower key, whatever the order given."""
    if not measured:
        raise MeasurementError("nothing to choose from")
    if not all(np.isfinite(value) for value in measured.values()):
        raise MeasurementError("a value to choose from is not finite")
    return min(sorted(measured), key=lambda key: abs(measured[key] - target))


def ring_fit(offsets, frequencies, prop_step, prop_frequencies, target, reach):
    """VINT offset that gives target, and the VINT and VPROP gains (Hz/V) there.

    frequencies are measured at three VINT offsets about the preset, prop_frequencies at the preset
    VINT with VPROP prop_step below and above its own preset.
    """
    offsets = np.asarray(offsets, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if offsets.size != 3 or frequencies.shape != offsets.shape or len(prop_frequencies) != 2:
        raise MeasurementError("a ring fit needs three VINT points and two VPROP points")
    if not np.all(np.isfinite(np.r_[frequencies, prop_frequencies])) or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("the ring fit's points are not finite or not ascending")
    curvature, slope, constant = np.polyfit(offsets, frequencies, 2)
    roots = [root.real for root in np.roots([curvature, slope, constant - target])
             if abs(root.imag) < 1e-12 and abs(root.real) <= reach]
    if not roots:
        raise MeasurementError(f"the ring does not reach {target:.6g} Hz within {reach} V of its preset VINT")
    offset = min(roots, key=abs)
    gain_prop = (prop_frequencies[1] - prop_frequencies[0]) / (2 * prop_step)
    return float(offset), float(slope + 2 * curvature * offset), float(gain_prop)


def proportional_gains(up, down, resistance, gain_prop, frequency):
    """K = Ip*Rp*kappa_p for each TRIM code, with Ip the mean of the UP and DN magnitudes.

    up is the current that the pump delivers into VPROP with its UP switch on, and down the same with DN on,
    which must have the opposite sign.
    """
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if up.shape != down.shape or up.size == 0:
        raise MeasurementError("UP and DN currents must be equal vectors")
    if not np.all(np.isfinite(np.r_[up, down])) or not np.isfinite(resistance * gain_prop * frequency):
        raise MeasurementError("a pump current, Rp or the ring gain is not finite")
    if np.any(up <= 0) or np.any(down >= 0):
        raise MeasurementError("the pump's UP does not source and its DN does not sink at every code")
    if resistance <= 0 or frequency <= 0:
        raise MeasurementError("Rp and the frequency must be positive")
    return 0.5 * (up - down) * resistance * abs(gain_prop) / frequency


def corrected_vint(vint, frequency, target, gain_int):
    """VINT that moves a ring at frequency to target, through the ring fit's VINT gain (Hz/V)."""
    if not np.isfinite(gain_int) or gain_int == 0:
        raise MeasurementError(f"a VINT gain of {gain_int} cannot correct the frequency")
    return vint - (frequency - target) / gain_int


def shifted_edges(edges, start, frequency, target):
    """Edges of a ring-clocked signal after the ring moves from frequency to target, counted from start."""
    edges = np.asarray(edges, dtype=float)
    if np.any(edges < start):
        raise MeasurementError("an edge lies before the ring's start")
    return start + (edges - start) * frequency / target


def frequency_error(edges, target):
    """Mean frequency of the edges relative to target, as a fraction."""
    return frequency(edges) / target - 1


def reference_delay(feedback, lead, dtc_delay, buffer_delay, period, earliest):
    """Delay of a periodic reference source whose edge, through the buffer and DTC, leads feedback by lead.

    The delay is the smallest one after earliest, so the source gives its first edge as early as it can.
    """
    if not period > 0 or not np.all(np.isfinite([feedback, lead, dtc_delay, buffer_delay, earliest])):
        raise MeasurementError("the placement's inputs are not finite, or the period is not positive")
    wanted = feedback - lead - dtc_delay - buffer_delay
    return float(wanted - np.floor((wanted - earliest) / period) * period)


def division_check(feedback, ring, ratios):
    """Ring cycles counted in each division cycle, and how many equal the ratio that the logic set."""
    counts = cycle_counts(feedback, ring)
    ratios = np.asarray(ratios)
    if ratios.shape != counts.shape:
        raise MeasurementError(f"{ratios.size} ratios for {counts.size} division cycles")
    return counts, int(np.count_nonzero(counts == ratios))


def delays_after(causes, effects):
    """Delay from the last cause edge before each effect edge to that effect."""
    causes = np.asarray(causes, dtype=float)
    effects = np.asarray(effects, dtype=float)
    if causes.size == 0 or effects.size == 0 or effects[0] <= causes[0]:
        raise MeasurementError("every effect edge needs a cause edge before it")
    if np.any(np.diff(causes) <= 0) or np.any(np.diff(effects) <= 0):
        raise MeasurementError("edges must rise in time")
    before = np.searchsorted(causes, effects) - 1
    return effects - causes[before]


def dtc_residuals(reference, delayed, output_period, fraction, period):
    """What each DTC delay leaves uncancelled of the modulator's error, about its mean, one a REF_D edge.

    The DTC delays REF by a fixed part less output_period times the accumulator, which grows by fraction a
    cycle and wraps on a carry, so the delays fall by fraction * output_period a cycle and rise by the rest
    of a period at a carry. Removing that ramp leaves the rounding of the code and the DTC's own steps, which
    reach the PFD as a known disturbance of REF_D.
    """
    delays = delays_after(reference, delayed)
    if not np.all(np.isfinite(delays)) or not (output_period > 0 and np.isfinite(output_period)):
        raise MeasurementError("DTC delays and the output period must be finite")
    if delays.size < 2 or np.any(delays >= period):
        raise MeasurementError("every REF_D edge needs its own REF edge within one reference period")
    if not 0 <= fraction < 1:
        raise MeasurementError(f"the modulator's fraction of {fraction} lies outside [0, 1)")
    steps = (np.diff(delays) + fraction * output_period) / output_period
    carries = np.round(steps)
    if np.any((carries != 0) & (carries != 1)) or np.any(np.abs(steps - carries) > 0.25):
        raise MeasurementError("the DTC delays do not follow the modulator's accumulator")
    cycles = np.arange(delays.size)
    left = delays + output_period * (fraction * cycles - np.r_[0, np.cumsum(carries)])
    return left - left.mean()


def mean_delay_after(causes, effects):
    return float(np.mean(delays_after(causes, effects)))


def edge_agreement(reference, other):
    """Largest difference between two records' edges, taken in order; a missing or extra edge raises."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.size == 0 or reference.shape != other.shape:
        raise MeasurementError(f"{reference.size} edges against {other.size}")
    if not np.all(np.isfinite(np.r_[reference, other])):
        raise MeasurementError("an edge time is not finite")
    return float(np.max(np.abs(other - reference)))


def period_change(reference, other):
    """Mean period of other's edges relative to that of reference's, as a fraction."""
    return float(np.mean(periods(other)) / np.mean(periods(reference)) - 1)


def delay_in_window(starts, ends, low, high):
    """Delay from the first start edge between low and high to the first end edge after it, or None."""
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if not low < high:
        raise MeasurementError("the window must open before it closes")
    inside = starts[(starts > low) & (starts < high)]
    if inside.size == 0:
        return None
    after = ends[ends > inside[0]]
    if after.size == 0:
        raise MeasurementError(f"the start edge at {inside[0]:.4e} s has no end edge after it")
    return float(after[0] - inside[0])


ABORT = re.compile(r"(?i)timestep too small(?P<rest>[^\n]*)")
ABORT_TIME = re.compile(r"(?i)^\W*time\s*=\s*(?P<time>[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*,")


def transient_abort(log):
    """Time (s) at which an ngspice transient stopped with a time step too small, or None for a log without one.

    An abort whose line gives no readable time raises, since the run cannot be told apart from a crash.
    """
    found = ABORT.search(log)
    if found is None:
        return None
    time = ABORT_TIME.match(found.group("rest"))
    if time is None:
        raise MeasurementError(f"the abort line '{found.group(0).strip()}' gives no time")
    value = float(time.group("time"))
    if not np.isfinite(value) or value < 0:
        raise MeasurementError(f"the abort line gives a time of {value}")
    return value


START_FAILED = re.compile(r"(?i)timestep too small;\s*initial timepoint")


def start_failed(log):
    """True where an ngspice transient found no operating point to start from."""
    if not isinstance(log, str):
        raise MeasurementError("the ngspice log is not text")
    return START_FAILED.search(log) is not None


def release_drift(measured, predicted, tolerance):
    """The release frequency error for a step fit to hold, or None where the fit must free it.

    measured comes from the ring edges before release in the release run, and predicted from the held run
    moved by its own VINT correction. Only a figure that both give within tolerance is held.
    """
    if not np.all(np.isfinite([measured, predicted, tolerance])) or not tolerance > 0:
        raise MeasurementError("the release frequency errors and their tolerance must be finite")
    if abs(measured - predicted) > tolerance:
        return None
    return float(measured)


def corrected_error(window_error, frequency_change, target):
    """Frequency error (fraction) of a window of the held run after the ring moves by frequency_change (Hz)."""
    if not np.all(np.isfinite([window_error, frequency_change, target])) or not target > 0:
        raise MeasurementError("the held run's window error, change and target must be finite")
    return float((1 + window_error) + frequency_change / target - 1)


def window_frequency(edges, low, high):
    """Mean frequency of the edges between low and high, which must hold two edges or more."""
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite([low, high])) or not low < high:
        raise MeasurementError("the frequency window must open before it closes")
    inside = edges[(edges > low) & (edges < high)]
    if inside.size < 2:
        raise MeasurementError(f"{inside.size} edges lie between {low:.4e} and {high:.4e} s")
    return frequency(inside)


TREND_EDGES = 8


def frequency_trend(edges, low, high, at):
    """Frequency of the edges at time at, and its slope in Hz/s, from a line through their frequency across
    the window from low to high.

    The edge count is fitted as a quadratic in time, whose slope is the frequency. A ring that still moves
    across the window is then read where it is at at, not at the window's mean. at may lie past high by up
    to the window's length.
    """
    edges = np.asarray(edges, dtype=float)
    if not np.all(np.isfinite([low, high, at])) or not low < high:
        raise MeasurementError("the trend window must open before it closes, at a finite time")
    if not low <= at <= high + (high - low):
        raise MeasurementError(f"the trend is read at {at:.4e} s, outside its window or its length after it")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("the edges must be finite and rise in time")
    inside = edges[(edges > low) & (edges < high)]
    if inside.size < TREND_EDGES:
        raise MeasurementError(f"{inside.size} edges lie between {low:.4e} and {high:.4e} s, need {TREND_EDGES}")
    # nanoseconds from at keep the fit well conditioned
    offsets = (inside - at) * 1e9
    curvature, speed, _ = np.polyfit(offsets, np.arange(inside.size), 2)
    return float(speed * 1e9), float(2 * curvature * 1e18)


def binary_delays(codes, delays, count, order=3):
    """Delay at every code 0 to count - 1 from a few measured codes, as a sum of binary bit weights and a
    smooth bow in the code of the given order, fitted by least squares.

    The measured codes must set every bit alone and leave more points than terms, so that each weight is
    its own figure. Returns the table and the largest residual at the measured codes.
    """
    codes = np.asarray(codes, dtype=int)
    delays = np.asarray(delays, dtype=float)
    width = int(count - 1).bit_length()
    if codes.shape != delays.shape or np.unique(codes).size != codes.size:
        raise MeasurementError("codes and delays must be equal vectors of distinct codes")
    if not np.all(np.isfinite(delays)) or codes.min() < 0 or codes.max() >= count:
        raise MeasurementError("a delay is not finite or a code lies outside the range")

    def terms(values):
        columns = [np.ones(values.size)] + [((values >> bit) & 1).astype(float) for bit in range(width)]
        return np.column_stack(columns + [(values / (count - 1)) ** power for power in range(2, order + 1)])

    matrix = terms(codes)
    if codes.size <= matrix.shape[1] or np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise MeasurementError(f"codes {codes.tolist()} do not set each of {width} bits apart with points to spare")
    weights, *_ = np.linalg.lstsq(matrix, delays, rcond=None)
    residual = float(np.max(np.abs(matrix @ weights - delays)))
    return terms(np.arange(count)) @ weights, residual


def predicted_edge(ring, clock, cycles, frequency):
    """Time of the ring edge cycles after edge number clock, with the ring at frequency after its last edge."""
    ring = np.asarray(ring, dtype=float)
    if ring.size == 0 or not 0 <= clock < ring.size or cycles < 0 or not frequency > 0:
        raise MeasurementError("a predicted edge needs a known clock edge, a count and a positive frequency")
    target = clock + cycles
    if target < ring.size:
        return float(ring[target])
    return float(ring[-1] + (target - ring.size + 1) / frequency)


def pulse_high(time, delay, period, edge):
    """Whether a pulse source that rises at delay, stays high for half a period less one edge and repeats each
    period is past half its swing at time."""
    if not period > 0 or not 0 <= edge < period / 2:
        raise MeasurementError("the pulse's period and edge do not fit")
    if time < delay:
        return False
    phase = (time - delay) % period
    return edge / 2 <= phase < period / 2 + edge / 2
