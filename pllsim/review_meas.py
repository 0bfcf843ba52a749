import copy
import csv
import math
import re
from pathlib import Path

import numpy as np

from pllsim import fit, model_meas
from pllsim.errors import MeasurementError

BANDS = 16
CODES = 16
NOMINAL_LINE = re.compile(r"^\s*ip_rp_nominal_v\s*=\s*(\S+)\s*$", re.MULTILINE)


def _code(name, value, count):
    if isinstance(value, bool) or int(value) != value or not 0 <= int(value) < count:
        raise MeasurementError(f"{name} {value!r} is not a code from 0 to {count - 1}")
    return int(value)


# channels and bands

def spread_channels(low_hz, high_hz, count):
    """count channels at the middles of count equal slices from low_hz to high_hz."""
    low, high = model_meas._finite("low frequency", low_hz, True), model_meas._finite("high frequency", high_hz, True)
    if high <= low:
        raise MeasurementError(f"the span {low:.6g} to {high:.6g} Hz does not rise")
    if isinstance(count, bool) or int(count) != count or count < 1:
        raise MeasurementError(f"{count!r} channels cannot be spread")
    return [low + (i + 0.5) / count * (high - low) for i in range(int(count))]


def band_below(params, target_hz):
    """The highest band whose frequency at VMID lies at or below the target, with a band above it."""
    target = model_meas._finite("target frequency", target_hz, True)
    vmid = params["bias"]["vmid_v"]
    below = [band for band in range(BANDS) if fit.frequency_at(params, band, vmid) <= target]
    if not below or below[-1] == BANDS - 1:
        raise MeasurementError(f"no band step at VMID holds {target / 1e9:.6f} GHz")
    return below[-1]


def band_offset_steps(params, band, target_hz):
    """Signed distance of the target from the band's frequency at VMID, in units of the step to the adjacent
    band on the target's side, both at VMID. Positive when the target lies above the band's VMID frequency."""
    band = _code("band", band, BANDS)
    target = model_meas._finite("target frequency", target_hz, True)
    vmid = params["bias"]["vmid_v"]
    here = fit.frequency_at(params, band, vmid)
    neighbour = band + 1 if target >= here else band - 1
    if not 0 <= neighbour < BANDS:
        raise MeasurementError(f"band {band} has no neighbour on the side of {target / 1e9:.6f} GHz")
    step = abs(fit.frequency_at(params, neighbour, vmid) - here)
    if not (neighbour - band) * (fit.frequency_at(params, neighbour, vmid) - here) > 0:
        raise MeasurementError(f"bands {band} and {neighbour} do not rise with the code at VMID")
    return (target - here) / step


# worst of several cases

def nearest_limit(values, low, high):
    """The value with the least margin to either limit, and its key, from a dict of figures."""
    low, high = model_meas._finite("low limit", low), model_meas._finite("high limit", high)
    if not low < high:
        raise MeasurementError(f"the limits {low} and {high} do not rise")
    checked = {key: model_meas._finite(f"figure of {key}", value) for key, value in dict(values).items()}
    if not checked:
        raise MeasurementError("no figure to pick the worst from")
    key = min(checked, key=lambda name: min(checked[name] - low, high - checked[name]))
    return checked[key], key


# proportional gain

def landed_gain(params, band, trim, target=fit.TARGET_GAIN):
    """K = Ip Rp kappa_p at the band and TRIM code a run ended with, and its error from target in %."""
    band = _code("band", band, BANDS)
    trim = _code("TRIM", trim, CODES)
    target = model_meas._finite("target gain", target, True)
    gain = fit.proportional_gain(params, band, trim)
    if not math.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"band {band} at TRIM {trim} gives K = {gain}")
    return gain, (gain / target - 1) * 100


def scaled(params, kappa_p=1.0, ip=1.0, rp=1.0):
    """A copy of the parameters with kappa_p of every band, both proportional pump currents and Rp scaled."""
    factors = {"kappa_p": kappa_p, "ip": ip, "rp": rp}
    for name, value in factors.items():
        factors[name] = model_meas._finite(f"{name} factor", value, True)
    params = copy.deepcopy(params)
    ring, prop = params["ring"], params["pump_prop"]
    ring["kappa_p_per_v"] = [value * factors["kappa_p"] for value in ring["kappa_p_per_v"]]
    prop["up_a"] = [value * factors["ip"] for value in prop["up_a"]]
    prop["down_a"] = [value * factors["ip"] for value in prop["down_a"]]
    prop["rp_ohm"] = prop["rp_ohm"] * factors["rp"]
    return params


# pump mismatch seeds

def read_seeds(folder):
    """UP/DN ratio of the integral pump and Ip Rp of the proportional pump over its nominal value, by seed, from
    a pump_mismatch run folder (its pump_mismatch.csv and the ip_rp_nominal_v line of its command.log)."""
    folder = Path(folder)
    table, log = folder / "pump_mismatch.csv", folder / "command.log"
    for needed in (table, log):
        if not needed.is_file():
            raise MeasurementError(f"{needed} does not exist")
    found = NOMINAL_LINE.findall(log.read_text())
    if len(found) != 1:
        raise MeasurementError(f"{log} holds {len(found)} ip_rp_nominal_v lines, not one")
    nominal = model_meas._finite("ip_rp_nominal_v", found[0], True)

    seeds = {}
    with table.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"seed", "updn_ratio", "ip_rp_v"} <= set(reader.fieldnames):
            raise MeasurementError(f"{table} lacks the seed, updn_ratio and ip_rp_v columns")
        for number, row in enumerate(reader, 2):
            name = (row["seed"] or "").strip()
            if not name or name in seeds:
                raise MeasurementError(f"{table}:{number} has an empty or repeated seed name")
            seeds[name] = (model_meas._finite(f"{table}:{number} updn_ratio", row["updn_ratio"], True),
                           model_meas._finite(f"{table}:{number} ip_rp_v", row["ip_rp_v"], True) / nominal)
    if not seeds:
        raise MeasurementError(f"{table} holds no seed")
    return seeds


def with_seed(params, ratio, ip_rp_scale):
    """A copy of the parameters with the integral pump's UP currents times the seed's UP/DN ratio and both
    proportional pump currents times its Ip Rp over the nominal one, at every code."""
    ratio = model_meas._finite("UP/DN ratio", ratio, True)
    params = scaled(params, ip=ip_rp_scale)
    params["pump_int"]["up_a"] = [value * ratio for value in params["pump_int"]["up_a"]]
    return params


def extreme_seeds(seeds):
    """Names of the seeds with the lowest and the highest Ip Rp, the first one on a tie."""
    if not seeds:
        raise MeasurementError("no seed given")
    scales = {name: model_meas._finite(f"Ip Rp of {name}", value[1], True) for name, value in seeds.items()}
    return min(scales, key=scales.get), max(scales, key=scales.get)


# reference outage

def _first(events, name, level, after):
    times = sorted(float(time) for event, value, time in events
                   if event == name and int(value) == level and float(time) > after)
    return times[0] if times else math.nan


def outage_figures(events, period_s):
    """Times of one reference outage from a run's events, as a dict of seconds (NaN where missing).

    stopped and back are the reference's own stop and return, flagged the first loss flag after the stop,
    cleared the loss flag's first fall after the return, relost the first loss flag raised after the return
    (while the reference runs), and relocked the start of the last stretch of lock with no loss flag that
    reaches the end. clear_periods counts reference periods from the return to the clear.
    """
    period = model_meas._finite("reference period", period_s, True)
    for event in events:
        if len(event) != 3 or not math.isfinite(float(event[2])):
            raise MeasurementError(f"garbled event {event!r}")
    stopped = _first(events, "reference_stopped", 1, -math.inf)
    back = _first(events, "reference_stopped", 0, stopped) if math.isfinite(stopped) else math.nan
    if not (math.isfinite(stopped) and math.isfinite(back)):
        raise MeasurementError("the run does not show the reference stopping and returning")
    flagged = _first(events, "ref_lost", 1, stopped)
    cleared = _first(events, "ref_lost", 0, back)
    relost = _first(events, "ref_lost", 1, back)
    relocked = model_meas.relock_time(events, back)
    return {"stopped": stopped, "back": back, "flagged": flagged, "cleared": cleared, "relost": relost,
            "relocked": relocked, "flag_periods": (flagged - stopped) / period,
            "clear_periods": (cleared - back) / period}


def held_move_pct(params, band, vint_v, channel_hz):
    """Frequency of the band at vint_v with VPROP at rest, against the channel, in %."""
    band = _code("band", band, BANDS)
    vint = model_meas._finite("VINT", vint_v)
    channel = model_meas._finite("channel", channel_hz, True)
    return (fit.frequency_at(params, band, vint) / channel - 1) * 100


def last_row_before(time_s, before_s):
    """Index of the last trace row before before_s."""
    time_s = np.asarray(time_s, dtype=float)
    rows = np.nonzero(time_s < model_meas._finite("time", before_s))[0]
    if rows.size == 0:
        raise MeasurementError(f"no trace row before {before_s:.6g} s")
    return int(rows[-1])


def first_row_after(time_s, after_s):
    time_s = np.asarray(time_s, dtype=float)
    rows = np.nonzero(time_s > model_meas._finite("time", after_s))[0]
    if rows.size == 0:
        raise MeasurementError(f"no trace row after {after_s:.6g} s")
    return int(rows[0])
