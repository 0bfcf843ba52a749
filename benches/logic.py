import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from pllsim import logic_cases, model_run, ngspice, rtl_run  # noqa: E402
from pllsim.logic import BuildError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params_typical.json"
MODEL_MINUTES = 5
# each case is one vvp process
WORKERS = 2


def summary(result, settings):
    parts = []
    if math.isfinite(result.lock_time_s):
        parts.append(f"locked {result.lock_time_s * 1e6:.2f} us")
    if math.isfinite(result.cal_done_time_s):
        parts.append(f"cal_done {result.cal_done_time_s * 1e6:.2f} us")
    if math.isfinite(result.ref_lost_time_s):
        parts.append(f"lost {result.ref_lost_time_s * 1e6:.3f} us")
        if stop := settings.get("reference_stop"):
            periods = (result.ref_lost_time_s - stop["start_s"]) / logic_cases.REFERENCE_PERIOD
            parts.append(f"{periods:.1f} reference periods after the stop")
    if settings.get("reference_stop"):
        try:
            _, shortest, longest = logic_cases.gap_periods(result)
            parts.append(f"output periods {shortest.min() * 1e12:.1f} to {longest.max() * 1e12:.1f} ps over the stop")
        except logic_cases.CaseError as failure:
            parts.append(str(failure))
    if settings.get("supply_step") or settings.get("phase_step_s"):
        try:
            periods = logic_cases.gap_periods(result)
            opened = logic_cases.gate_open_slots(result)
            judged = np.isin(np.round(periods[0], 13), np.round(opened, 13))
            if np.any(judged):
                parts.append(f"output periods {periods[1][judged].min() * 1e12:.1f} to "
                             f"{periods[2][judged].max() * 1e12:.1f} ps with the gate open")
        except logic_cases.CaseError as failure:
            parts.append(str(failure))
        disturbed = settings.get("phase_step_time_s", settings.get("supply_step", {}).get("time_s"))
        relocked = [time for name, value, time in result.events if name == "locked" and value == 1 and time > disturbed]
        if relocked and not settings.get("reference_stop"):
            parts.append(f"relocked {(relocked[0] - disturbed) * 1e6:.2f} us after the disturbance")
    if math.isfinite(result.relock_time_s):
        parts.append(f"relocked {result.relock_time_s * 1e6:.2f} us")
    parts.append(f"g {int(result.gain[-1])}, band {int(result.band[-1])}, trim {int(result.trim[-1])}, "
                 f"bal {int(result.bal[-1])}, state {logic_cases.STATE_NAMES.get(int(result.state[-1]), '?')}")
    return ", ".join(parts)


def run_case(folder, vvp, params, case):
    """Run one case and return its result (None for a case with nothing to run) and its misses."""
    if case.settings is None:
        return None, ["; ".join(case.notes)]
    result = model_run.run(folder / case.name, case.parameters(params), case.settings, vvp=vvp,
                           minutes=MODEL_MINUTES)
    return result, case.check(result)


def run_cases(folder, vvp, params, listed, failed, broken):
    """Run the cases side by side and judge them in list order, and return their results by name."""
    def attempt(case):
        try:
            return run_case(folder, vvp, params, case), None
        except (model_run.ModelError, logic_cases.CaseError) as failure:
            return (None, None), failure

    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for case, ((result, misses), failure) in zip(listed, pool.map(attempt, listed)):
            if failure is not None:
                broken.append(case.name)
                failed.append((case.name, f"the run failed: {failure}"))
                continue
            results[case.name] = result
            if result is None:
                failed.append((case.name, misses[0]))
                continue
            detail = "; ".join(case.notes + [summary(result, case.settings)])
            if misses:
                failed.append((case.name, "; ".join(misses) + f" ({detail})"))
            else:
                print(f"note: {case.name} passed ({detail})", flush=True)
    return results


def main():
    started = ngspice.cpu_seconds()
    if "SIGNOFF_DIR" not in os.environ:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)

    source = Path(sys.argv[1]) if len(sys.argv) > 1 else PARAMS
    try:
        params = json.loads(source.read_text())
        print(f"note: block parameters from {source}: {params.get('comment', 'no comment key')}")
        vvp = rtl_run.build_model(folder / "model")
    except (OSError, ValueError, BuildError) as failure:
        print(f"the model was not built: {failure}", file=sys.stderr)
        return 1

    failed = []
    broken = []
    listed = logic_cases.cases(params)
    results = run_cases(folder, vvp, params, listed, failed, broken)

    # the stops are aimed at the states of the undisturbed cold start at the channel of record
    record = results.get(logic_cases.start_name(logic_cases.RECORD_HZ))
    if record is None:
        broken.append("stop cases")
        failed.append(("stop_in_every_state", "no cold start at the channel of record to aim them from"))
    else:
        stops = logic_cases.stop_cases(params, record)
        listed += stops
        run_cases(folder, vvp, params, stops, failed, broken)

    unknown = None
    try:
        unknown = rtl_run.reset_unknowns(folder / "reset")
    except (BuildError, rtl_run.RunError) as failure:
        broken.append("reset")
        print(f"the reset test did not run: {failure}", file=sys.stderr)

    for name, reason in failed:
        print(f"failed: {name}: {reason}")
    print(f"cases = {len(listed)}")
    print(f"failures = {len(failed)}")
    if unknown is not None:
        print(f"unknown_outputs = {unknown}")
    print(f"cpu_s = {ngspice.cpu_seconds() - started:.1f}")
    if broken:
        print(f"runs that failed: {', '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
