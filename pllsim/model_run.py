import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
BLOCKS = ["model_params.sv", "bias_model.sv", "dtc_model.sv", "pfd_model.sv", "pump_int_model.sv",
          "pump_prop_model.sv", "ring_model.sv", "divider_model.sv", "pll_model.sv"]
STANDIN = [MODEL / "tb" / "pll_logic_standin.sv", RTL / "mash1.sv", RTL / "dtc_code.sv"]

TRACE_COLUMNS = ["time_s", "error_s", "frequency_hz", "vint_v", "vprop_v", "gain", "bal", "trim", "band", "state",
                 "flags"]
FLAGS = ["locked", "ref_lost", "cal_done", "cal_stalled", "gain_saturated", "bal_saturated", "reg_refused"]

# register map of pll_logic
REGISTER = {"control": 0, "nint": 1, "frac": 2, "gain": 3, "band": 6, "trim": 7, "bal": 8, "manual": 10}
CONTROL_ENABLE = 0x1
CONTROL_START = 0x2
CONTROL_MANUAL = 0x4
# closed loop with the output gate open: prop_enable and out_enable, no hold, preset or arm
MANUAL_CLOSED_LOOP = 0x30
MANUAL_ARM = 0x1

# parameter file schema, with the length of every array
SCALARS = ["vdd_v", "reference_hz", "bias.vmid_v", "bias.vpm_v", "divider.delay_s", "pfd.reset_delay_s",
           "pfd.sampler_offset_s", "pfd.watchdog_s", "pfd.prop_limit_s", "pump_int.ci_f", "pump_int.leak_a",
           "pump_prop.rp_ohm", "pump_prop.cp_f"]
ARRAYS = {"ring.kappa_p_per_v": 16, "dtc.delay_s": 128, "pump_int.up_a": 16, "pump_int.down_a": 16,
          "pump_prop.up_a": 16, "pump_prop.down_a": 16}
POSITIVE = ["reference_hz", "vdd_v", "divider.delay_s", "pfd.reset_delay_s", "pfd.watchdog_s", "pfd.prop_limit_s",
            "pump_int.ci_f", "pump_prop.rp_ohm", "pump_prop.cp_f", "dtc.delay_s"]
# down_a is the current a pump draws from its node while its own DN is high
CURRENTS = ["pump_int.up_a", "pump_int.down_a", "pump_prop.up_a", "pump_prop.down_a"]
# the proportional pump's charge against pulse width, from the model bench's PFD-driven runs, where it has them
PULSE_TABLE = ("pump_prop.pulse_width_s", "pump_prop.pulse_charge_c")
PULSE_POINTS = 32


class ModelError(RuntimeError):
    pass


@dataclass
class Result:
    time_s: np.ndarray
    error_s: np.ndarray
    frequency_hz: np.ndarray
    vint_v: np.ndarray
    vprop_v: np.ndarray
    gain: np.ndarray
    bal: np.ndarray
    trim: np.ndarray
    band: np.ndarray
    state: np.ndarray
    flags: dict
    events: list
    assertions: int
    assertion_lines: list
    end_s: float
    lock_time_s: float = math.nan
    cal_done_time_s: float = math.nan
    ref_lost_time_s: float = math.nan
    return_time_s: float = math.nan
    relock_time_s: float = math.nan
    log: str = field(default="", repr=False)
    output_periods: tuple = field(default_factory=lambda: (np.empty(0),) * 3, repr=False)

    def event_times(self, name, value):
        return [time for event, level, time in self.events if event == name and level == value]


def _lookup(params, dotted):
    node = params
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            raise ModelError(f"parameter {dotted} is missing")
        node = node[part]
    return node


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"parameter {name} is not finite")
    return number


def flatten(params):
    """Checked parameters as key -> list of floats, in the order of the model's parameter file."""
    flat = {}
    for name in SCALARS:
        flat[name] = [_number(_lookup(params, name), name)]
    for name, length in ARRAYS.items():
        values = _lookup(params, name)
        if not isinstance(values, (list, tuple)) or len(values) != length:
            raise ModelError(f"parameter {name} must hold {length} values")
        flat[name] = [_number(value, f"{name}[{i}]") for i, value in enumerate(values)]

    grid = _lookup(params, "ring.vint_v")
    table = _lookup(params, "ring.frequency_hz")
    if not isinstance(grid, (list, tuple)) or not 2 <= len(grid) <= 64:
        raise ModelError("parameter ring.vint_v must hold 2 to 64 values")
    grid = [_number(value, "ring.vint_v") for value in grid]
    if any(b <= a for a, b in zip(grid, grid[1:])):
        raise ModelError("parameter ring.vint_v must ascend")
    if not isinstance(table, (list, tuple)) or len(table) != 16:
        raise ModelError("parameter ring.frequency_hz must hold 16 bands")
    flat["ring.vint_v"] = grid
    rows = []
    for band, row in enumerate(table):
        if not isinstance(row, (list, tuple)) or len(row) != len(grid):
            raise ModelError(f"parameter ring.frequency_hz[{band}] must hold one value a grid point")
        rows += [_number(value, f"ring.frequency_hz[{band}]") for value in row]
    if any(value <= 0 for value in rows):
        raise ModelError("parameter ring.frequency_hz holds a value that is not positive")
    flat["ring.frequency_hz"] = rows

    for name in POSITIVE:
        if any(value <= 0 for value in flat[name]):
            raise ModelError(f"parameter {name} holds a value that is not positive")
    for name in CURRENTS:
        if any(value < 0 for value in flat[name]):
            raise ModelError(f"parameter {name} holds a negative current")
    flat.update(pulse_table(params))
    return flat


def pulse_table(params):
    """The proportional pump's charge table and the TRIM code it was measured at, or nothing where the
    parameters hold none."""
    pump = params.get("pump_prop", {})
    given = [key.split(".")[1] in pump for key in PULSE_TABLE]
    if not any(given) and "pulse_trim" not in pump:
        return {}
    if not all(given) or "pulse_trim" not in pump:
        raise ModelError("the proportional pump's pulse table needs its widths, charges and TRIM code")
    widths, charges = (pump[key.split(".")[1]] for key in PULSE_TABLE)
    if not isinstance(widths, (list, tuple)) or not isinstance(charges, (list, tuple)) or \
            not 2 <= len(widths) <= PULSE_POINTS or len(charges) != len(widths):
        raise ModelError(f"the pulse table must hold 2 to {PULSE_POINTS} widths with one charge each")
    widths = [_number(value, "pump_prop.pulse_width_s") for value in widths]
    charges = [_number(value, "pump_prop.pulse_charge_c") for value in charges]
    if any(later <= earlier for earlier, later in zip(widths, widths[1:])):
        raise ModelError("parameter pump_prop.pulse_width_s must ascend")
    trim = _number(pump["pulse_trim"], "pump_prop.pulse_trim")
    if trim != int(trim) or not 0 <= trim < 16:
        raise ModelError(f"parameter pump_prop.pulse_trim of {trim} is not a TRIM code")
    return {PULSE_TABLE[0]: widths, PULSE_TABLE[1]: charges, "pump_prop.pulse_trim": [trim]}


def case_values(params, case):
    """Case settings in the model's parameter file, plus the start voltages of the two filter nodes."""
    values = {}
    duration = case.get("duration_s")
    if duration is None or not _number(duration, "duration_s") > 0:
        raise ModelError("case needs a positive duration_s")
    values["case.duration_s"] = float(duration)
    for key in ("trace_start_s", "reset_release_s", "phase_step_s", "phase_step_time_s"):
        if key in case:
            values[f"case.{key}"] = _number(case[key], key)
    if "phase_step_s" in case and "phase_step_time_s" not in case:
        raise ModelError("case gives phase_step_s without phase_step_time_s")
    if "reference_hz" in case:
        values["reference_hz"] = _number(case["reference_hz"], "reference_hz")
    if modulation := case.get("modulation"):
        values["case.modulation_amplitude_s"] = _number(modulation["amplitude_s"], "modulation amplitude_s")
        values["case.modulation_frequency_hz"] = _number(modulation["frequency_hz"], "modulation frequency_hz")
    if stop := case.get("reference_stop"):
        values["case.stop_start_s"] = _number(stop["start_s"], "reference_stop start_s")
        values["case.stop_length_s"] = _number(stop["length_s"], "reference_stop length_s")
        if "second_start_s" in stop:
            values["case.second_stop_start_s"] = _number(stop["second_start_s"], "reference_stop second_start_s")
            values["case.second_stop_length_s"] = _number(stop["second_length_s"], "reference_stop second_length_s")
    if supply := case.get("supply_step"):
        values["case.supply_time_s"] = _number(supply["time_s"], "supply_step time_s")
        values["case.supply_step_v"] = _number(supply["step_v"], "supply_step step_v")
        values["case.supply_sensitivity_per_v"] = _number(supply["sensitivity_per_v"], "supply_step sensitivity_per_v")

    # a manual start also places the filter nodes when their presets first let go, as the transistor deck
    # starts from its operating point
    values["pump_int.start_v"] = _number(_lookup(params, "bias.vmid_v"), "bias.vmid_v")
    values["pump_prop.start_v"] = _number(_lookup(params, "bias.vpm_v"), "bias.vpm_v")
    if manual := case.get("manual"):
        values["pump_int.start_v"] = values["pump_int.release_v"] = _number(manual["vint"], "manual vint")
        values["pump_prop.start_v"] = values["pump_prop.release_v"] = _number(manual["vprop"], "manual vprop")
    return values


def register_writes(case):
    """Register writes as (address, data, earliest time): channel, G_INIT, manual codes, then control."""
    channel = case.get("channel")
    if not channel or "nint" not in channel or "frac" not in channel:
        raise ModelError("case needs a channel with nint and frac")
    nint, frac = int(channel["nint"]), int(channel["frac"])
    if not 0 <= nint < 32 or not 0 <= frac < 1 << 16:
        raise ModelError(f"channel nint {nint} frac {frac} does not fit its registers")
    if "g_init" not in case:
        raise ModelError("case needs g_init")
    gain = int(case["g_init"])
    if not 0 <= gain < 1 << 12:
        raise ModelError(f"g_init {gain} does not fit 12 bits")

    # the fraction goes first, because each channel write is checked against the other half
    writes = [(REGISTER["frac"], frac), (REGISTER["nint"], nint)]
    if manual := case.get("manual"):
        codes = {key: int(manual[key]) for key in ("band", "trim", "bal")}
        if not all(0 <= code < 16 for code in codes.values()):
            raise ModelError(f"manual codes {codes} must lie in 0..15")
        manual_gain = int(manual.get("g", gain))
        if not 0 <= manual_gain < 1 << 12:
            raise ModelError(f"manual g {manual_gain} does not fit 12 bits")
        writes += [(REGISTER["gain"], manual_gain)]
        writes += [(REGISTER[key], code) for key, code in codes.items()]
        writes += [(REGISTER["manual"], MANUAL_CLOSED_LOOP), (REGISTER["control"], CONTROL_MANUAL | CONTROL_ENABLE)]
        if "arm_time_s" in manual:
            writes.append((REGISTER["manual"], MANUAL_CLOSED_LOOP | MANUAL_ARM,
                           _number(manual["arm_time_s"], "manual arm_time_s")))
    else:
        writes += [(REGISTER["gain"], gain), (REGISTER["control"], CONTROL_START | CONTROL_ENABLE)]
    for write in case.get("writes", []):
        if len(write) != 3:
            raise ModelError(f"write {write} is not (address, data, time_s)")
        address, data, time = int(write[0]), int(write[1]), _number(write[2], "write time_s")
        if not 0 <= address < 16 or not 0 <= data < 1 << 16:
            raise ModelError(f"write {write} does not fit the register port")
        writes.append((address, data, time))
    return [write if len(write) == 3 else (*write, 0.0) for write in writes]


def write_parameter_file(path, params, case):
    flat = flatten(params)
    for key, value in case_values(params, case).items():
        flat[key] = [value]
    lines = [f"{key} {len(values)} " + " ".join(f"{value:.12e}" for value in values) for key, values in flat.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def _compile(folder, sources, output, defines=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    missing = [str(source) for source in sources if not Path(source).is_file()]
    if missing:
        raise ModelError(f"model sources missing: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-s", "pll_model", "-o", str(output)]
    command += [f"-D{name}={value}" for name, value in (defines or {}).items()]
    command += [str(source) for source in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not Path(output).is_file():
        raise ModelError(f"iverilog failed on the model:\n{done.stdout}{done.stderr}")
    return Path(output).resolve()


def logic_sources():
    """pll_logic and every module it uses: every source in the rtl folder."""
    if not (RTL / "pll_logic.sv").is_file():
        raise ModelError(f"{RTL / 'pll_logic.sv'} does not exist")
    return sorted(RTL.glob("*.sv"))


def build(folder):
    """Compile pll_model around pll_logic once and return the .vvp path."""
    sources = [MODEL / name for name in BLOCKS] + logic_sources()
    return _compile(folder, sources, Path(folder) / "pll_model.vvp")


def build_standin(folder, nint=16, frac=0, gain=2048, band=11, trim=8, bal=8, ratio_shift=0):
    """Compile pll_model around the fixed-code logic stand-in of model/tb, for the model's own tests."""
    settings = {"NINT": nint, "FRAC": frac, "GAIN": gain, "BAND": band, "TRIM": trim, "BAL": bal,
                "RATIO_SHIFT": ratio_shift}
    name = "pll_standin_" + "_".join(str(int(value)) for value in settings.values()) + ".vvp"
    defines = {"MODEL_STANDIN_" + key: int(value) for key, value in settings.items()}
    return _compile(folder, [MODEL / name for name in BLOCKS] + STANDIN, Path(folder) / name, defines)


def _parse_flags(word):
    if len(word) != len(FLAGS) or set(word) - {"0", "1"}:
        raise ValueError(word)
    return [int(bit) for bit in word]


def read_trace(path):
    """Per-cycle columns of a model trace, checked: header, column count, numbers, finite, rising time."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != TRACE_COLUMNS:
        raise ModelError(f"{path} does not start with the trace header")
    rows = []
    flags = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(TRACE_COLUMNS):
            raise ModelError(f"{path} line {number} has {len(words)} columns, not {len(TRACE_COLUMNS)}")
        try:
            rows.append([float(word) for word in words[:-1]])
            flags.append(_parse_flags(words[-1]))
        except ValueError:
            raise ModelError(f"{path} line {number} is not a trace row") from None
    if not rows:
        raise ModelError(f"{path} holds no reference cycle")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ModelError(f"{path} has a time column that does not rise")
    columns = {name: table[:, i] for i, name in enumerate(TRACE_COLUMNS[:-1])}
    for name in ("gain", "bal", "trim", "band", "state"):
        columns[name] = columns[name].astype(int)
    flag_table = np.array(flags, dtype=int)
    columns["flags"] = {name: flag_table[:, i] for i, name in enumerate(FLAGS)}
    return columns


def lock_state(time_s, error_s, before_s, cycles):
    """Static error and drift a cycle of a locked run over its last cycles rows before before_s.

    The drift is the change between the means of the two halves, over half the rows. With each half a whole
    number of the modulator's cycles, the DTC's rounding pattern leaves both means alike.
    """
    time_s, error_s = np.asarray(time_s, dtype=float), np.asarray(error_s, dtype=float)
    if cycles < 2 or cycles % 2:
        raise ModelError(f"a lock check needs an even number of cycles, not {cycles}")
    rows = np.nonzero(time_s < before_s)[0][-cycles:]
    if rows.size < cycles:
        raise ModelError(f"the trace holds {rows.size} rows before {before_s:.4e} s, not {cycles}")
    errors = error_s[rows]
    if not np.all(np.isfinite(errors)):
        raise ModelError("an error before the step is not finite")
    half = cycles // 2
    return float(np.mean(errors)), float((np.mean(errors[half:]) - np.mean(errors[:half])) / half)


def step_response(stepped, unstepped, step_time_s, cycles):
    """Errors of the stepped run less those of the same run without the step, for cycles rows from the first
    REF_D edge at or after step_time_s.

    The two runs must agree row for row before the step to 1 fs, since they differ only in the step.
    """
    before = int(np.count_nonzero(stepped.time_s < step_time_s))
    if int(np.count_nonzero(unstepped.time_s < step_time_s)) != before:
        raise ModelError("the runs with and without the step hold different rows before it")
    if before == 0:
        raise ModelError(f"the trace holds no row before the step at {step_time_s:.4e} s")
    if stepped.error_s.size < before + cycles or unstepped.error_s.size < before + cycles:
        raise ModelError(f"a run holds fewer than {cycles} rows after the step")
    if np.max(np.abs(stepped.error_s[:before] - unstepped.error_s[:before])) > 1e-15:
        raise ModelError("the runs with and without the step differ before it")
    return stepped.error_s[before:before + cycles] - unstepped.error_s[before:before + cycles]


def read_log(text, duration_s):
    """Events, assertion lines and the end time from the model's standard output."""
    events = []
    assertion_lines = []
    end_s = None
    counted = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "assertion":
            assertion_lines.append(line)
        elif words[0] == "event" and len(words) == 4:
            try:
                events.append((words[1], int(words[2]), float(words[3])))
            except ValueError:
                raise ModelError(f"model printed a garbled event line: {line}") from None
        elif words[0] == "done" and len(words) == 4:
            end_s, counted = float(words[1]), int(words[3])
        elif words[0] in ("error", "ERROR:", "FATAL:") or "fatal" in line.lower():
            raise ModelError(f"model reported: {line}")
    if end_s is None:
        raise ModelError("model ended without its done line")
    if end_s < duration_s * (1 - 1e-9):
        raise ModelError(f"model ended at {end_s:.4e} s, before {duration_s:.4e} s")
    if counted != len(assertion_lines):
        raise ModelError(f"model counted {counted} assertions but printed {len(assertion_lines)}")
    return events, assertion_lines, end_s


def read_periods(text):
    """Slot start, shortest and longest output period of each output_periods line that output_period_monitor
    prints over a reference stop; empty arrays when there is none."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "output_periods":
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ModelError(f"model printed a garbled output period line: {line}") from None
        if len(values) != 3 or not all(math.isfinite(value) for value in values):
            raise ModelError(f"model printed a garbled output period line: {line}")
        rows.append(values)
    table = np.array(rows, dtype=float).reshape(-1, 3)
    return table[:, 0], table[:, 1], table[:, 2]


def _first(events, name, value, after=-math.inf):
    times = [time for event, level, time in events if event == name and level == value and time > after]
    return times[0] if times else math.nan


def run(folder, params: dict, case: dict, vvp=None, minutes=10) -> Result:
    """Run the model for one case and return its trace, events and assertion count.

    case holds channel {nint, frac}, g_init (register value, 5 fractional bits) and duration_s, and may hold
    trace_start_s, reference_hz, phase_step_s with phase_step_time_s, modulation {amplitude_s, frequency_hz},
    reference_stop {start_s, length_s, and second_start_s with second_length_s for a second stop}, supply_step {time_s, step_v, sensitivity_per_v} (a step of
    sensitivity_per_v * step_v in the relative ring frequency), manual {band, vint, vprop, trim, bal, g,
    arm_time_s} for a start with the sequencer bypassed, and expect_assertions or expect_refused for a run
    that must not fail on those.
    """
    # vvp runs inside the folder, so every path handed to it must be absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vvp = Path(vvp).resolve() if vvp else folder / "pll_model.vvp"
    if not vvp.is_file():
        vvp = build(folder)
    parameter_file = folder / "model_params.txt"
    writes_file = folder / "model_writes.txt"
    trace_file = folder / "model_trace.txt"
    log_file = folder / "model.log"
    write_parameter_file(parameter_file, params, case)
    writes_file.write_text("".join(f"{address} {data} {time:.9e}\n" for address, data, time in register_writes(case)))
    trace_file.unlink(missing_ok=True)

    command = ["vvp", "-n", str(vvp), f"+params={parameter_file}", f"+writes={writes_file}", f"+trace={trace_file}"]
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise ModelError(f"model had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log_file.write_text(text)
    if done.returncode != 0:
        reported = [line for line in text.splitlines() if line.split()[:1] in (["error"], ["ERROR:"], ["FATAL:"])]
        raise ModelError(f"vvp exited with {done.returncode} ({reported[0] if reported else 'no message'}); "
                         f"see {log_file}")
    events, assertion_lines, end_s = read_log(text, float(case["duration_s"]))
    if assertion_lines and not case.get("expect_assertions", False):
        raise ModelError(f"model printed {len(assertion_lines)} assertions, first: {assertion_lines[0]}")
    refused = [time for name, level, time in events if name == "reg_refused" and level == 1]
    if refused and not case.get("expect_refused", False):
        raise ModelError(f"pll_logic refused a register write at {refused[0]:.4e} s")
    trace = read_trace(trace_file)
    periods = read_periods(text)

    lost = _first(events, "ref_lost", 1)
    returned = _first(events, "ref_lost", 0, after=lost) if math.isfinite(lost) else math.nan
    return Result(**trace, events=events, assertions=len(assertion_lines), assertion_lines=assertion_lines,
                  end_s=end_s, lock_time_s=_first(events, "locked", 1), cal_done_time_s=_first(events, "cal_done", 1),
                  ref_lost_time_s=lost, return_time_s=returned,
                  relock_time_s=_first(events, "locked", 1, after=returned) if math.isfinite(returned) else math.nan,
                  log=text, output_periods=periods)
