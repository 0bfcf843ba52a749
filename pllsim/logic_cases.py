import copy
import functools
import json
import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Optional

import numpy as np

from pllsim import fit

ROOT = Path(__file__).resolve().parent.parent
LOGIC_TOP = ROOT / "rtl" / "pll_logic.sv"

REFERENCE_HZ = 250e6
REFERENCE_PERIOD = 1 / REFERENCE_HZ
FRACTION_ONE = 1 << 16
GAIN_ONE = 32
GAIN_LIMIT = 4095

# sequencer state codes of pll_seq
IDLE = 0
BAND_COUNT = 1
LOCKING = 2
GAIN_COUNT = 3
GAIN_TRIM = 4
CALIBRATE = 5
SCALE = 6
LOCKED = 7
HOLD = 8
MANUAL = 9
REALIGN = 10
STATE_NAMES = {IDLE: "idle", BAND_COUNT: "band_count", LOCKING: "locking", GAIN_COUNT: "gain_count",
               GAIN_TRIM: "gain_trim", CALIBRATE: "calibrate", SCALE: "scale", LOCKED: "locked", HOLD: "hold",
               MANUAL: "manual", REALIGN: "realign"}
CLOSED_LOOP = (LOCKING, CALIBRATE, SCALE, LOCKED)
STOPPED_STATES = (BAND_COUNT, LOCKING, GAIN_COUNT, GAIN_TRIM, CALIBRATE, SCALE, LOCKED)

CHANNELS_HZ = (3.003125e9, 3.0125e9, 4.000625e9, 4.0125e9, 4.4875e9)
RECORD_HZ = 4.0125e9
INTEGER_HZ = 4.0e9

START_DURATION = 40e-6
LOCK_LIMIT = 40e-6
REFUSED_AFTER = 4e-6
BAND_REGISTER = 6
FREQUENCY_TOLERANCE = 1e-5
GAIN_TOLERANCE = 0.05
SETTLED_ROWS = 64
LOSS_PERIODS = 8
HOLD_TOLERANCE = 0.02
BEFORE_ROWS = 16
# the LMS steps g by 2^-3 code (4 register LSB) a cycle at most, and it keeps stepping on the last SIGN
# until the loss is flagged
GAIN_DRIFT_LIMIT = 4 * LOSS_PERIODS
BAL_DRIFT_LIMIT = 1

STOP_LENGTH = 10e-6
STOP_INTO_STATE = 1e-6
RELOCK_LIMIT = 40e-6
# The gain count drives the proportional pump on purpose, and a reference that stops high keeps its switch
# on until the sequencer holds. The hold there is judged from the flag plus two FB cycles for the release
# and 5 Rp Cp (15 ns) for VPROP to settle from up to Ip Rp away.
COUNTED_GAIN = (GAIN_COUNT, GAIN_TRIM)
COUNT_RELEASE = 6 * REFERENCE_PERIOD

# G_INIT off by the corners' LSB spread, on a channel far from an integer
OFFSET_START_HZ = 4.1e9
OFFSET_STARTS = (0.15, -0.15)
# long enough to see a calibration that ends after the lock-time limit
OFFSET_DURATION = 48e-6

# calibration out of reach
# an LSB at 0.4 of the table's needs a g past the 12-bit register at every channel, and a 40 ps sampler
# offset is more than BAL can move the lock point by
SHORT_LSB_SCALE = 0.4
FAR_SAMPLER_OFFSET = 40e-12

# an integer lock point sits on one side of a 2 ps sampler offset, so SIGN stays constant
INTEGER_SAMPLER_OFFSET = 2e-12

# a 20 mV fall of VDD at the ring's fitted sensitivity, with Ci and Cp to ground
SUPPLY_STEP_V = -0.02
SUPPLY_TIME = 30e-6
SUPPLY_AFTER = 15e-6

REFUSED_NINT = 19

# register map of pll_logic
CONTROL_REGISTER = 0
NINT_REGISTER = 1
FRAC_REGISTER = 2
GAIN_REGISTER = 3
LMS_REGISTER = 4
DTC_TRIM_REGISTER = 9
STATUS_REGISTER = 11
STATUS_REFUSED = 1 << 6
CONTROL_STOP = 0x1
CONTROL_START = 0x3

# disturbances after lock, at the channel of record, where the cold start has calibrated
DISTURB_TIME = 25e-6
PHASE_STEP = 1e-9
# a stop this long after a trip or a supply step finds the relock in progress
STOP_AFTER_TRIP = 74e-9
SETTLE_AFTER = 10e-6
# a stop during the relock after a return, and one during the return itself
STOP_INTO_RELOCK = 300e-9
STOP_INTO_RETURN = 64e-9

# a write while the sequencer calibrates
RUNNING_WRITE_TIME = 15e-6
REGISTER_WRITE_TIME = 25e-6
WRITE_SPACING = 100e-9
REGISTER_DURATION = 27e-6
RESTART_TIME = 1e-6

# ARM may be low with the gate open only while HOLD is high and PEN is low
LOOP_SIGNALS = ("out_enable", "arm", "hold", "prop_enable")

# the committed corner parameters for cold starts beside the typical ones
CORNER_PARAMS = {corner: ROOT / "model" / f"params_{corner}.json" for corner in ("slow", "fast")}

# the proportional pump at half current needs twice the TRIM's top factor
HALF_CURRENT = 0.5


class CaseError(ValueError):
    pass


@dataclass
class Case:
    name: str
    settings: Optional[dict]
    check: Optional[Callable]
    adjust: Optional[Callable] = None
    notes: list = field(default_factory=list)

    def parameters(self, params):
        return self.adjust(copy.deepcopy(params)) if self.adjust else params


# channel and gain arithmetic

def channel_registers(frequency_hz):
    ratio = frequency_hz / REFERENCE_HZ
    nint = int(math.floor(ratio))
    return {"nint": nint, "frac": int(round((ratio - nint) * FRACTION_ONE))}


def channel_hz(registers):
    return (registers["nint"] + registers["frac"] / FRACTION_ONE) * REFERENCE_HZ


def reset_channel(path=LOGIC_TOP):
    """The channel that pll_logic leaves reset with, from its RESET_NINT and RESET_FRAC defaults."""
    text = Path(path).read_text()
    values = {}
    for name in ("RESET_NINT", "RESET_FRAC"):
        found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not found:
            raise CaseError(f"{path} gives no default for {name}")
        values[name] = int(found.group(1))
    return {"nint": values["RESET_NINT"], "frac": values["RESET_FRAC"]}


def _delays(params):
    delays = np.asarray(params["dtc"]["delay_s"], dtype=float)
    if delays.size < 2 or not np.all(np.isfinite(delays)) or delays[-1] <= delays[0]:
        raise CaseError("the DTC table must hold rising finite delays")
    return delays


def ideal_gain(params, frequency_hz):
    """g in register units that makes the codes in use span one output period, on the table's own slope.

    The slope is fitted over codes 0 to g, so it may return a g past the register or the table.
    """
    delays = _delays(params)
    period = 1 / frequency_hz
    slope = (delays[-1] - delays[0]) / (delays.size - 1)
    for _ in range(4):
        top = int(min(delays.size - 1, max(2, math.ceil(period / slope))))
        slope = np.polyfit(np.arange(top + 1), delays[:top + 1], 1)[0]
    return GAIN_ONE * period / slope


# result access

def _columns(result):
    """The per-cycle columns of a result, checked for length, finite values and a rising time."""
    names = ("time_s", "error_s", "frequency_hz", "vint_v", "gain", "bal", "band", "state")
    columns = {}
    for name in names:
        values = getattr(result, name, None)
        if values is None:
            raise CaseError(f"the result has no {name} column")
        columns[name] = np.asarray(values, dtype=float)
    length = columns["time_s"].size
    if length == 0:
        raise CaseError("the result holds no reference cycle")
    for name, values in columns.items():
        if values.ndim != 1 or values.size != length:
            raise CaseError(f"the {name} column does not match the time column")
        if not np.all(np.isfinite(values)):
            raise CaseError(f"the {name} column holds a value that is not finite")
    if np.any(np.diff(columns["time_s"]) <= 0):
        raise CaseError("the time column does not rise")

    flags = getattr(result, "flags", None)
    if not isinstance(flags, dict):
        raise CaseError("the result has no flags")
    for name in ("locked", "ref_lost", "cal_done", "cal_stalled", "gain_saturated", "bal_saturated", "reg_refused"):
        values = np.asarray(flags.get(name, []), dtype=float)
        if values.size != length or not np.all(np.isin(values, (0, 1))):
            raise CaseError(f"the {name} flag is missing or not a bit a cycle")
        columns[name] = values.astype(int)

    events = getattr(result, "events", None)
    if not isinstance(events, (list, tuple)):
        raise CaseError("the result has no event list")
    for event in events:
        if len(event) != 3 or not isinstance(event[0], str) or not math.isfinite(float(event[2])):
            raise CaseError(f"the result holds a garbled event {event!r}")
    return columns


def _event_times(result, name, level, after=-math.inf):
    return [float(time) for event, value, time in result.events if event == name and value == level and time > after]


def _final_stretch(columns, state=LOCKED):
    """Indices of the last unbroken run of rows in state with locked set, which must reach the end."""
    good = (columns["state"] == state) & (columns["locked"] == 1)
    if not good[-1]:
        return np.array([], dtype=int)
    breaks = np.nonzero(~good)[0]
    first = breaks[-1] + 1 if breaks.size else 0
    return np.arange(first, good.size)


def average_frequency(columns, rows):
    """Mean output frequency from the row before the first to the last, from the per-cycle averages."""
    rows = np.asarray(rows)
    if rows.size < 2 or rows[0] == 0:
        raise CaseError("a frequency average needs two rows after the first")
    time = columns["time_s"]
    span = np.arange(rows[0], rows[-1] + 1)
    steps = time[span] - time[span - 1]
    return float(np.sum(columns["frequency_hz"][span] * steps) / np.sum(steps))


def _rows_before(columns, time_s):
    return np.nonzero(columns["time_s"] < time_s)[0]


def _rows_after(columns, time_s):
    return np.nonzero(columns["time_s"] > time_s)[0]


def gap_periods(result):
    """Start, shortest and longest output period of each reference period of a stop, from the model's log.

    output_period_monitor prints them, because the trace has no row while the reference is away.
    """
    rows = []
    for line in getattr(result, "log", "").splitlines():
        words = line.split()
        if not words or words[0] != "output_periods":
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise CaseError(f"garbled output period line: {line}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values) or not 0 < values[1] <= values[2]:
            raise CaseError(f"garbled output period line: {line}")
        rows.append(values)
    if not rows:
        raise CaseError("the run printed no output period over the stop")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise CaseError("the output period lines do not rise in time")
    return table[:, 0], table[:, 1], table[:, 2]


def gate_slots(result):
    """Start of each reference period that output_period_monitor judged, and whether the output gate was open."""
    rows = []
    for line in getattr(result, "log", "").splitlines():
        words = line.split()
        if not words or words[0] != "output_gate":
            continue
        try:
            start, gate = float(words[1]), int(words[2])
        except (ValueError, IndexError):
            raise CaseError(f"garbled output gate line: {line}") from None
        if len(words) != 3 or not math.isfinite(start) or gate not in (0, 1):
            raise CaseError(f"garbled output gate line: {line}")
        rows.append((start, gate))
    if not rows:
        raise CaseError("the run printed no output gate line")
    table = np.array(rows)
    return table[:, 0], table[:, 1].astype(int)


def gate_open_slots(result):
    start, gate = gate_slots(result)
    return start[gate == 1]


def worst_outside(periods, low_hz, high_hz, slots):
    """Largest relative move of a single output period's frequency outside low_hz to high_hz, with its sign,
    over the slots whose start times are given; zero when every period lies inside."""
    if not low_hz <= high_hz:
        raise CaseError(f"an empty frequency band {low_hz} to {high_hz}")
    start, shortest, longest = periods
    judged = np.isin(np.round(start, 13), np.round(np.asarray(slots, dtype=float), 13))
    if not np.any(judged):
        return 0.0
    frequencies = np.concatenate([1 / shortest[judged], 1 / longest[judged]])
    moves = np.where(frequencies > high_hz, frequencies / high_hz - 1,
                     np.where(frequencies < low_hz, frequencies / low_hz - 1, 0.0))
    return float(moves[np.argmax(np.abs(moves))])


def unarmed_running(result):
    """Times at which the loop ran with ARM low and the output gate open, from the model's events."""
    levels = {name: None for name in LOOP_SIGNALS}
    changes = sorted((time, name, value) for name, value, time in result.events if name in LOOP_SIGNALS)
    if not changes:
        raise CaseError("the run reported none of the loop controls")
    found = []
    index = 0
    while index < len(changes):
        time = changes[index][0]
        while index < len(changes) and changes[index][0] == time:
            levels[changes[index][1]] = changes[index][2]
            index += 1
        if None in levels.values():
            continue
        if levels["out_enable"] and not levels["arm"] and (not levels["hold"] or levels["prop_enable"]):
            found.append(time)
    return found


def _band_miss(result, low_hz, high_hz, slots, what):
    move = worst_outside(gap_periods(result), low_hz * (1 - HOLD_TOLERANCE), high_hz * (1 + HOLD_TOLERANCE), slots)
    if move:
        return (f"an output period moved {100 * move:+.2f} % past {low_hz / 1e9:.6f} to {high_hz / 1e9:.6f} GHz "
                f"and 2 % {what}")
    return None


def _armed_misses(result):
    misses = []
    unarmed = unarmed_running(result)
    if unarmed:
        misses.append(f"the loop ran unarmed with the gate open at {unarmed[0] * 1e6:.4f} us")
    return misses


def worst_hold(periods, held_hz, after_s=-math.inf):
    """Largest relative move of a single output period's frequency from held_hz, with its sign."""
    start, shortest, longest = periods
    judged = start >= after_s
    if not np.any(judged):
        raise CaseError("no output period over the judged part of the stop")
    moves = np.concatenate([1 / (shortest[judged] * held_hz) - 1, 1 / (longest[judged] * held_hz) - 1])
    return float(moves[np.argmax(np.abs(moves))])


def _settled(columns, misses):
    """The final locked stretch, or a miss when the run does not end locked in LOCKED."""
    rows = _final_stretch(columns)
    if rows.size < SETTLED_ROWS:
        last = int(columns["state"][-1])
        misses.append(f"not locked in state locked at the end (state {STATE_NAMES.get(last, last)}, "
                      f"locked {columns['locked'][-1]}, {rows.size} settled cycles)")
        return None
    return rows


def _frequency_miss(columns, rows, target_hz):
    measured = average_frequency(columns, rows)
    if abs(measured / target_hz - 1) > FREQUENCY_TOLERANCE:
        return f"output at {measured / 1e9:.6f} GHz, channel {target_hz / 1e9:.6f} GHz"
    return None


def _gain_miss(columns, rows, ideal):
    gain = float(np.mean(columns["gain"][rows]))
    if abs(gain / ideal - 1) > GAIN_TOLERANCE:
        return f"g settled at {gain:.1f}, ideal {ideal:.1f}"
    return None


# checks, each returning the list of what missed

def check_cold_start(result, target_hz, ideal):
    """Locked on the channel, calibrated, and g within 5 % of its ideal value."""
    columns = _columns(result)
    misses = []
    rows = _settled(columns, misses)
    if rows is not None:
        misses.append(_frequency_miss(columns, rows, target_hz))
        misses.append(_gain_miss(columns, rows, ideal))
    if not columns["cal_done"][-1]:
        misses.append("calibration not done at the end")
    if not np.any(columns["state"] == CALIBRATE):
        misses.append("the sequencer never calibrated")
    if np.any(columns["ref_lost"]):
        misses.append("reference loss flagged with the reference running")
    for name in ("gain_saturated", "bal_saturated", "cal_stalled"):
        if columns[name][-1]:
            misses.append(f"{name} set at the end")
    return [miss for miss in misses if miss]


def check_calibrated_in_time(result, target_hz, ideal, limit_s=LOCK_LIMIT):
    """A cold start from an offset G_INIT: calibrated and locked by limit_s, with g within 5 % of its ideal."""
    misses = check_cold_start(result, target_hz, ideal)
    done = _event_times(result, "cal_done", 1)
    if not done:
        misses.append("calibration never done")
    elif done[0] > limit_s:
        misses.append(f"calibration done at {done[0] * 1e6:.2f} us, after {limit_s * 1e6:.0f} us")
    return misses


def check_integer(result, target_hz, g_init, sampler_offset_s):
    """Lock on an integer channel with a constant SIGN, without calibration and with g left at G_INIT."""
    columns = _columns(result)
    misses = []
    rows = _settled(columns, misses)
    if rows is not None:
        misses.append(_frequency_miss(columns, rows, target_hz))
        # the first cycles after lock still carry the relock's tail, so SIGN is judged on the later half
        early = columns["error_s"][rows[rows.size // 2:]] < sampler_offset_s
        if 0 < np.count_nonzero(early) < early.size:
            misses.append(f"SIGN toggled in lock ({np.count_nonzero(early)} of {early.size} cycles early)")
    if np.any(columns["state"] == CALIBRATE):
        misses.append("the sequencer calibrated on an integer channel")
    started = columns["state"] != IDLE
    if np.any(columns["gain"][started] != g_init):
        moved = columns["gain"][started][columns["gain"][started] != g_init]
        misses.append(f"g moved from G_INIT {g_init} to {int(moved[0])}")
    if np.any(columns["ref_lost"]):
        misses.append("reference loss flagged with the reference running")
    return [miss for miss in misses if miss]


def _last_event(result, name):
    levels = [value for event, value, _ in result.events if event == name]
    if not levels:
        raise CaseError(f"the run reported no {name} event")
    return levels[-1]


def check_calibration_fails(result, target_hz, failure="cal_failed"):
    """A calibration or gain count that cannot reach its target: the failure bit set and cal_done withheld at
    the end, and the loop still locked on the channel."""
    columns = _columns(result)
    misses = []
    if _last_event(result, failure) != 1:
        misses.append(f"{failure} not set at the end")
    if columns["cal_done"][-1]:
        misses.append("cal_done set at the end")
    rows = _settled(columns, misses)
    if rows is not None:
        misses.append(_frequency_miss(columns, rows, target_hz))
    if np.any(columns["ref_lost"]):
        misses.append("reference loss flagged with the reference running")
    return [miss for miss in misses if miss]


def check_reference_stop(result, stopped_state, start_s, length_s, target_hz, band, gain=None):
    """Loss flagged, band, g and BAL frozen, output held, then a relock without a new band search.

    gain is the g expected after the return where the stop does not freeze it (a scale in flight finishes),
    else g must stay at its value before the stop. The hold is judged on every single output period of the
    gap: against the last cycle's frequency in a band count, against the channel from the flag on in the gain
    count once the forced pump has settled, and against the mean before the stop in a closed-loop state that
    was locked.
    """
    columns = _columns(result)
    misses = []
    end_s = start_s + length_s
    before = _rows_before(columns, start_s)
    after = _rows_after(columns, end_s)
    if before.size < BEFORE_ROWS or after.size < SETTLED_ROWS:
        raise CaseError("the result does not cover the reference stop")
    last = before[-1]
    first = after[0]
    if columns["state"][last] != stopped_state:
        misses.append(f"the reference stopped in state {STATE_NAMES.get(int(columns['state'][last]))}")

    lost = _event_times(result, "ref_lost", 1, after=start_s - REFERENCE_PERIOD)
    if not lost or lost[0] > end_s:
        misses.append("loss of reference not flagged")
    elif lost[0] - start_s > LOSS_PERIODS * REFERENCE_PERIOD:
        misses.append(f"loss flagged {(lost[0] - start_s) / REFERENCE_PERIOD:.1f} reference periods after the stop")
    if np.any(columns["ref_lost"][before]):
        misses.append("loss flagged before the stop")
    returned = _event_times(result, "ref_lost", 0, after=lost[0]) if lost else []
    if lost and not returned:
        misses.append("return of the reference not flagged")

    if not np.any(columns["state"][after[:BEFORE_ROWS * 4]] == HOLD):
        misses.append("the sequencer did not hold")
    if columns["band"][first] != columns["band"][last]:
        misses.append(f"band moved from {int(columns['band'][last])} to {int(columns['band'][first])} while held")
    held_gain = columns["gain"][last] if gain is None else gain
    if abs(columns["gain"][first] - held_gain) > GAIN_DRIFT_LIMIT:
        misses.append(f"g moved from {held_gain:.0f} to {int(columns['gain'][first])} while held")
    if abs(columns["bal"][first] - columns["bal"][last]) > BAL_DRIFT_LIMIT:
        misses.append(f"BAL moved from {int(columns['bal'][last])} to {int(columns['bal'][first])} while held")

    held_hz = None
    judged_from = start_s
    if stopped_state == BAND_COUNT:
        held_hz = columns["frequency_hz"][last]
    elif stopped_state in COUNTED_GAIN:
        held_hz = target_hz
        judged_from = lost[0] + COUNT_RELEASE if lost else end_s
    elif stopped_state in CLOSED_LOOP and columns["locked"][last]:
        held_hz = average_frequency(columns, before[-BEFORE_ROWS:])
    if held_hz is not None and judged_from < end_s:
        periods = gap_periods(result)
        stopped = periods[0] < end_s
        move = worst_hold(tuple(column[stopped] for column in periods), held_hz, judged_from)
        if abs(move) > HOLD_TOLERANCE:
            misses.append(f"an output period moved {100 * move:+.2f} % from {held_hz / 1e9:.6f} GHz while held")

    # with the gate open, from the stop through the relock
    misses += _armed_misses(result)
    opened = gate_open_slots(result)
    if opened.size:
        before_hz = average_frequency(columns, before[-BEFORE_ROWS:])
        misses.append(_band_miss(result, min(before_hz, target_hz), max(before_hz, target_hz), opened,
                                 "with the gate open"))

    if stopped_state != BAND_COUNT and np.any(columns["state"][after] == BAND_COUNT):
        misses.append("a new band search after the return")
    rows = _settled(columns, misses)
    if rows is not None:
        misses.append(_frequency_miss(columns, rows, target_hz))
        if columns["band"][-1] != band:
            misses.append(f"settled in band {int(columns['band'][-1])}, not {band} as without the stop")
    if returned:
        relocked = _event_times(result, "locked", 1, after=returned[0])
        if not relocked or relocked[0] - returned[0] > RELOCK_LIMIT:
            misses.append(f"no relock within {RELOCK_LIMIT * 1e6:.0f} us of the return")
    return [miss for miss in misses if miss]


def check_supply_step(result, target_hz, step_time_s):
    """Lock before the step, and lock on the channel at the end without a new band search."""
    columns = _columns(result)
    misses = []
    before = _rows_before(columns, step_time_s)
    if before.size == 0 or columns["state"][before[-1]] != LOCKED or not columns["locked"][before[-1]]:
        misses.append("not locked when the supply stepped")
    after = _rows_after(columns, step_time_s)
    if np.any(columns["state"][after] == BAND_COUNT):
        misses.append("a new band search after the step")
    rows = _settled(columns, misses)
    if rows is not None:
        misses.append(_frequency_miss(columns, rows, target_hz))
    if np.any(columns["ref_lost"]):
        misses.append("reference loss flagged with the reference running")
    return [miss for miss in misses if miss]


def _refused_address(result, after_s=-math.inf):
    """(time, address) of each refused address the run reported after after_s, led by the one it held then."""
    reported = sorted((time, value) for name, value, time in result.events if name == "refused_address")
    held = [(after_s, value) for time, value in reported if time <= after_s][-1:]
    return held + [(time, value) for time, value in reported if time > after_s]


def _flag_at(result, name, time_s):
    levels = [value for event, value, time in sorted(result.events, key=lambda event: event[2])
              if event == name and time <= time_s]
    return levels[-1] if levels else 0


def check_refused_start(result, refused_after_s=0.0):
    """A START with a channel pair out of range: refused with the address of CONTROL, the flag kept to the end,
    and the sequencer idle from the refusal on."""
    columns = _columns(result)
    misses = []
    refused = _event_times(result, "reg_refused", 1, after=refused_after_s)
    if not refused:
        return ["the start was not refused"]
    if not columns["reg_refused"][-1]:
        misses.append("the refused flag cleared by itself")
    latest = _refused_address(result, refused[0] + REFERENCE_PERIOD)
    if not latest or latest[0][1] != CONTROL_REGISTER:
        misses.append(f"refused address {latest[0][1] if latest else 'unset'}, not {CONTROL_REGISTER}")
    after = _rows_after(columns, refused[0] + 4 * REFERENCE_PERIOD)
    if after.size == 0 or np.any(columns["state"][after] != IDLE):
        misses.append("the sequencer left idle after the refused start")
    if np.any(columns["locked"][after]):
        misses.append("locked after the refused start")
    return misses


def check_channel_pair(result, target_hz):
    """A channel written integer first while stopped and then started: never refused, locked on the channel."""
    columns = _columns(result)
    misses = []
    if _event_times(result, "reg_refused", 1):
        misses.append("a write of the channel was refused")
    rows = _settled(columns, misses)
    if rows is not None:
        misses.append(_frequency_miss(columns, rows, target_hz))
    return [miss for miss in misses if miss]


def check_refused_kept(result, target_hz, first_s, address, clear_s):
    """A refused write and then other writes while locked: the flag and the first refused address kept until
    STATUS clears them, and lock, band and channel kept."""
    columns = _columns(result)
    misses = []
    raised = _event_times(result, "reg_refused", 1, after=first_s - REFERENCE_PERIOD)
    cleared = _event_times(result, "reg_refused", 0, after=first_s)
    if not raised:
        return ["the write was not refused"]
    if not cleared or cleared[0] < clear_s:
        misses.append(f"the flag cleared at {cleared[0] * 1e6:.3f} us, before STATUS was written" if cleared
                      else "the flag was not cleared by STATUS")
    kept = [value for time, value in _refused_address(result, raised[0] + REFERENCE_PERIOD) if time < clear_s]
    if kept != [address]:
        misses.append(f"refused addresses {kept}, not {address} kept")
    before, after = _rows_before(columns, first_s), _rows_after(columns, first_s)
    if before.size == 0 or after.size == 0:
        raise CaseError("the run holds no cycle on one side of the writes")
    if np.any(columns["band"][after] != columns["band"][before[-1]]):
        misses.append("the band changed after the writes")
    if np.any(columns["locked"][after] != 1):
        misses.append("lock lost after the writes")
    rows = _settled(columns, misses)
    if rows is not None:
        misses.append(_frequency_miss(columns, rows, target_hz))
    return [miss for miss in misses if miss]


def check_refused_while_running(result, target_hz, ideal, write_s, address):
    """A field that FB logic uses, written while the sequencer calibrates: refused with its address, and the
    calibration as without the write."""
    misses = check_cold_start(result, target_hz, ideal)
    raised = _event_times(result, "reg_refused", 1, after=write_s - REFERENCE_PERIOD)
    if not raised:
        misses.append("the write was not refused")
    kept = [value for _, value in _refused_address(result, raised[0] + REFERENCE_PERIOD)] if raised else []
    if kept[:1] != [address]:
        misses.append(f"refused address {kept[:1]}, not {address}")
    return misses


def check_disturbed(result, target_hz, disturbed_s, settled_s, band_hz, stops=()):
    """A phase step, supply step or reference stop after lock: the relock armed, without a band search and
    with cal_done kept, every output period with the gate open inside band_hz and 2 %, held within 2 % of
    the frequency before each stop while it lasts, and lock on the channel at the end."""
    columns = _columns(result)
    misses = []
    before = _rows_before(columns, disturbed_s)
    if before.size < BEFORE_ROWS or columns["state"][before[-1]] != LOCKED or not columns["locked"][before[-1]]:
        misses.append("not locked in state locked when disturbed")
    after = _rows_after(columns, disturbed_s)
    if np.any(columns["state"][after] == BAND_COUNT):
        misses.append("a new band search after the disturbance")
    if not np.any(np.isin(columns["state"][after], (REALIGN, HOLD))):
        misses.append("the sequencer neither realigned nor held")
    misses += _armed_misses(result)

    periods = gap_periods(result)
    opened = gate_open_slots(result)
    if opened.size == 0:
        misses.append("the gate was never open after the disturbance")
    low_hz, high_hz = min(band_hz), max(band_hz)
    for start_s, length_s in stops:
        held = _rows_before(columns, start_s)[-BEFORE_ROWS:]
        held_hz = average_frequency(columns, held)
        low_hz, high_hz = min(low_hz, held_hz), max(high_hz, held_hz)
        inside = (periods[0] >= start_s) & (periods[0] < start_s + length_s)
        if np.any(inside):
            move = worst_hold(tuple(column[inside] for column in periods), held_hz)
            if abs(move) > HOLD_TOLERANCE:
                misses.append(f"an output period moved {100 * move:+.2f} % from {held_hz / 1e9:.6f} GHz during "
                              f"the stop at {start_s * 1e6:.3f} us")
        # a stop during the return finds the flag still set
        lost = [start_s] if _flag_at(result, "ref_lost", start_s) else []
        lost = lost or _event_times(result, "ref_lost", 1, after=start_s - REFERENCE_PERIOD)
        if not lost or lost[0] - start_s > LOSS_PERIODS * REFERENCE_PERIOD:
            misses.append(f"loss of the stop at {start_s * 1e6:.3f} us not flagged within {LOSS_PERIODS} periods")
    misses.append(_band_miss(result, low_hz, high_hz, opened, "with the gate open"))

    relocked = _event_times(result, "locked", 1, after=settled_s)
    if not relocked or relocked[0] - settled_s > RELOCK_LIMIT:
        misses.append(f"no relock within {RELOCK_LIMIT * 1e6:.0f} us")
    rows = _settled(columns, misses)
    if rows is not None:
        misses.append(_frequency_miss(columns, rows, target_hz))
    if not columns["cal_done"][-1]:
        misses.append("cal_done not set at the end")
    return [miss for miss in misses if miss]



def check_refused_after_lock(result, kept_hz, write_time_s):
    """A too-wide band write while locked: refused after the write, and band, lock and channel kept."""
    columns = _columns(result)
    misses = []
    if not _event_times(result, "reg_refused", 1, after=write_time_s):
        misses.append("the write was not refused")
    before, after = _rows_before(columns, write_time_s), _rows_after(columns, write_time_s)
    if before.size == 0 or after.size == 0:
        raise CaseError("the run holds no cycle on one side of the write")
    if np.any(columns["band"][after] != columns["band"][before[-1]]):
        misses.append("the band changed after the refused write")
    if np.any(columns["locked"][after] != 1):
        misses.append("lock lost after the refused write")
    rows = _settled(columns, misses)
    if rows is not None:
        misses.append(_frequency_miss(columns, rows, kept_hz))
    return [miss for miss in misses if miss]

# case list

def start_name(frequency_hz):
    return f"start_{frequency_hz / 1e6:.4f}_mhz"


def _start(params, frequency_hz, duration_s=START_DURATION, **extra):
    """A cold start at a channel with G_INIT as written at design."""
    channel = channel_registers(frequency_hz)
    return {"channel": channel, "g_init": fit.initial_gain(channel_hz(channel)), "duration_s": duration_s, **extra}


def supply_sensitivity(params):
    """The ring's fractional frequency change per volt of supply, or None where the fit holds no usable one."""
    value = params.get("ring", {}).get("supply_per_v")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        return None
    return float(value)


def offset_name(offset):
    return f"g_init_{'plus' if offset > 0 else 'minus'}_{abs(offset) * 100:.0f}_percent"


def _short_lsb(params):
    delays = np.asarray(params["dtc"]["delay_s"], dtype=float)
    params["dtc"]["delay_s"] = (delays[0] + SHORT_LSB_SCALE * (delays - delays[0])).tolist()
    return params


def _sampler_offset(offset_s):
    def adjust(params):
        params["pfd"]["sampler_offset_s"] = offset_s
        return params
    return adjust


def _half_current(params):
    for name in ("up_a", "down_a"):
        params["pump_prop"][name] = [HALF_CURRENT * value for value in params["pump_prop"][name]]
    return params


def _replace(replacement, params):
    return copy.deepcopy(replacement)


def disturbance_cases(params):
    """A phase step, a supply step and reference stops after lock at the channel of record, each relocking armed."""
    listed = []
    settings = _start(params, RECORD_HZ)
    target = channel_hz(settings["channel"])
    sensitivity = supply_sensitivity(params)
    supply = None
    stepped_hz = target
    if sensitivity is not None:
        supply = {"time_s": DISTURB_TIME, "step_v": SUPPLY_STEP_V, "sensitivity_per_v": sensitivity}
        stepped_hz = target * (1 + sensitivity * SUPPLY_STEP_V)
    stop_s = DISTURB_TIME + STOP_AFTER_TRIP
    returned_s = DISTURB_TIME + STOP_LENGTH

    def add(name, extra, settled_s, band_hz, stops=(), note=""):
        case = dict(settings, **extra)
        case["duration_s"] = settled_s + SETTLE_AFTER
        listed.append(Case(name, case,
                           functools.partial(check_disturbed, target_hz=target, disturbed_s=DISTURB_TIME,
                                             settled_s=settled_s, band_hz=band_hz, stops=stops),
                           notes=[note] if note else []))

    step = {"phase_step_s": PHASE_STEP, "phase_step_time_s": DISTURB_TIME}
    add("phase_step_after_lock", step, DISTURB_TIME, (target,),
        note=f"{PHASE_STEP * 1e9:.0f} ns reference phase step at {DISTURB_TIME * 1e6:.0f} us")
    add("stop_after_lock", {"reference_stop": {"start_s": DISTURB_TIME, "length_s": STOP_LENGTH}}, returned_s,
        (target,), stops=((DISTURB_TIME, STOP_LENGTH),), note=f"{STOP_LENGTH * 1e6:.0f} us stop in lock")
    add("stop_after_trip", dict(step, reference_stop={"start_s": stop_s, "length_s": STOP_LENGTH}),
        stop_s + STOP_LENGTH, (target,), stops=((stop_s, STOP_LENGTH),),
        note=f"stop {STOP_AFTER_TRIP * 1e9:.0f} ns after a {PHASE_STEP * 1e9:.0f} ns phase step")

    first = {"start_s": DISTURB_TIME, "length_s": STOP_LENGTH}
    for name, offset_s in (("stop_during_relock", STOP_INTO_RELOCK), ("stop_during_return", STOP_INTO_RETURN)):
        second_s = returned_s + offset_s
        add(name, {"reference_stop": dict(first, second_start_s=second_s, second_length_s=STOP_LENGTH)},
            second_s + STOP_LENGTH, (target,), stops=((DISTURB_TIME, STOP_LENGTH), (second_s, STOP_LENGTH)),
            note=f"second stop {offset_s * 1e9:.0f} ns after the return")

    if supply is None:
        for name in ("supply_step", "stop_after_supply_step"):
            listed.append(Case(name, None, None,
                               notes=[f"ring.supply_per_v is missing or unusable "
                                      f"({params.get('ring', {}).get('supply_per_v')!r}), so the supply step has "
                                      "no sensitivity"]))
    else:
        note = f"{SUPPLY_STEP_V * 1e3:+.0f} mV at {sensitivity:.3f} /V"
        add("supply_step", {"supply_step": supply}, DISTURB_TIME, (target, stepped_hz), note=note)
        add("stop_after_supply_step", {"supply_step": supply,
                                       "reference_stop": {"start_s": stop_s, "length_s": STOP_LENGTH}},
            stop_s + STOP_LENGTH, (target, stepped_hz), stops=((stop_s, STOP_LENGTH),),
            note=f"stop {STOP_AFTER_TRIP * 1e9:.0f} ns after {note}")
    return listed


def register_cases(params):
    """Register writes: a channel pair, refused writes and their flag, and a field written while running."""
    listed = []
    record = _start(params, RECORD_HZ, expect_refused=True)
    target = channel_hz(record["channel"])

    kept = reset_channel()
    # the refused START leaves the ring off, so ENABLE alone follows for a trace
    settings = _start(params, RECORD_HZ, 6e-6, expect_refused=True,
                      writes=[[CONTROL_REGISTER, CONTROL_STOP, RESTART_TIME]])
    settings["channel"] = {"nint": REFUSED_NINT, "frac": kept["frac"]}
    listed.append(Case(f"refused_channel_{REFUSED_NINT}", settings, check_refused_start,
                       notes=[f"NINT {REFUSED_NINT} with FRAC {kept['frac']}"]))

    # stopped, then the integer half of an out-of-range pair, then START
    settings = _start(params, RECORD_HZ, 6e-6, expect_refused=True)
    settings["writes"] = [[CONTROL_REGISTER, CONTROL_STOP, RESTART_TIME],
                          [NINT_REGISTER, 18, RESTART_TIME + WRITE_SPACING],
                          [CONTROL_REGISTER, CONTROL_START, RESTART_TIME + 2 * WRITE_SPACING]]
    listed.append(Case("refused_pair_at_start", settings,
                       functools.partial(check_refused_start, refused_after_s=RESTART_TIME),
                       notes=[f"NINT 18 with FRAC {settings['channel']['frac']}"]))

    # NINT before FRAC, which an order-sensitive check would refuse
    integer = channel_registers(INTEGER_HZ)
    settings = _start(params, RECORD_HZ, RESTART_TIME + START_DURATION, expect_refused=True)
    settings["writes"] = [[CONTROL_REGISTER, CONTROL_STOP, RESTART_TIME],
                          [NINT_REGISTER, integer["nint"], RESTART_TIME + WRITE_SPACING],
                          [FRAC_REGISTER, integer["frac"], RESTART_TIME + 2 * WRITE_SPACING],
                          [GAIN_REGISTER, fit.initial_gain(INTEGER_HZ), RESTART_TIME + 3 * WRITE_SPACING],
                          [CONTROL_REGISTER, CONTROL_START, RESTART_TIME + 4 * WRITE_SPACING]]
    listed.append(Case("nint_written_first", settings, functools.partial(check_channel_pair, target_hz=INTEGER_HZ),
                       notes=["4.0 GHz written NINT first"]))

    # a refused write, a second refused one, an accepted one, then the flag cleared
    settings = dict(record, duration_s=REGISTER_DURATION)
    clear_s = REGISTER_WRITE_TIME + 3 * WRITE_SPACING
    settings["writes"] = [[BAND_REGISTER, 1 << 4, REGISTER_WRITE_TIME],
                          [LMS_REGISTER, 2, REGISTER_WRITE_TIME + WRITE_SPACING],
                          [DTC_TRIM_REGISTER, 0, REGISTER_WRITE_TIME + 2 * WRITE_SPACING],
                          [STATUS_REGISTER, STATUS_REFUSED, clear_s]]
    listed.append(Case("write_after_refused", settings,
                       functools.partial(check_refused_kept, target_hz=target, first_s=REGISTER_WRITE_TIME,
                                         address=BAND_REGISTER, clear_s=clear_s)))

    settings = dict(record, writes=[[LMS_REGISTER, 3, RUNNING_WRITE_TIME]])
    listed.append(Case("lms_written_while_running", settings,
                       functools.partial(check_refused_while_running, target_hz=target,
                                         ideal=ideal_gain(params, target), write_s=RUNNING_WRITE_TIME,
                                         address=LMS_REGISTER),
                       notes=[f"LMS 3 at {RUNNING_WRITE_TIME * 1e6:.0f} us"]))

    settings = _start(params, RECORD_HZ, START_DURATION + REFUSED_AFTER, expect_refused=True,
                      writes=[[BAND_REGISTER, 1 << 4, START_DURATION]])
    listed.append(Case("refused_band_after_lock", settings,
                       functools.partial(check_refused_after_lock, kept_hz=channel_hz(settings["channel"]),
                                         write_time_s=START_DURATION)))
    return listed


def cases(params):
    """Every case that needs no earlier result: cold starts, special channels, failures and a supply step."""
    listed = []
    for frequency_hz in CHANNELS_HZ:
        settings = _start(params, frequency_hz)
        target = channel_hz(settings["channel"])
        listed.append(Case(start_name(frequency_hz), settings,
                           functools.partial(check_cold_start, target_hz=target,
                                             ideal=ideal_gain(params, target))))

    settings = _start(params, INTEGER_HZ)
    listed.append(Case("integer_4000_mhz", settings,
                       functools.partial(check_integer, target_hz=INTEGER_HZ, g_init=settings["g_init"],
                                         sampler_offset_s=INTEGER_SAMPLER_OFFSET),
                       adjust=_sampler_offset(INTEGER_SAMPLER_OFFSET),
                       notes=[f"sampler offset {INTEGER_SAMPLER_OFFSET * 1e12:.1f} ps"]))

    settings = _start(params, INTEGER_HZ)
    settings["channel"]["frac"] = 1
    target = channel_hz(settings["channel"])
    listed.append(Case("fraction_2e-16", settings,
                       functools.partial(check_cold_start, target_hz=target, ideal=ideal_gain(params, target))))

    settings = _start(params, RECORD_HZ)
    listed.append(Case("calibration_out_of_reach", settings,
                       functools.partial(check_calibration_fails, target_hz=channel_hz(settings["channel"])),
                       adjust=_short_lsb, notes=[f"DTC LSB scaled by {SHORT_LSB_SCALE}"]))

    settings = _start(params, RECORD_HZ)
    listed.append(Case("offset_out_of_reach", settings,
                       functools.partial(check_calibration_fails, target_hz=channel_hz(settings["channel"])),
                       adjust=_sampler_offset(FAR_SAMPLER_OFFSET),
                       notes=[f"sampler offset {FAR_SAMPLER_OFFSET * 1e12:.0f} ps"]))

    for offset in OFFSET_STARTS:
        settings = _start(params, OFFSET_START_HZ, OFFSET_DURATION)
        nominal = settings["g_init"]
        settings["g_init"] = min(GAIN_LIMIT, int(round(nominal * (1 + offset))))
        target = channel_hz(settings["channel"])
        listed.append(Case(offset_name(offset), settings,
                           functools.partial(check_calibrated_in_time, target_hz=target,
                                             ideal=ideal_gain(params, target)),
                           notes=[f"{OFFSET_START_HZ / 1e6:.0f} MHz, G_INIT {settings['g_init']} for {nominal}"]))

    listed.append(Case("prop_pump_half_current", _start(params, RECORD_HZ),
                       functools.partial(check_calibration_fails, target_hz=channel_hz(channel_registers(RECORD_HZ)),
                                         failure="trim_rail"),
                       adjust=_half_current, notes=[f"proportional pump currents scaled by {HALF_CURRENT}"]))

    for corner, path in CORNER_PARAMS.items():
        try:
            corner_params = json.loads(path.read_text())
            settings = _start(corner_params, RECORD_HZ)
            target = channel_hz(settings["channel"])
            ideal = ideal_gain(corner_params, target)
        except (OSError, ValueError, KeyError) as failure:
            listed.append(Case(f"start_{corner}", None, None, notes=[f"{path.name} is not usable: {failure}"]))
            continue
        listed.append(Case(f"start_{corner}", settings,
                           functools.partial(check_cold_start, target_hz=target, ideal=ideal),
                           adjust=functools.partial(_replace, corner_params),
                           notes=[f"parameters of {path.name}"]))

    listed += disturbance_cases(params)
    listed += register_cases(params)
    return listed


def stop_start(result, state):
    """A falling reference edge inside the first visit of state in an undisturbed run, or None if unvisited.

    The stop begins at most 1 us into the visit and before its middle, so that short states are still hit.
    """
    columns = _columns(result)
    visits = np.nonzero(columns["state"] == state)[0]
    if visits.size == 0:
        return None
    first = visits[0]
    end = first
    while end + 1 < columns["state"].size and columns["state"][end + 1] == state:
        end += 1
    row = first + min((end - first) // 2, int(STOP_INTO_STATE / REFERENCE_PERIOD))
    # the row is dated by REF_D, which trails REF by the DTC delay, so the stop goes on the REF fall of that cycle
    edge = math.floor(columns["time_s"][row] / REFERENCE_PERIOD) * REFERENCE_PERIOD
    return edge + REFERENCE_PERIOD / 2


def stop_cases(params, undisturbed):
    """A reference stop in each sequencer state, aimed from an undisturbed cold start at the channel of record."""
    columns = _columns(undisturbed)
    band = int(columns["band"][-1])
    # a scale in flight finishes during the stop, so g is then expected at its scaled value
    scaled = np.nonzero(columns["state"] == SCALE)[0]
    scaled_gain = None
    if scaled.size and scaled[-1] + 1 < columns["gain"].size:
        scaled_gain = float(columns["gain"][scaled[-1] + 1])
    listed = []
    for state in STOPPED_STATES:
        name = f"stop_in_{STATE_NAMES[state]}"
        start_s = stop_start(undisturbed, state)
        settings = _start(params, RECORD_HZ)
        target = channel_hz(settings["channel"])
        if start_s is None:
            listed.append(Case(name, None, None, notes=[f"state {STATE_NAMES[state]} not reached without a stop"]))
            continue
        settings["reference_stop"] = {"start_s": start_s, "length_s": STOP_LENGTH}
        settings["duration_s"] = start_s + STOP_LENGTH + RELOCK_LIMIT
        listed.append(Case(name, settings,
                           functools.partial(check_reference_stop, stopped_state=state, start_s=start_s,
                                             length_s=STOP_LENGTH, target_hz=target, band=band,
                                             gain=scaled_gain if state == SCALE else None),
                           notes=[f"stop at {start_s * 1e6:.3f} us for {STOP_LENGTH * 1e6:.0f} us"]))
    return listed
