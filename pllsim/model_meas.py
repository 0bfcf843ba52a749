import math

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from pllsim.errors import MeasurementError

SLOT_TOLERANCE = 1e-12


def _series(times, values, least=2):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasurementError("times and values must be vectors of equal length")
    if times.size < least:
        raise MeasurementError(f"{times.size} samples, at least {least} are needed")
    if not np.all(np.isfinite(times)) or not np.all(np.isfinite(values)):
        raise MeasurementError("a sample is not finite")
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times must increase")
    return times, values


def _finite(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise MeasurementError(f"{name} must be {'positive and ' if positive else ''}finite, not {value!r}")
    return number


# worst of several runs

def worst(values):
    """Largest value and its key, from a dict of figures."""
    checked = {key: _finite(f"figure of {key}", value) for key, value in _items(values)}
    key = max(checked, key=checked.get)
    return checked[key], key


def worst_signed(values):
    """Value of largest magnitude, sign kept, and its key."""
    checked = {key: _finite(f"figure of {key}", value) for key, value in _items(values)}
    key = max(checked, key=lambda name: abs(checked[name]))
    return checked[key], key


def _items(values):
    items = list(dict(values).items())
    if not items:
        raise MeasurementError("no figure to pick the worst from")
    return items


# events of a model run, as (name, level, time)

def held_since(events, wanted, after=-math.inf):
    """Start of the last stretch, from `after` on, over which every flag of `wanted` has its level and keeps
    it to the last event; NaN when the flags miss their levels at the end.

    Flags start at 0. A flag that is up when the stretch should begin, but drops and rises again later
    (a stale lock indicator, for example), moves the start to its last rise.
    """
    state = {name: 0 for name in wanted}
    start = None
    ordered = sorted(((float(time), name, int(level)) for name, level, time in events if name in wanted),
                     key=lambda event: event[0])
    for time, name, level in ordered:
        if not math.isfinite(time):
            raise MeasurementError(f"event {name} has a time that is not finite")
        state[name] = level
        if all(state[flag] == value for flag, value in wanted.items()):
            if start is None:
                start = time
        else:
            start = None
    if start is None:
        return math.nan
    return max(start, after)


def ready_time(events):
    """Time from which the loop stays locked with its calibration done."""
    return held_since(events, {"locked": 1, "cal_done": 1})


def relock_time(events, returned):
    """Time after the reference's return from which the loop stays locked with no loss flagged."""
    return held_since(events, {"locked": 1, "ref_lost": 0}, after=_finite("return time", returned))


def first_event(events, name, level, after=-math.inf):
    times = sorted(float(time) for event, value, time in events if event == name and int(value) == level
                   and float(time) > after)
    return times[0] if times else math.nan


def periods_between(start, end, period):
    """Time from start to end in periods; an end before the start or a missing one raises."""
    start, period = _finite("start", start), _finite("period", period, positive=True)
    end = _finite("end", end)
    if end < start:
        raise MeasurementError(f"the end {end:.6g} s lies before the start {start:.6g} s")
    return (end - start) / period


# dtc

def dtc_gain_error_pct(delays, gain_codes, output_period, samples=1024):
    """Residual gain error of the dtc code round(g (1 - acc)) over acc in [0, 1), in % of one output period.

    The slope of the delay that the code gives against (1 - acc) T is fitted over the table's own delays,
    so that the table's nonlinearity enters as the loop would see it.
    """
    delays = np.asarray(delays, dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)):
        raise MeasurementError("the delay table must hold finite delays")
    gain = _finite("gain", gain_codes, positive=True)
    period = _finite("output period", output_period, positive=True)
    fraction = 1 - (np.arange(samples) + 0.5) / samples
    codes = np.round(gain * fraction).astype(int)
    if codes.max() >= delays.size:
        raise MeasurementError(f"gain {gain:.3f} asks for code {codes.max()}, past the table")
    slope = np.polyfit(fraction * period, delays[codes] - delays[0], 1)[0]
    return 100 * (slope - 1)


# reference-to-output phase transfer

def phasor(times, values, frequency):
    """Complex amplitude p of values ~ Re(p exp(j 2 pi f t)) + a + b t, by least squares."""
    times, values = _series(times, values, least=8)
    frequency = _finite("frequency", frequency, positive=True)
    if (times[-1] - times[0]) * frequency < 1:
        raise MeasurementError("the record is shorter than one modulation period")
    centre = times - times.mean()
    omega = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(times), centre, np.cos(omega), np.sin(omega)])
    solution = np.linalg.lstsq(basis, values, rcond=None)[0]
    return complex(solution[2], -solution[3])


def transfer(times, errors, amplitude, frequency, period):
    """Reference-to-output transfer from FB - REF_D errors under a reference shift of amplitude sin(2 pi f t).

    The error is (H - 1) times the shift, so H = 1 + P(error) / P(shift). The shift is evaluated on the
    nominal grid of the reference, recovered from the REF_D times.
    """
    times, errors = _series(times, errors, least=8)
    amplitude = _finite("amplitude", amplitude, positive=True)
    period = _finite("reference period", period, positive=True)
    nominal = np.round((times - period / 4) / period) * period
    if np.any(np.diff(nominal) <= 0):
        raise MeasurementError("two REF_D times fall on one reference cycle")
    shift = amplitude * np.sin(2 * np.pi * frequency * nominal)
    return 1 + phasor(times, errors, frequency) / phasor(times, shift, frequency)


def bandwidth_hz(frequencies, magnitudes):
    """Highest frequency where |H| (1 at low frequency) falls through -3 dB."""
    frequencies, magnitudes = _series(frequencies, magnitudes, least=2)
    if np.any(frequencies <= 0) or np.any(magnitudes <= 0):
        raise MeasurementError("frequencies and magnitudes must be positive")
    level = -10 * math.log10(2)
    decibels = 20 * np.log10(magnitudes)
    falling = np.nonzero((decibels[:-1] >= level) & (decibels[1:] < level))[0]
    if falling.size == 0:
        raise MeasurementError("the transfer does not fall through -3 dB inside the sweep")
    # a monotone cubic through the points in dB over log f, which follows a loop's roll-off closely
    curve = PchipInterpolator(np.log10(frequencies), decibels)
    k = falling[-1]
    low, high = math.log10(frequencies[k]), math.log10(frequencies[k + 1])
    return 10 ** brentq(lambda x: float(curve(x)) - level, low, high)


# loss of reference

def hold_drift_pct(starts, shortest, longest, before_period, first_missing, returned, slot):
    """Largest frequency move of a single output period over a reference stop, in % of the frequency before
    it, sign kept (positive for a period shorter than before_period).

    Each entry holds the shortest and longest period ending in one slot from its start. Every slot that
    overlaps the stop, from the first missing reference edge to the return, is judged, and the judged slots
    must follow each other and reach to within one slot of either end.
    """
    starts, shortest = _series(starts, shortest, least=1)
    longest = _series(starts, longest, least=1)[1]
    before = _finite("output period before the stop", before_period, positive=True)
    first = _finite("first missing edge", first_missing)
    back = _finite("return", returned)
    slot = _finite("slot", slot, positive=True)
    if back <= first:
        raise MeasurementError(f"the return {back:.6g} s does not follow the first missing edge {first:.6g} s")
    if np.any(shortest <= 0) or np.any(longest < shortest):
        raise MeasurementError("each slot needs 0 < shortest <= longest")

    judged = (starts + slot > first) & (starts < back)
    if not np.any(judged):
        raise MeasurementError("no output period over the stop")
    covered = starts[judged]
    if np.any(np.abs(np.diff(covered) - slot) > SLOT_TOLERANCE):
        raise MeasurementError("a slot is missing from the output periods over the stop")
    if covered[0] > first + SLOT_TOLERANCE or covered[-1] + 2 * slot < back - SLOT_TOLERANCE:
        raise MeasurementError(f"the output periods cover {covered[0]:.6g} s to {covered[-1] + slot:.6g} s, "
                               f"not the stop from {first:.6g} s to {back:.6g} s")
    moves = [before / np.min(shortest[judged]) - 1, before / np.max(longest[judged]) - 1]
    return float(100 * max(moves, key=abs))


# fractional spur

def edge_deviations(feedback_times, output_period):
    """Output timing deviation at each FB edge: the edge against whole output periods since the first FB edge.

    Each division ratio is the nearest whole number of output periods, so the divider's own sawtooth drops out.
    A linear trend (a frequency offset) is removed.
    """
    times = np.asarray(feedback_times, dtype=float)
    period = _finite("output period", output_period, positive=True)
    _series(np.arange(times.size, dtype=float), times, least=8)
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("FB edge times must increase")
    counts = np.round(np.diff(times) / period)
    ideal = times[0] + period * np.concatenate([[0.0], np.cumsum(counts)])
    deviation = times - ideal
    index = np.arange(times.size)
    return deviation - np.polyval(np.polyfit(index, deviation, 1), index)


def spur_dbc(times, deviations, output_period, lowest_hz, exclude_hz=(), exclude_width_hz=0.0):
    """Largest spur of the output, in dBc, and its offset, from timing deviations sampled at the given times.

    The samples must be evenly spaced. A flat-top window keeps a tone's level within 0.1 dB wherever it falls.
    A tone of timing amplitude A at an output of period T is a phase tone of 2 pi A / T and sidebands of
    20 log10(pi A / T) dBc. Offsets below lowest_hz and within exclude_width_hz of an entry of exclude_hz
    are not searched.
    """
    times, deviations = _series(times, deviations, least=64)
    period = _finite("output period", output_period, positive=True)
    lowest = _finite("lowest offset", lowest_hz, positive=True)
    steps = np.diff(times)
    if np.max(np.abs(steps - steps.mean())) > 1e-3 * steps.mean():
        raise MeasurementError("the samples are not evenly spaced")
    count = times.size
    window = _flat_top(count)
    spectrum = np.fft.rfft((deviations - deviations.mean()) * window)
    amplitude = 2 * np.abs(spectrum) / window.sum()
    offsets = np.fft.rfftfreq(count, steps.mean())
    keep = offsets >= lowest
    for centre in exclude_hz:
        keep &= np.abs(offsets - centre) > exclude_width_hz
    if not np.any(keep):
        raise MeasurementError("no offset is left to search")
    index = np.nonzero(keep)[0]
    best = index[np.argmax(amplitude[index])]
    if amplitude[best] <= 0:
        return -math.inf, float(offsets[best])
    return 20 * math.log10(math.pi * amplitude[best] / period), float(offsets[best])


def _flat_top(count):
    n = np.arange(count)
    coefficients = (0.21557895, 0.41663158, 0.277263158, 0.083578947, 0.006947368)
    return sum((-1) ** k * a * np.cos(2 * np.pi * k * n / (count - 1)) for k, a in enumerate(coefficients))


def pulse_charge_table(offsets, charges):
    """The proportional pump's net charge a cycle against the width of its UP pulse less its DN pulse, from
    PFD-driven cycles at FB offsets from REF_D.

    The PFD's DN drives the pump's UP, so the width difference is minus the offset. Returns the differences
    ascending and their charges. The charge must rise with the difference at every step, as the pump's sign
    has it.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 3:
        raise MeasurementError("a charge table needs three offsets or more, one charge each")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges)):
        raise MeasurementError("an offset or charge of the table is not finite")
    widths = 0.0 - offsets
    order = np.argsort(widths)
    widths, charges = widths[order], charges[order]
    if np.any(np.diff(widths) <= 0):
        raise MeasurementError("the table's offsets must differ")
    if not (widths[0] < 0 < widths[-1]):
        raise MeasurementError("the table must hold offsets of both signs")
    if np.any(np.diff(charges) <= 0):
        raise MeasurementError("the pump's charge does not rise with its UP width at every step")
    return widths.tolist(), charges.tolist()
