import copy
import functools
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
STATE_NAMES = {IDLE: "idle", BAND_COUNT: "band_count", LOCKING: "locking", GAIN_COUNT: "gain_count",
               GAIN_TRIM: "gain_trim", CALIBRATE: "calibrate", SCALE: "scale", LOCKED: "locked", HOLD: "hold",
               MANUAL: "manual"}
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


def check_calibration_fails(result, target_hz):
    """A calibration that cannot reach its gain: a saturation or stall flag, and the loop still locked."""
    columns = _columns(result)
    misses = []
    raised = [name for name in ("gain_saturated", "bal_saturated", "cal_stalled") if np.any(columns[name])]
    if not raised:
        misses.append("no saturation or stall flag raised")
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
        move = worst_hold(gap_periods(result), held_hz, judged_from)
        if abs(move) > HOLD_TOLERANCE:
            misses.append(f"an output period moved {100 * move:+.2f} % from {held_hz / 1e9:.6f} GHz while held")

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


def check_refused(result, kept_hz):
    """A refused channel write: the flag raised, and the loop locked on the channel it had."""
    columns = _columns(result)
    misses = []
    if not _event_times(result, "reg_refused", 1) and not np.any(columns["reg_refused"]):
        misses.append("the write was not refused")
    rows = _settled(columns, misses)
    if rows is not None:
        misses.append(_frequency_miss(columns, rows, kept_hz))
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

    sensitivity = supply_sensitivity(params)
    if sensitivity is None:
        listed.append(Case("supply_step", None, None,
                           notes=[f"ring.supply_per_v is missing or unusable ({params.get('ring', {}).get('supply_per_v')!r}), "
                                  "so the supply step has no sensitivity"]))
    else:
        supply = {"time_s": SUPPLY_TIME, "step_v": SUPPLY_STEP_V, "sensitivity_per_v": sensitivity}
        settings = _start(params, RECORD_HZ, SUPPLY_TIME + SUPPLY_AFTER, supply_step=supply)
        listed.append(Case("supply_step", settings,
                           functools.partial(check_supply_step, target_hz=channel_hz(settings["channel"]),
                                             step_time_s=SUPPLY_TIME),
                           notes=[f"{SUPPLY_STEP_V * 1e3:+.0f} mV at {sensitivity:.3f} /V"]))

    kept = reset_channel()
    settings = _start(params, RECORD_HZ, expect_refused=True)
    settings["channel"] = {"nint": REFUSED_NINT, "frac": kept["frac"]}
    listed.append(Case(f"refused_nint_{REFUSED_NINT}", settings,
                       functools.partial(check_refused, kept_hz=channel_hz(kept))))

    settings = _start(params, RECORD_HZ, START_DURATION + REFUSED_AFTER, expect_refused=True,
                      writes=[[BAND_REGISTER, 1 << 4, START_DURATION]])
    listed.append(Case("refused_band_after_lock", settings,
                       functools.partial(check_refused_after_lock, kept_hz=channel_hz(settings["channel"]),
                                         write_time_s=START_DURATION)))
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
