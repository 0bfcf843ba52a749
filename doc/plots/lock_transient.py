# lock_transient.png was made from phase_error.csv of the lock bench at typical in the clean-clone CI run of 58e5f9f (2026-12-22, transistors and model)
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HEADER = ["cycle", "time_ns", "transistor_ps", "model_ps"]


class PlotError(RuntimeError):
    pass


def read_phase_error(path):
    """Columns of the lock bench's phase_error.csv as lists of floats, cycles counting up."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} does not exist")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or [name.strip() for name in rows[0]] != HEADER:
        raise PlotError(f"{path} does not start with the header {','.join(HEADER)}")
    if len(rows) < 3:
        raise PlotError(f"{path} holds fewer than two cycles")
    columns = {name: [] for name in HEADER}
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != len(HEADER):
            raise PlotError(f"{path} line {line} has {len(row)} fields, not {len(HEADER)}")
        for name, text in zip(HEADER, row):
            try:
                value = float(text)
            except ValueError:
                raise PlotError(f"{path} line {line}: {name} is {text!r}, not a number") from None
            if not math.isfinite(value):
                raise PlotError(f"{path} line {line}: {name} is {text}")
            columns[name].append(value)
    cycles = columns["cycle"]
    if any(later <= earlier for earlier, later in zip(cycles, cycles[1:])):
        raise PlotError(f"{path}: the cycles do not count up")
    return columns


def figure(columns):
    plot, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axis.plot(columns["cycle"], columns["transistor_ps"], marker="o", markersize=3, label="transistors")
    axis.plot(columns["cycle"], columns["model_ps"], marker="s", markersize=3, linestyle="--", label="model")
    axis.axhline(0.0, color="grey", linewidth=0.5)
    axis.set_xlabel("reference cycle")
    axis.set_ylabel("phase error (ps)")
    axis.legend(frameon=False)
    axis.grid(True, linewidth=0.3)
    plot.tight_layout()
    return plot


def main(argv):
    parser = argparse.ArgumentParser(description="phase error of the transistor loop and the model against reference cycle")
    parser.add_argument("csv", help="phase_error.csv of a lock bench run")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        columns = read_phase_error(args.csv)
    except PlotError as error:
        print(f"lock transient plot failed: {error}", file=sys.stderr)
        return 1
    plot = figure(columns)
    plot.savefig(args.png, metadata={"Description": f"made by doc/plots/lock_transient.py from {args.csv}"})
    plt.close(plot)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
