import argparse
import importlib.util
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import fit, logic_cases, model_meas, model_run, ngspice, review_meas  # noqa: E402
from pllsim.errors import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "review"
MISMATCH = ROOT / "build" / "runs" / "review-pump_mismatch-typical" / "spec" / "pump_mismatch" / "typical"
WORKERS = 2

LOCK_LIMIT = 40e-6
# a cold start runs to the lock-time limit and 2 us more, so that a lock at the limit still holds to the end
START_DURATION = LOCK_LIMIT + 2e-6

# cold starts across one band step
SPREAD_CORNERS = ("slow", "fast")
SPREAD_CHANNELS = 16
OUTPUT_HZ = (3.0e9, 4.5e9)
HALF_STEP = 0.5

# one long outage, stopped this long after release, where every corner has locked
OUTAGE = 1e-3
OUTAGE_START = 50e-6
OUTAGE_LEAD = 1e-6
RELOCK_LIMIT = 40e-6
FLAG_PERIODS = 8
# a millisecond of model time takes two to three CPU minutes
OUTAGE_MINUTES = 15
# The pump bench's hold leakage is 0.43 nA at typical and 1.86 nA at slow. The worst case is the pump's
# 5 nA bound at 105 C, 2.7 times the slow corner's figure.
LEAKS_A = (0.43e-9, 5e-9)

# gain count
GAIN_TOLERANCE_PCT = 4.0
# kappa_p over process, temperature and lock point, Ip at 3.5 sigma of the seeds' Ip Rp, and Rp over the
# passive spread with Ip held, as a bias that failed to follow Rp would leave it
EXTREMES = {"kappa_p_0.80": {"kappa_p": 0.8}, "kappa_p_1.20": {"kappa_p": 1.2},
            "ip_0.86": {"ip": 0.86}, "ip_1.14": {"ip": 1.14},
            "rp_0.85": {"rp": 0.85}, "rp_1.15": {"rp": 1.15}}
SEED_CORNER = "slow"
BANDWIDTH_MHZ = (8.0, 12.0)


@dataclass
class Review:
    row: str
    name: str
    corner: str
    params: dict
    case: dict
    judge: Callable
    result: object = None
    failure: str = ""
    figures: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)


class Place:
    """Stands for the model bench's corner, whose folder is all that run_case and transfer_figures read."""

    def __init__(self, folder):
        self.folder = Path(folder)


def load_model_bench():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def load_params(corner):
    path = ROOT / "model" / f"params_{corner}.json"
    params = json.loads(path.read_text())
    if params.get("corner") != corner:
        raise MeasurementError(f"{path} holds the {params.get('corner')!r} corner")
    model_run.flatten(params)
    return params


# judges, each filling figures and misses of one review from its result

def ready(review, bench):
    """Lock time after release, or a miss when the run does not stay locked and calibrated by the limit."""
    result = review.result
    when = model_meas.ready_time(result.events)
    if not math.isfinite(when):
        review.misses.append("not locked and calibrated at the end")
        return None
    review.figures["lock_us"] = (when - bench.RESET_RELEASE) * 1e6
    if when - bench.RESET_RELEASE > LOCK_LIMIT:
        review.misses.append(f"locked after {LOCK_LIMIT * 1e6:.0f} us")
    return when


def judge_spread(review, bench):
    when = ready(review, bench)
    if when is None:
        return
    result = review.result
    row = review_meas.first_row_after(result.time_s, when)
    band, vint = int(result.band[row]), float(result.vint_v[row])
    target = bench.channel_hz(review.case["channel"])
    offset = review_meas.band_offset_steps(review.params, band, target)
    review.figures.update(band=band, vint_v=vint, vint_from_vmid_mv=(vint - review.params["bias"]["vmid_v"]) * 1e3,
                          offset_steps=offset)
    if int(result.band[-1]) != band:
        review.misses.append(f"band moved from {band} to {int(result.band[-1])} after lock")
    if abs(offset) > HALF_STEP:
        review.misses.append(f"lock point {offset:+.3f} band steps from VMID")


def judge_gain(review, bench):
    ready(review, bench)
    result = review.result
    band, trim = int(result.band[-1]), int(result.trim[-1])
    gain, error = review_meas.landed_gain(review.params, band, trim)
    review.figures.update(band=band, trim=trim, k=gain, k_error_pct=error)
    if abs(error) > GAIN_TOLERANCE_PCT:
        review.misses.append(f"K {gain:.4f} is {error:+.2f} % from {fit.TARGET_GAIN}")


def judge_outage(review, bench):
    result = review.result
    times = review_meas.outage_figures(result.events, bench.REFERENCE_PERIOD)
    before = review_meas.last_row_before(result.time_s, times["stopped"])
    if result.state[before] != logic_cases.LOCKED or not result.flags["locked"][before]:
        review.misses.append("not locked when the reference stopped")
    after = review_meas.first_row_after(result.time_s, times["back"])
    band, vint = int(result.band[after]), float(result.vint_v[after])
    channel = bench.channel_hz(review.case["channel"])
    review.figures.update(leak_na=review.params["pump_int"]["leak_a"] * 1e9, vint_at_return_v=vint,
                          held_move_pct=review_meas.held_move_pct(review.params, band, vint, channel),
                          flag_periods=times["flag_periods"], clear_periods=times["clear_periods"],
                          relock_us=(times["relocked"] - times["back"]) * 1e6)

    if not math.isfinite(times["flagged"]) or times["flagged"] > times["back"]:
        review.misses.append("loss not flagged during the outage")
    elif times["flag_periods"] > FLAG_PERIODS:
        review.misses.append(f"loss flagged after {times['flag_periods']:.1f} reference periods")
    if not math.isfinite(times["cleared"]):
        review.misses.append("the loss flag never cleared after the return")
    if math.isfinite(times["relost"]):
        review.misses.append(f"loss flagged again {(times['relost'] - times['back']) * 1e6:.3f} us after the return")
    if not math.isfinite(times["relocked"]) or times["relocked"] - times["back"] > RELOCK_LIMIT:
        review.misses.append(f"no relock within {RELOCK_LIMIT * 1e6:.0f} us of the return")
    rows = result.time_s > times["back"]
    if (result.state[rows] == logic_cases.BAND_COUNT).any():
        review.misses.append("a new band search after the return")


# case lists

def spread_reviews(bench, params):
    reviews = []
    for corner in SPREAD_CORNERS:
        chosen = params[corner]
        vmid = chosen["bias"]["vmid_v"]
        # the step that holds the channel of record, kept inside the output range, because the
        # register block refuses a channel outside it
        band = review_meas.band_below(chosen, bench.RECORD_HZ)
        low = max(fit.frequency_at(chosen, band, vmid), OUTPUT_HZ[0])
        high = min(fit.frequency_at(chosen, band + 1, vmid), OUTPUT_HZ[1])
        for channel in review_meas.spread_channels(low, high, SPREAD_CHANNELS):
            case = bench.model_case(channel, START_DURATION, reset_release_s=bench.RESET_RELEASE)
            name = f"{bench.channel_hz(case['channel']) / 1e6:.3f}mhz"
            reviews.append(Review("DR-8", name, corner, chosen, case, judge_spread))
    return reviews


def outage_reviews(bench, params):
    reviews = []
    for leak in LEAKS_A:
        # a positive leak charges VINT and slows the ring
        for direction, sign in (("up", -1), ("down", 1)):
            chosen = {**params, "pump_int": {**params["pump_int"], "leak_a": sign * leak}}
            case = bench.model_case(bench.RECORD_HZ, OUTAGE_START + OUTAGE + RELOCK_LIMIT + 2e-6,
                                    reset_release_s=bench.RESET_RELEASE, trace_start_s=OUTAGE_START - OUTAGE_LEAD,
                                    reference_stop={"start_s": OUTAGE_START, "length_s": OUTAGE})
            reviews.append(Review("DR-15", f"leak_{leak * 1e9:.2f}na_frequency_{direction}", "typical", chosen,
                                  case, judge_outage))
    return reviews


def gain_reviews(bench, params, seeds):
    reviews = []
    for name, factors in EXTREMES.items():
        case = bench.model_case(bench.RECORD_HZ, START_DURATION, reset_release_s=bench.RESET_RELEASE)
        reviews.append(Review("DR-23", name, "typical", review_meas.scaled(params["typical"], **factors), case,
                              judge_gain))
    for name, (ratio, ip_rp) in seeds.items():
        case = bench.model_case(bench.RECORD_HZ, START_DURATION, reset_release_s=bench.RESET_RELEASE)
        reviews.append(Review("DR-29", name, "typical", review_meas.with_seed(params["typical"], ratio, ip_rp),
                              case, judge_gain))
    for name in dict.fromkeys(review_meas.extreme_seeds(seeds)):
        ratio, ip_rp = seeds[name]
        case = bench.model_case(bench.RECORD_HZ, START_DURATION, reset_release_s=bench.RESET_RELEASE)
        reviews.append(Review("DR-30", name, SEED_CORNER, review_meas.with_seed(params[SEED_CORNER], ratio, ip_rp),
                              case, judge_gain))
    return reviews


# running and reporting

def run(bench, folder, vvp, review):
    place = Place(folder / review.row.lower() / review.corner)
    try:
        if review.row == "DR-15":
            review.result = model_run.run(place.folder / "model" / review.name, review.params, review.case,
                                          vvp=vvp, minutes=OUTAGE_MINUTES)
        else:
            review.result = bench.run_case(place, vvp, review.params, review.name, review.case)[1]
    except (model_run.ModelError, ValueError) as failure:
        review.failure = f"the run failed: {failure}"
    return review


def judge(bench, review):
    if review.failure:
        return
    try:
        review.judge(review, bench)
    except (MeasurementError, model_meas.MeasurementError, logic_cases.CaseError, fit.FitError) as failure:
        review.failure = f"the run could not be judged: {failure}"


def bandwidth(bench, folder, vvp, pool, review):
    """The seed's bandwidth from the model's phase transfer, with the codes it settled at."""
    when = model_meas.ready_time(review.result.events)
    if not math.isfinite(when):
        return
    state = bench.settled_state(review.result, when)
    place = Place(folder / "dr-30" / review.corner / f"{review.name}_transfer")
    try:
        value = bench.transfer_figures(place, vvp, review.params, pool, state) / 1e6
    except (model_run.ModelError, ValueError) as failure:
        review.failure = f"the bandwidth runs failed: {failure}"
        return
    review.figures["bw_mhz"] = value
    if not BANDWIDTH_MHZ[0] <= value <= BANDWIDTH_MHZ[1]:
        review.misses.append(f"bandwidth {value:.3f} MHz outside {BANDWIDTH_MHZ[0]:.0f} to {BANDWIDTH_MHZ[1]:.0f} MHz")


def line(review):
    words = [review.row, review.corner, review.name]
    for key, value in review.figures.items():
        words.append(f"{key}={value}" if isinstance(value, int) else f"{key}={value:.4g}")
    if review.failure:
        words += ["FAILED", review.failure]
    else:
        words.append("MISS" if review.misses else "PASS")
        words += review.misses
    return " ".join(words)


def summary(reviews):
    """Worst figure of each review row over its cases that ran."""
    largest, signed = model_meas.worst, model_meas.worst_signed

    def bandwidth(values):
        return review_meas.nearest_limit(values, *BANDWIDTH_MHZ)

    worst = {}
    for row, key, pick in (("DR-8", "offset_steps", signed), ("DR-8", "lock_us", largest),
                           ("DR-15", "relock_us", largest), ("DR-15", "held_move_pct", signed),
                           ("DR-15", "flag_periods", largest), ("DR-23", "k_error_pct", signed),
                           ("DR-29", "k_error_pct", signed), ("DR-30", "k_error_pct", signed),
                           ("DR-30", "bw_mhz", bandwidth)):
        values = {f"{review.corner} {review.name}": review.figures[key] for review in reviews
                  if review.row == row and key in review.figures and math.isfinite(review.figures[key])}
        if values:
            worst[f"{row} {key}"] = pick(values)
    return worst


def main():
    parser = argparse.ArgumentParser(description="model runs of the design review's open cases")
    parser.add_argument("mismatch", nargs="?", type=Path, default=MISMATCH,
                        help="folder of a pump_mismatch run at typical")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--rows", default="DR-8,DR-15,DR-23,DR-29,DR-30")
    arguments = parser.parse_args()
    rows = set(arguments.rows.split(","))
    started = ngspice.cpu_seconds()

    bench = load_model_bench()
    try:
        params = {corner: load_params(corner) for corner in ("typical", "slow", "fast")}
        seeds = review_meas.read_seeds(arguments.mismatch)
        vvp = model_run.build(arguments.folder / "model")
    except (OSError, ValueError, model_run.ModelError) as failure:
        print(f"the review could not start: {failure}", file=sys.stderr)
        return 1
    print(f"note: {len(seeds)} mismatch seeds from {arguments.mismatch}, integral UP times the seed's UP/DN ratio "
          "and both proportional currents times its Ip Rp over the nominal one")

    # the long outages go first, so that the pool does not end on them
    reviews = outage_reviews(bench, params["typical"]) + spread_reviews(bench, params) + gain_reviews(bench, params,
                                                                                                        seeds)
    reviews = [review for review in reviews if review.row in rows]
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(run, bench, arguments.folder, vvp, review) for review in reviews]
        for job in jobs:
            review = job.result()
            judge(bench, review)
            if review.row == "DR-30" and not review.failure:
                bandwidth(bench, arguments.folder, vvp, pool, review)
            print(line(review), flush=True)

    for key, (value, where) in summary(reviews).items():
        print(f"worst {key} = {value:.4g} ({where})")
    missed = [review for review in reviews if review.misses and not review.failure]
    failed = [review for review in reviews if review.failure]
    print(f"cases = {len(reviews)}")
    print(f"misses = {len(missed)}")
    print(f"failed_runs = {len(failed)}")
    print(f"cpu_s = {ngspice.cpu_seconds() - started:.1f}")
    return 1 if missed or failed or not reviews else 0


if __name__ == "__main__":
    sys.exit(main())
