import csv
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import dtc_meas  # noqa: E402
from pllsim.errors import MeasurementError  # noqa: E402
from pllsim.wrdata import crossings, read_columns, transitions  # noqa: E402

PERIOD = 4e-9
SWEEP = [0, 4, 16, 32, 63, 64, 71, 100, 127]
STEP_CODES = [4, 71, 4, 71]

folder = Path(os.environ["SIGNOFF_DIR"])
half = float(os.environ["SIGNOFF_VDD"]) / 2


def edges(times, wave):
    return crossings(times, wave, half, True, 0.1 * half)


# sweep: one REF_D edge in each of the 11 reference cycles
time, (reference, refd, _, _) = read_columns(folder / "dtc_sweep.dat", 4)
delays = dtc_meas.cycle_delays(edges(time, reference), edges(time, refd), PERIOD)
if len(delays) != len(SWEEP) + 2:
    raise MeasurementError(f"the sweep holds {len(delays)} reference cycles, not {len(SWEEP) + 2}")
delay_of = dict(zip(SWEEP, delays))
print(f"inl_lsb = {dtc_meas.endpoint_inl(SWEEP, delays[:len(SWEEP)]):.3f}")
with open(folder / "dtc_delay.csv", "w", newline="") as table:
    writer = csv.writer(table)
    writer.writerow(["code", "delay_ps"])
    for code in SWEEP:
        writer.writerow([code, f"{delay_of[code] * 1e12:.4f}"])

# steps: REF_D edges counted in each cycle, delays against the sweep's, code changes after REF_D
time, (reference, refd, code6) = read_columns(folder / "dtc_steps.dat", 3)
reference, output = edges(time, reference), edges(time, refd)
counts = dtc_meas.edges_per_cycle(reference, output, PERIOD)
print(f"refd_edges_max = {max(counts)}")
print(f"refd_edges_min = {min(counts)}")
step_delays = dtc_meas.cycle_delays(reference, output, PERIOD)
if len(step_delays) != len(STEP_CODES):
    raise MeasurementError(f"the step run holds {len(step_delays)} reference cycles, not {len(STEP_CODES)}")
refd_edges = [start + delay for start, delay in zip(reference, step_delays)]
spacing = dtc_meas.follow_delays(refd_edges[:len(STEP_CODES) - 1], transitions(time, code6, half))
print(f"code_step_after_refd_ps = {min(spacing) * 1e12:.1f}")
print(f"step_delay_error_ps = {dtc_meas.step_errors(step_delays, STEP_CODES, delay_of) * 1e12:.2f}")
