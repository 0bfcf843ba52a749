import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pllsim import ring_meas  # noqa: E402

POINTS = ["mid", "int_up", "int_down", "prop_up", "prop_down", "fast", "slow"]
SWEEP = ["fast", "int_down", "mid", "int_up", "slow"]
CYCLES = {"mid": 2}

folder = Path(os.environ["SIGNOFF_DIR"])
listing = ring_meas.read_points((folder / "ring_points.txt").read_text(), POINTS, CYCLES)
if sorted(listing) != list(range(16)):
    raise ring_meas.MeasurementError(f"the deck measured bands {sorted(listing)}, not 0 to 15")

# frequencies inside their windows, the mid point steady
bands = []
for band in range(16):
    result = {}
    for name, point in listing[band].items():
        if name == "mid":
            ring_meas.steady(point["crossings"], 0.005)
        result[name] = ring_meas.frequency(point["crossings"], point["end"], point["begin"])
    bands.append(result)

tuning = ring_meas.tuning_figures(bands, SWEEP)
print(f"f_low_ghz = {tuning['f_low'] / 1e9:.4f}")
print(f"f_high_ghz = {tuning['f_high'] / 1e9:.4f}")
print(f"overlap_steps = {tuning['overlap']:.3f}")
for band in range(16):
    print(f"span_steps_band{band:02d} = {tuning['spans'][band]:.2f}")

with open(folder / "tuning.csv", "w", newline="") as table:
    writer = csv.writer(table)
    writer.writerow(["band", "vint_v", "frequency_hz"])
    for band in range(16):
        for name in sorted(SWEEP, key=lambda name: listing[band][name]["vint"]):
            writer.writerow([band, f"{listing[band][name]['vint']:.6g}", f"{bands[band][name]:.8e}"])
