import math

import pytest

from pllsim import budget

REFERENCE = 250e6


def analytic_crossover(a, zero):
    # |a (1 + wz/s) / s| = 1 gives w^4 - a^2 w^2 - a^2 wz^2 = 0
    return math.sqrt((a * a + math.sqrt(a ** 4 + 4 * a * a * zero * zero)) / 2)


def test_second_order_crossover_and_margin():
    gain, zero = 0.157, 2 * math.pi * 1.56e6
    loop = budget.Loop(gain, REFERENCE, zero)
    omega = analytic_crossover(gain * REFERENCE, zero)
    assert loop.crossover_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin_deg() == pytest.approx(90 - math.degrees(math.atan(zero / omega)), rel=1e-6)


def test_pole_and_delay_take_their_phase():
    gain, zero, pole = 0.157, 2 * math.pi * 1.56e6, 2 * math.pi * 53e6
    loop = budget.Loop(gain, REFERENCE, zero, pole, 2e-9)
    omega = 2 * math.pi * loop.crossover_hz()
    expected = 90 - math.degrees(math.atan(zero / omega) + math.atan(omega / pole) + omega * 2e-9)
    assert loop.phase_margin_deg() == pytest.approx(expected, rel=1e-6)
    assert 60 < loop.phase_margin_deg() < 70


def test_doubled_gain_doubles_a_pure_integrator_crossover():
    single = budget.Loop(0.157, REFERENCE, 0.0)
    double = budget.Loop(0.314, REFERENCE, 0.0)
    assert single.crossover_hz() == pytest.approx(0.157 * REFERENCE / (2 * math.pi), rel=1e-6)
    assert double.crossover_hz() / single.crossover_hz() == pytest.approx(2.0, rel=1e-6)


def test_doubled_gain_with_zero_moves_crossover_by_the_analytic_factor():
    zero = 2 * math.pi * 1.56e6
    single = budget.Loop(0.157, REFERENCE, zero)
    double = budget.Loop(0.314, REFERENCE, zero)
    factor = analytic_crossover(0.314 * REFERENCE, zero) / analytic_crossover(0.157 * REFERENCE, zero)
    assert double.crossover_hz() / single.crossover_hz() == pytest.approx(factor, rel=1e-6)
    assert 1.8 < factor < 2.0


def test_first_order_bandwidth():
    loop = budget.Loop(0.157, REFERENCE, 0.0)
    assert loop.bandwidth_hz() == pytest.approx(0.157 * REFERENCE / (2 * math.pi), rel=1e-6)


def test_architecture_targets():
    # kappa_i chosen to put the integral zero at 1.56 MHz
    gains = {"ip_a": 20e-6, "rp_ohm": 10e3, "kappa_p_per_v": 0.785, "ii_a": 10e-6, "ci_f": 10e-12,
             "kappa_i_per_v": 2 * math.pi * 1.56e6 * 10e-12 * 0.157 / 10e-6, "cp_f": 300e-15,
             "reference_hz": REFERENCE}
    result = budget.figures(gains)
    assert result["k"] == pytest.approx(0.157, rel=1e-3)
    assert result["fz_hz"] == pytest.approx(1.56e6, rel=1e-3)
    assert result["fp_hz"] == pytest.approx(53.05e6, rel=1e-3)
    assert result["pm_deg"] == pytest.approx(65, abs=1.5)
    assert result["bw_hz"] == pytest.approx(9.8e6, rel=0.05)


@pytest.mark.parametrize("name", ["ip_a", "ii_a", "rp_ohm", "cp_f", "ci_f", "kappa_p_per_v", "kappa_i_per_v",
                                  "reference_hz"])
def test_missing_input_raises(name):
    gains = {"ip_a": 20e-6, "rp_ohm": 10e3, "kappa_p_per_v": 0.785, "ii_a": 10e-6, "ci_f": 10e-12,
             "kappa_i_per_v": 1.5, "cp_f": 300e-15, "reference_hz": REFERENCE}
    del gains[name]
    with pytest.raises(budget.BudgetError):
        budget.figures(gains)


@pytest.mark.parametrize("value", [float("nan"), -1.0, 0.0, None, "x"])
def test_garbled_input_raises(value):
    gains = {"ip_a": value, "rp_ohm": 10e3, "kappa_p_per_v": 0.785, "ii_a": 10e-6, "ci_f": 10e-12,
             "kappa_i_per_v": 1.5, "cp_f": 300e-15, "reference_hz": REFERENCE}
    with pytest.raises(budget.BudgetError):
        budget.figures(gains)
