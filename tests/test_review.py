import json
from types import SimpleNamespace

import numpy as np
import pytest

from pllsim import fit
from typical import ROOT, load_bench

review = load_bench("review")
bench = review.load_model_bench()
TYPICAL = json.loads((ROOT / "model" / "params_typical.json").read_text())
SEEDS = {"alder": (1.1, 0.95), "birch": (0.97, 1.07), "cedar": (1.0, 1.0)}


def test_spread_channels_lie_across_one_band_step_at_each_corner():
    params = {corner: TYPICAL for corner in ("typical", "slow", "fast")}
    reviews = review.spread_reviews(bench, params)
    assert len(reviews) == 2 * review.SPREAD_CHANNELS
    band = fit.choose_band(TYPICAL, bench.RECORD_HZ)
    vmid = TYPICAL["bias"]["vmid_v"]
    low, high = fit.frequency_at(TYPICAL, band, vmid), fit.frequency_at(TYPICAL, band + 1, vmid)
    channels = [bench.channel_hz(item.case["channel"]) for item in reviews if item.corner == "slow"]
    assert low < min(channels) < bench.RECORD_HZ < max(channels) < min(high, 4.5e9)
    assert len(set(channels)) == review.SPREAD_CHANNELS


def test_outage_leaks_carry_both_signs_and_a_one_ms_stop():
    reviews = review.outage_reviews(bench, TYPICAL)
    leaks = {item.name: item.params["pump_int"]["leak_a"] for item in reviews}
    assert leaks["leak_0.43na_frequency_up"] == pytest.approx(-0.43e-9)
    assert leaks["leak_5.00na_frequency_down"] == pytest.approx(5e-9)
    assert all(item.case["reference_stop"]["length_s"] == pytest.approx(1e-3) for item in reviews)
    assert TYPICAL["pump_int"]["leak_a"] != leaks["leak_0.43na_frequency_up"]


def test_gain_reviews_take_extremes_every_seed_and_the_outer_seeds_at_slow():
    params = {corner: TYPICAL for corner in ("typical", "slow", "fast")}
    reviews = review.gain_reviews(bench, params, SEEDS)
    rows = [item.row for item in reviews]
    assert rows.count("DR-23") == len(review.EXTREMES)
    assert rows.count("DR-29") == len(SEEDS)
    assert sorted(item.name for item in reviews if item.row == "DR-30") == ["alder", "birch"]


def fake(band, trim, locked_at=5e-6):
    events = [("locked", 1, locked_at), ("cal_done", 1, locked_at)] if locked_at else []
    return SimpleNamespace(events=events, band=np.array([band, band]), trim=np.array([trim, trim]))


def test_gain_judge_passes_the_trim_nearest_the_target_and_misses_a_far_one():
    band = fit.choose_band(TYPICAL, bench.RECORD_HZ)
    near = fit.choose_trim(TYPICAL, band)
    item = review.Review("DR-23", "nominal", "typical", TYPICAL, {}, review.judge_gain, result=fake(band, near))
    review.judge(bench, item)
    assert not item.failure and not item.misses
    assert abs(item.figures["k_error_pct"]) <= review.GAIN_TOLERANCE_PCT

    far = 0 if near > 7 else 15
    item = review.Review("DR-23", "far", "typical", TYPICAL, {}, review.judge_gain, result=fake(band, far))
    review.judge(bench, item)
    assert any("K " in miss for miss in item.misses)


def test_gain_judge_misses_a_run_that_never_locks():
    item = review.Review("DR-29", "alder", "typical", TYPICAL, {}, review.judge_gain, result=fake(11, 8, None))
    review.judge(bench, item)
    assert "not locked and calibrated at the end" in item.misses
