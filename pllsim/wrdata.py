import math
from pathlib import Path

import numpy as np

from pllsim.errors import MeasurementError


def read_columns(path, count):
    """Time and `count` signals from an ngspice wrdata file, which writes a time column before each signal."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    times = []
    columns = [[] for _ in range(count)]
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * count:
            raise MeasurementError(f"{path}:{number} has {len(fields)} fields, not {2 * count}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path}:{number} is not numeric") from None
        if not all(map(math.isfinite, row)):
            raise MeasurementError(f"{path}:{number} holds a value that is not finite")
        if any(time != row[0] for time in row[2::2]):
            raise MeasurementError(f"{path}:{number} has signals on different time points")
        times.append(row[0])
        for column, value in zip(columns, row[1::2]):
            column.append(value)
    if len(times) < 2:
        raise MeasurementError(f"{path} holds fewer than two samples")
    check_times(times)
    return times, columns


def read_table(path):
    """Vectors by name of an ngspice wrdata file written with wr_singlescale and wr_vecnames set.

    The first line names the columns (time first), and every other line holds one number a column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds fewer than two samples")
    names = [name.lower() for name in lines[0]]
    if names[0] != "time" or len(set(names)) != len(names):
        raise MeasurementError(f"{path} does not start with a header of unique names led by time")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path} holds a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path} has rows whose length differs from its header")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise MeasurementError(f"{path} has a time column that does not rise")
    return {name: rows[:, column] for column, name in enumerate(names)}


def read_raw_start(path):
    """Every vector of a binary ngspice raw file of real data at its first point."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} does not exist")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields = {line.split(":", 1)[0].strip().lower(): line.split(":", 1)[1].strip() for line in header if ":" in line}
    if fields.get("flags", "").lower() != "real":
        raise MeasurementError(f"{path} does not hold real data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
        first = header.index("Variables:") + 1
    except (KeyError, ValueError):
        raise MeasurementError(f"{path} has no variable count, point count or variable list") from None
    names = [line.split()[1].lower() for line in header[first:first + count]]
    if len(names) != count or names[:1] != ["time"] or points < 1:
        raise MeasurementError(f"{path} lists {len(names)} of {count} variables, led by {names[:1]}")
    start = marker + len(b"Binary:\n")
    if len(data) < start + 8 * count * points:
        raise MeasurementError(f"{path} is shorter than its {points} points")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=start)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path} holds a value at its first point that is not finite")
    return dict(zip(names, values.tolist()))


def read_signals(path, names):
    """Time and the named signals, in the order that the wrdata line named them."""
    times, columns = read_columns(path, len(names))
    return times, dict(zip(names, columns))


def check_times(times):
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasurementError("time runs backwards in the record")


def check_signal(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise MeasurementError("times and values must be of equal length, two samples at least")
    if not all(map(math.isfinite, times)) or not all(map(math.isfinite, values)):
        raise MeasurementError("the record holds a value that is not finite")
    check_times(times)


def crossings(times, values, threshold, rising=True, hysteresis=0.0):
    """Times where the signal crosses threshold in one direction, by linear interpolation.

    With hysteresis, a crossing counts only after the signal has been at least that far on the other
    side, so that a slow or noisy crossing is one edge. A signal that never crosses raises.
    """
    found = _crossings(times, values, threshold, rising, hysteresis)
    if not found:
        direction = "rises" if rising else "falls"
        raise MeasurementError(f"the signal never {direction} through {threshold:.4g} V")
    return found


def transitions(times, values, threshold):
    """Times where the signal crosses threshold either way, sorted. A signal that never crosses raises."""
    found = sorted(_crossings(times, values, threshold, True, 0.0) + _crossings(times, values, threshold, False, 0.0))
    if not found:
        raise MeasurementError(f"the signal never crosses {threshold:.4g} V")
    return found


def _crossings(times, values, threshold, rising, hysteresis):
    check_signal(times, values)
    if hysteresis < 0:
        raise MeasurementError("hysteresis must not be negative")
    sign = 1.0 if rising else -1.0
    level = sign * threshold
    signal = [sign * value for value in values]
    armed = signal[0] < level - hysteresis or hysteresis == 0
    found = []
    for i in range(1, len(signal)):
        before, after = signal[i - 1], signal[i]
        if after < level - hysteresis:
            armed = True
        if armed and before < level <= after:
            found.append(times[i - 1] + (level - before) / (after - before) * (times[i] - times[i - 1]))
            armed = hysteresis == 0
    return found


def level_at(times, values, when, low, high):
    """1 or 0 for the logic level at a time, None where the signal lies between low and high."""
    check_signal(times, values)
    if not times[0] <= when <= times[-1]:
        raise MeasurementError(f"{when:.4g} s lies outside the record")
    k = next(k for k in range(1, len(times)) if times[k] >= when)
    span = times[k] - times[k - 1]
    value = values[k] if span == 0 else values[k - 1] + (values[k] - values[k - 1]) * (when - times[k - 1]) / span
    return 1 if value >= high else 0 if value <= low else None
