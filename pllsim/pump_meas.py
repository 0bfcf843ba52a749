import math

from pllsim.errors import MeasurementError
from pllsim.wrdata import check_signal


def mismatch_pct(up, down):
    """UP against DN current in percent of their mean; positive when UP is the larger."""
    for name, value in (("up", up), ("down", down)):
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"the {name} current {value} is not a positive number")
    return 200 * (up - down) / (up + down)


def step_ratios(currents):
    """Ratio of each code's current to the one below it, for currents listed from code 0 upwards."""
    if len(currents) < 2:
        raise MeasurementError("at least two codes are needed for a step")
    for code, value in enumerate(currents):
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"the current at code {code} is {value}, not a positive number")
    return [upper / lower for lower, upper in zip(currents, currents[1:])]


def pulses(times, values, vdd, min_width):
    """Full pulses and runts of a clock output.

    An excursion leaves 0.2 vdd and returns below it. It is a full pulse when it reaches 0.8 vdd
    and lasts min_width or longer between its first rise and last fall through 0.5 vdd, and a
    runt otherwise. Each dip of a high output below 0.8 vdd that recovers without reaching
    0.2 vdd is one more runt. Excursions cut by either end of the record are left out. An output
    that stays on one side of 0.5 vdd raises.
    """
    check_signal(times, values)
    if not vdd > 0 or not min_width > 0:
        raise MeasurementError("vdd and min_width must be positive")

    low, middle, high = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    if max(values) < middle or min(values) >= middle:
        raise MeasurementError("the output never crosses half the supply, so it is dead")
    full = runts = 0
    seen_low = values[0] < low
    inside = False
    for i in range(1, len(values)):
        before, after = values[i - 1], values[i]
        if not inside:
            if after < low:
                seen_low = True
            elif seen_low:
                inside, reached, is_high, dipping, dips = True, False, False, False, 0
                rise = fall = None
        if not inside:
            continue
        if before < middle <= after and rise is None:
            rise = _cross(times, values, i, middle)
        if before >= middle > after:
            fall = _cross(times, values, i, middle)
        if after > high:
            if dipping:
                dips += 1
            reached, is_high, dipping = True, True, False
        elif after < low:
            width = fall - rise if rise is not None and fall is not None else 0.0
            if reached and width >= min_width:
                full += 1
            else:
                runts += 1
            runts += dips
            inside = False
        elif is_high:
            is_high, dipping = False, True
    return full, runts


def _cross(times, values, i, level):
    before, after = values[i - 1], values[i]
    return times[i - 1] + (level - before) / (after - before) * (times[i] - times[i - 1])
