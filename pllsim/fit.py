import json
import math
from pathlib import Path

import numpy as np

BANDS = 16
CODES = 16
DTC_CODES = 128
TARGET_GAIN = 0.157
# G_INIT is written at design from the typical corner's LSB and is the same at every corner, so the LMS
# must move g over the corner's own LSB (2.7 to 5.5 ps)
G_INIT_LSB = 3.87e-12
GAIN_ONE = 32
GAIN_LIMIT = 4095


class FitError(ValueError):
    pass


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise FitError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise FitError(f"{name} must be {'positive and ' if positive else ''}finite, not {value!r}")
    return number


def _vector(name, values, length=None, positive=False):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise FitError(f"{name} must be a list")
    if length is not None and len(values) != length:
        raise FitError(f"{name} holds {len(values)} values, not {length}")
    return [_number(f"{name}[{i}]", value, positive) for i, value in enumerate(values)]


def parameters(corner, vdd, reference_hz, bias, ring, divider_delay, dtc_delays, pfd, pump_int, pump_prop):
    """The model's parameter dict, checked: every number finite, every array of its length, currents positive.

    Pump currents are magnitudes: up_a is delivered into the filter node while the pump's own UP is high,
    and down_a is drawn from it while its DN is high. leak_a is signed, positive into VINT.
    """
    grid = _vector("ring.vint_v", ring["vint_v"])
    if len(grid) < 2 or any(later <= earlier for earlier, later in zip(grid, grid[1:])):
        raise FitError("ring.vint_v must ascend, two points at least")
    table = ring["frequency_hz"]
    if len(table) != BANDS:
        raise FitError(f"ring.frequency_hz holds {len(table)} bands, not {BANDS}")
    frequencies = [_vector(f"ring.frequency_hz[{band}]", row, len(grid), positive=True) for band, row in enumerate(table)]
    result = {
        "corner": str(corner),
        "vdd_v": _number("vdd_v", vdd, True),
        "reference_hz": _number("reference_hz", reference_hz, True),
        "bias": {"vmid_v": _number("bias.vmid_v", bias["vmid_v"], True),
                 "vpm_v": _number("bias.vpm_v", bias["vpm_v"], True)},
        "ring": {"vint_v": grid, "frequency_hz": frequencies,
                 "kappa_p_per_v": _vector("ring.kappa_p_per_v", ring["kappa_p_per_v"], BANDS)},
        "divider": {"delay_s": _number("divider.delay_s", divider_delay, True)},
        "dtc": {"delay_s": _vector("dtc.delay_s", dtc_delays, DTC_CODES, positive=True)},
        "pfd": {"reset_delay_s": _number("pfd.reset_delay_s", pfd["reset_delay_s"], True),
                "sampler_offset_s": _number("pfd.sampler_offset_s", pfd["sampler_offset_s"]),
                "watchdog_s": _number("pfd.watchdog_s", pfd["watchdog_s"], True),
                "prop_limit_s": _number("pfd.prop_limit_s", pfd.get("prop_limit_s"), True)},
        "pump_int": {"up_a": _vector("pump_int.up_a", pump_int["up_a"], CODES, positive=True),
                     "down_a": _vector("pump_int.down_a", pump_int["down_a"], CODES, positive=True),
                     "ci_f": _number("pump_int.ci_f", pump_int["ci_f"], True),
                     "leak_a": _number("pump_int.leak_a", pump_int["leak_a"])},
        "pump_prop": {"up_a": _vector("pump_prop.up_a", pump_prop["up_a"], CODES, positive=True),
                      "down_a": _vector("pump_prop.down_a", pump_prop["down_a"], CODES, positive=True),
                      "rp_ohm": _number("pump_prop.rp_ohm", pump_prop["rp_ohm"], True),
                      "cp_f": _number("pump_prop.cp_f", pump_prop["cp_f"], True)},
    }
    if "supply_per_v" in ring:
        result["ring"]["supply_per_v"] = _number("ring.supply_per_v", ring["supply_per_v"])
    if any(later <= earlier for earlier, later in zip(result["dtc"]["delay_s"], result["dtc"]["delay_s"][1:])):
        raise FitError("dtc.delay_s does not rise with the code")
    return result


def initial_gain(frequency_hz):
    """G_INIT in register units (5 fractional bits) at a channel, 1 / (fout G_INIT_LSB)."""
    if not frequency_hz > 0:
        raise FitError(f"no G_INIT for a channel of {frequency_hz} Hz")
    return min(GAIN_LIMIT, int(round(GAIN_ONE / (frequency_hz * G_INIT_LSB))))



def pulse_currents(late_c, early_c, offset_s, reset_delay_s):
    """A pump's UP and DN currents that give the charges of one PFD-driven cycle with FB late and early by offset_s.

    The pump's own UP runs for the reset delay when FB is late and for offset plus reset delay when FB is
    early, and its DN the other way round, as the model's PFD has them, so the pair reproduces both charges.
    """
    late, early = _number("late charge", late_c), _number("early charge", early_c)
    offset, reset = _number("offset", offset_s, True), _number("reset delay", reset_delay_s, True)
    span = offset * (offset + 2 * reset)
    up = (-reset * late + (offset + reset) * early) / span
    down = (-(offset + reset) * late + reset * early) / span
    if not (up > 0 and down > 0):
        raise FitError(f"charges of {late:.4g} C late and {early:.4g} C early give no positive pump currents")
    return up, down


def scaled_pump(pump, code, up_a, down_a):
    """The pump's tables scaled at every code by the ratio of the given currents to its own at one code."""
    up_ratio = _number("up current", up_a, True) / pump["up_a"][code]
    down_ratio = _number("down current", down_a, True) / pump["down_a"][code]
    return {**pump, "up_a": [current * up_ratio for current in pump["up_a"]],
            "down_a": [current * down_ratio for current in pump["down_a"]]}

def write(path, params):
    Path(path).write_text(json.dumps(params, indent=1) + "\n")


# operating point of the loop, as the sequencer would set it

def frequency_at(params, band, vint):
    """Ring frequency at VPROP = VPM, linear between grid points and flat beyond them, as the model has it."""
    grid = params["ring"]["vint_v"]
    return float(np.interp(vint, grid, params["ring"]["frequency_hz"][band]))


def choose_band(params, target_hz):
    """Binary search for the highest band at or below the target at VMID, then the nearer of it and the next."""
    vmid = params["bias"]["vmid_v"]
    low, high = 0, BANDS - 1
    while low < high:
        band = (low + high + 1) // 2
        if frequency_at(params, band, vmid) <= target_hz:
            low = band
        else:
            high = band - 1
    candidates = {low, min(low + 1, BANDS - 1)}
    return min(sorted(candidates), key=lambda band: abs(frequency_at(params, band, vmid) - target_hz))


def lock_vint(params, band, target_hz):
    """VINT at which the band runs at the target, on the model's piecewise-linear curve."""
    grid = params["ring"]["vint_v"]
    row = params["ring"]["frequency_hz"][band]
    for i in range(len(grid) - 1):
        low, high = sorted((row[i], row[i + 1]))
        if low <= target_hz <= high and row[i] != row[i + 1]:
            return grid[i] + (target_hz - row[i]) / (row[i + 1] - row[i]) * (grid[i + 1] - grid[i])
    raise FitError(f"band {band} does not reach {target_hz / 1e9:.4f} GHz over VINT "
                   f"{grid[0]:.3f} to {grid[-1]:.3f} V")


def kappa_i(params, band, vint):
    """-(df/dVINT)/f at vint, from the grid segment that holds it, as the model takes it.

    A point on a grid point takes the segment below it, and the curve is flat beyond the ends.
    """
    grid = params["ring"]["vint_v"]
    row = params["ring"]["frequency_hz"][band]
    if not grid[0] < vint < grid[-1]:
        return 0.0
    i = int(np.searchsorted(grid, vint)) - 1
    slope = (row[i + 1] - row[i]) / (grid[i + 1] - grid[i])
    return -slope / frequency_at(params, band, vint)


def proportional_gain(params, band, trim):
    """K = Ip Rp |kappa_p| at a TRIM code, with Ip the mean of the UP and DN currents."""
    pump = params["pump_prop"]
    current = (pump["up_a"][trim] + pump["down_a"][trim]) / 2
    return current * pump["rp_ohm"] * abs(params["ring"]["kappa_p_per_v"][band])


def choose_trim(params, band, target=TARGET_GAIN):
    return min(range(CODES), key=lambda trim: abs(proportional_gain(params, band, trim) - target))


def choose_bal(params):
    pump = params["pump_int"]
    return min(range(CODES), key=lambda bal: abs(pump["up_a"][bal] - pump["down_a"][bal]))


def loop_gains(params, target_hz):
    """Band, lock VINT, codes and the gains of the linear loop at a channel after calibration."""
    band = choose_band(params, target_hz)
    vint = lock_vint(params, band, target_hz)
    trim = choose_trim(params, band)
    bal = choose_bal(params)
    pump_int, pump_prop = params["pump_int"], params["pump_prop"]
    return {"band": band, "vint_v": vint, "trim": trim, "bal": bal,
            "ip_a": (pump_prop["up_a"][trim] + pump_prop["down_a"][trim]) / 2,
            "ii_a": (pump_int["up_a"][bal] + pump_int["down_a"][bal]) / 2,
            "rp_ohm": pump_prop["rp_ohm"], "cp_f": pump_prop["cp_f"], "ci_f": pump_int["ci_f"],
            "kappa_p_per_v": abs(params["ring"]["kappa_p_per_v"][band]),
            "kappa_i_per_v": kappa_i(params, band, vint),
            "k": proportional_gain(params, band, trim),
            "reference_hz": params["reference_hz"]}
