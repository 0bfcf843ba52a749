from pathlib import Path


class MeasurementError(ValueError):
    pass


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
        times.append(row[0])
        for column, value in zip(columns, row[1::2]):
            column.append(value)
    if len(times) < 2:
        raise MeasurementError(f"{path} holds fewer than two samples")
    return times, columns
