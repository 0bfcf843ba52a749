import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from pllsim.errors import MeasurementError


def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {value!r}")
    return number


def periods(crossings):
    """Periods between successive rising crossing times."""
    times = [_finite("crossing time", t) for t in crossings]
    if len(times) < 2:
        raise MeasurementError(f"{len(times)} crossing(s) give no period")
    steps = [later - earlier for earlier, later in zip(times, times[1:])]
    if min(steps) <= 0:
        raise MeasurementError("crossing times are not increasing")
    return steps


def frequency(crossings, end=None, start=None):
    """Mean frequency over the crossings, which must all lie inside the window from start to end when given."""
    steps = periods(crossings)
    if end is not None and float(crossings[-1]) > _finite("window end", end):
        raise MeasurementError(f"the last crossing {crossings[-1]:.4g} s lies past the window end {end:.4g} s")
    if start is not None and float(crossings[0]) < _finite("window start", start):
        raise MeasurementError(f"the first crossing {crossings[0]:.4g} s lies before the window start {start:.4g} s")
    return len(steps) / sum(steps)


def steady(crossings, tolerance):
    """Raise unless every period is within tolerance (relative) of the mean period."""
    steps = periods(crossings)
    mean = sum(steps) / len(steps)
    worst = max(abs(step - mean) / mean for step in steps)
    if worst > tolerance:
        raise MeasurementError(f"periods differ by {worst:.2%} of their mean, more than {tolerance:.2%}")
    return worst


def gain(f_low, f_high, v_low, v_high, f_center):
    """Relative frequency gain (df/dV)/f between two control voltages, in 1/V."""
    f_low = _finite("f_low", f_low)
    f_high = _finite("f_high", f_high)
    f_center = _finite("f_center", f_center)
    dv = _finite("v_high", v_high) - _finite("v_low", v_low)
    if dv <= 0:
        raise MeasurementError("v_high must lie above v_low")
    if min(f_low, f_high, f_center) <= 0:
        raise MeasurementError("frequencies must be positive")
    return (f_high - f_low) / dv / f_center


def speedup_gain(f_low, f_high, v_low, v_high, f_center):
    """-(df/dV)/f, positive when a lower control voltage runs the ring faster."""
    return -gain(f_low, f_high, v_low, v_high, f_center)


def band_table(bands, sweep):
    """Lowest and highest frequency of each band over the sweep's control points, and its mid frequency.

    bands holds one dictionary of frequencies by control point for each band code, from code 0 up.
    """
    if not sweep or "mid" not in sweep:
        raise MeasurementError("the sweep must hold the mid point")
    f_min, f_max, f_mid = [], [], []
    for code, band in enumerate(bands):
        missing = [name for name in sweep if name not in band]
        if missing:
            raise MeasurementError(f"band {code} has no frequency at {missing[0]}")
        values = [_finite(f"band {code} at {name}", band[name]) for name in sweep]
        f_min.append(min(values))
        f_max.append(max(values))
        f_mid.append(band["mid"])
    return f_min, f_max, f_mid


def tuning_figures(bands, sweep):
    """Range of the ring over all bands (band 0 lowest, top band highest), overlap and spans in band steps."""
    f_min, f_max, f_mid = band_table(bands, sweep)
    return {
        "f_low": f_min[0],
        "f_high": f_max[-1],
        "overlap": overlap_steps(f_min, f_max, f_mid),
        "spans": span_steps(f_min, f_max, f_mid),
    }


def _bands(f_min, f_max, f_mid):
    if not len(f_min) == len(f_max) == len(f_mid):
        raise MeasurementError("band lists differ in length")
    if len(f_mid) < 2:
        raise MeasurementError("at least two bands are needed")
    lows = [_finite("f_min", f) for f in f_min]
    highs = [_finite("f_max", f) for f in f_max]
    mids = [_finite("f_mid", f) for f in f_mid]
    for band, (low, mid, high) in enumerate(zip(lows, mids, highs)):
        if not low <= mid <= high:
            raise MeasurementError(f"band {band}: f_mid {mid:.4g} lies outside {low:.4g} ... {high:.4g}")
    steps = [upper - lower for lower, upper in zip(mids, mids[1:])]
    if min(steps) <= 0:
        raise MeasurementError("f_mid does not rise with the band code")
    return lows, highs, mids, steps


def overlap_steps(f_min, f_max, f_mid):
    """Least overlap of adjacent bands, in units of the step between them at the mid voltage."""
    lows, highs, _, steps = _bands(f_min, f_max, f_mid)
    return min((highs[b] - lows[b + 1]) / steps[b] for b in range(len(steps)))


def span_steps(f_min, f_max, f_mid):
    """Each band's frequency span in units of its step to the band above (the top band: below)."""
    lows, highs, _, steps = _bands(f_min, f_max, f_mid)
    return [(highs[b] - lows[b]) / steps[min(b, len(steps) - 1)] for b in range(len(lows))]


# band curves for the model's ring table

def band_curve(points, gap):
    """Monotone cubic through one band's (VINT, frequency) points, in any order.

    A point within gap volts of a point given later is dropped, so that fine points near the lock window
    replace coarse ones there instead of crowding them.
    """
    kept = []
    for index, (voltage, value) in enumerate(points):
        voltage = _finite(f"VINT of point {index}", voltage)
        value = _finite(f"frequency of point {index}", value)
        if value <= 0:
            raise MeasurementError(f"point {index} has a frequency of {value:.4g} Hz")
        kept = [point for point in kept if abs(point[0] - voltage) > gap]
        kept.append((voltage, value))
    if len(kept) < 3:
        raise MeasurementError(f"{len(kept)} separate points give no band curve")
    kept.sort()
    voltages = np.array([point[0] for point in kept])
    values = np.array([point[1] for point in kept])
    return PchipInterpolator(voltages, values, extrapolate=False)



def crossing(curve, target):
    """VINT at which a band curve runs at the target frequency; the curve must cross it exactly once."""
    target = _finite("target frequency", target)
    roots = np.unique(np.round(curve.solve(target, extrapolate=False), 12))
    roots = roots[np.isfinite(roots)]
    if roots.size != 1:
        raise MeasurementError(f"the band curve crosses {target / 1e9:.4f} GHz {roots.size} times")
    return float(roots[0])


def value_at(points, voltage):
    """A smooth quantity at voltage from (voltage, value) points about it: the line through two points, or
    the least-squares quadratic through three or more. The voltage must lie within the points' span."""
    voltage = _finite("voltage", voltage)
    pairs = sorted((_finite(f"voltage of point {i}", v), _finite(f"value of point {i}", y))
                   for i, (v, y) in enumerate(points))
    if len(pairs) < 2 or any(later[0] - earlier[0] <= 0 for earlier, later in zip(pairs, pairs[1:])):
        raise MeasurementError("two points at least, at separate voltages, are needed")
    if not pairs[0][0] <= voltage <= pairs[-1][0]:
        raise MeasurementError(f"{voltage:.4f} V lies outside the points, {pairs[0][0]:.4f} to {pairs[-1][0]:.4f} V")
    voltages, values = np.array(pairs).T
    centre = float(np.mean(voltages))
    fitted = np.polyfit(voltages - centre, values, min(2, len(pairs) - 1))
    return float(np.polyval(fitted, voltage - centre))

def model_grid(low, high, step, keep=(), centres=(), half_width=0.0, limit=64):
    """VINT points of the model's table: a uniform grid, the keep points, and a pair either side of every
    centre, so that each centre sits in the middle of its own segment.

    A pair lies half_width from its centre, or half way to the nearest other centre where that is closer.
    Uniform and keep points inside a centre's pair are left out, since they would cut that segment off centre.
    """
    low, high, step = _finite("low", low), _finite("high", high), _finite("step", step)
    if not high > low or not step > 0:
        raise MeasurementError(f"no grid from {low} to {high} V in steps of {step} V")
    centres = sorted(_finite("centre", centre) for centre in centres)
    widths = []
    for i, centre in enumerate(centres):
        gaps = [abs(centre - other) / 2 for j, other in enumerate(centres) if j != i]
        widths.append(min([half_width] + gaps))
        if not widths[-1] > 1e-6:
            raise MeasurementError(f"two centres lie at {centre:.4f} V")
        if not low + widths[-1] <= centre <= high - widths[-1]:
            raise MeasurementError(f"centre {centre:.4f} V lies too near the grid ends {low:.3f} and {high:.3f} V")
    count = int(math.floor((high - low) / step + 1e-9))
    uniform = [low + i * step for i in range(count + 1) if low + i * step < high - 1e-6] + [high]
    keep = [_finite("keep point", v) for v in keep]
    if any(not low <= v <= high for v in keep):
        raise MeasurementError("a keep point lies outside the grid")
    points = [v for v in uniform + keep
              if all(abs(v - centre) >= width - 1e-9 for centre, width in zip(centres, widths))]
    for centre, width in zip(centres, widths):
        points += [centre - width, centre + width]
    grid = []
    for v in sorted(points):
        if not grid or v - grid[-1] > 1e-6:
            grid.append(v)
    if len(grid) > limit:
        raise MeasurementError(f"the grid holds {len(grid)} points, more than {limit}")
    return grid


def band_rows(curves, grid):
    """Each band's frequency at every grid point, from its curve; a grid point off a curve fails."""
    rows = []
    for band, curve in enumerate(curves):
        row = [float(value) for value in curve(grid)]
        if not all(math.isfinite(value) and value > 0 for value in row):
            raise MeasurementError(f"band {band}'s curve does not cover the grid")
        rows.append(row)
    return rows


def worst_error_pct(pairs):
    """Largest |model - measured| / |measured| in %, over a dict of (model, measured) pairs, and its key."""
    if not pairs:
        raise MeasurementError("no pairs to compare")
    errors = {}
    for key, (model, measured) in pairs.items():
        model, measured = _finite(f"model {key}", model), _finite(f"measured {key}", measured)
        if measured == 0:
            raise MeasurementError(f"measured {key} is zero")
        errors[key] = abs(model - measured) / abs(measured) * 100
    key = max(errors, key=errors.get)
    return errors[key], key


def read_points(text, names, cycles):
    """Each band's window and crossing times by control point, from the deck's listing of 'band = N' and then
    'name = number' lines. names lists the control points, cycles the ones measured over more than one cycle.

    Returns {band: {point: {"begin", "end", "crossings", "vint"}}}; vint is present where the listing has it.
    A band that lacks a window end or a crossing, a value that is no number, or a band listed twice raises.
    """
    bands, current = {}, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        name, equals, value = line.partition("=")
        name = name.strip().lower().split(".")[-1]
        if not equals or not name:
            raise MeasurementError(f"line {number} is not 'name = number': {line!r}")
        if name == "band":
            current = int(_finite(f"band on line {number}", value))
            if current in bands:
                raise MeasurementError(f"band {current} is listed twice")
            bands[current] = {}
            continue
        if current is None:
            raise MeasurementError(f"line {number} comes before the first band")
        bands[current][name] = _finite(f"{name} on line {number}", value)
    if not bands:
        raise MeasurementError("the listing holds no band")
    points = {}
    for band, found in bands.items():
        points[band] = {}
        for point in names:
            keys = ["begin", "end"] + [f"t{k}" for k in range(cycles.get(point, 1) + 1)]
            missing = [key for key in keys if f"{point}_{key}" not in found]
            if missing:
                raise MeasurementError(f"band {band} has no {point}_{missing[0]}")
            entry = {"begin": found[f"{point}_begin"], "end": found[f"{point}_end"],
                     "crossings": [found[f"{point}_{key}"] for key in keys[2:]]}
            if f"{point}_vint" in found:
                entry["vint"] = found[f"{point}_vint"]
            points[band][point] = entry
    return points
