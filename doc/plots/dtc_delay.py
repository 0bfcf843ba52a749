# dtc_delay.png was made from the dtc bench's folders of the clean-clone CI run of 58e5f9f (2026-12-22) at typical, slow and fast (schematic), in that order
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from run_folders import find  # noqa: E402


def read(path):
    codes, delays = [], []
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            codes.append(int(row["code"]))
            delays.append(float(row["delay_ps"]))
    if len(codes) < 2:
        raise SystemExit(f"{path} holds {len(codes)} codes")
    return codes, delays


def main():
    parser = argparse.ArgumentParser(description="DTC delay against code, one line a corner")
    parser.add_argument("folders", nargs="+", help="run folders of the dtc bench, each holding one dtc_delay.csv")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    arguments = parser.parse_args()

    figure, axis = plt.subplots(figsize=(5, 3.4))
    for folder in arguments.folders:
        path = find(folder, "dtc_delay.csv")
        codes, delays = read(path)
        axis.plot(codes, delays, marker="o", markersize=3, linewidth=1, label=path.parent.name)
    axis.set_xlabel("DTC code")
    axis.set_ylabel("REF to REF_D delay (ps)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=90)


if __name__ == "__main__":
    main()
