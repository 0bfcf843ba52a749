# tuning_curves.png was made from the ring bench's folders of the clean-clone CI run of 58e5f9f (2026-12-22) at typical, slow and fast (schematic), in that order
import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from run_folders import find  # noqa: E402


def read(path):
    bands = {}
    with open(path, newline="") as table:
        for row in csv.DictReader(table):
            band = bands.setdefault(int(row["band"]), ([], []))
            band[0].append(float(row["vint_v"]))
            band[1].append(float(row["frequency_hz"]) / 1e9)
    if len(bands) != 16:
        raise SystemExit(f"{path} holds {len(bands)} bands, not 16")
    return bands


def main():
    parser = argparse.ArgumentParser(description="ring frequency against VINT, every band, one panel a corner")
    parser.add_argument("folders", nargs="+", help="run folders of the ring bench, each holding one tuning.csv")
    parser.add_argument("--out", default=str(Path(__file__).with_suffix(".png")))
    arguments = parser.parse_args()

    paths = [find(folder, "tuning.csv") for folder in arguments.folders]
    figure, axes = plt.subplots(1, len(paths), figsize=(3.0 * len(paths), 3.2), sharey=True, squeeze=False)
    colours = plt.get_cmap("viridis")
    for axis, path in zip(axes[0], paths):
        for band, (vint, frequency) in sorted(read(path).items()):
            axis.plot(vint, frequency, marker=".", markersize=3, linewidth=0.8, color=colours(band / 15))
        axis.set_title(path.parent.name, fontsize=10)
        axis.set_xlabel("VINT (V)")
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("ring frequency (GHz)")
    axes[0][-1].text(0.97, 0.97, "band 15 top,\nband 0 bottom", transform=axes[0][-1].transAxes,
                     ha="right", va="top", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)


if __name__ == "__main__":
    main()
