import math

import numpy as np
from scipy.optimize import brentq


class BudgetError(ValueError):
    pass


def _positive(name, value, allow_none=False):
    if value is None and allow_none:
        return None
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise BudgetError(f"{name} must be positive and finite, not {value!r}")
    return number


class Loop:
    """Linear loop with the gains written as fractions of the output frequency.

    L(s) = K fref (1 + wz/s) / (s (1 + s/wp)) exp(-s delay), in the time units of the edges, so that the
    reference-to-output phase transfer is L / (1 + L). A pole of None leaves the pole out.
    """

    def __init__(self, gain, reference_hz, zero_rad, pole_rad=None, delay_s=0.0):
        self.gain = _positive("K", gain)
        self.reference_hz = _positive("fref", reference_hz)
        self.zero_rad = float(zero_rad)
        if not math.isfinite(self.zero_rad) or self.zero_rad < 0:
            raise BudgetError(f"the integral zero must be zero or positive, not {zero_rad!r}")
        self.pole_rad = _positive("the proportional pole", pole_rad, allow_none=True)
        self.delay_s = float(delay_s)
        if not math.isfinite(self.delay_s) or self.delay_s < 0:
            raise BudgetError(f"the loop delay must be zero or positive, not {delay_s!r}")

    def open_loop(self, frequency_hz):
        s = 2j * np.pi * np.asarray(frequency_hz, dtype=float)
        value = self.gain * self.reference_hz * (1 + self.zero_rad / s) / s * np.exp(-s * self.delay_s)
        if self.pole_rad is not None:
            value = value / (1 + s / self.pole_rad)
        return value

    def closed_loop(self, frequency_hz):
        value = self.open_loop(frequency_hz)
        return value / (1 + value)

    def crossover_hz(self):
        """Frequency where |L| falls through 1; |L| falls monotonically in frequency."""
        low, high = self._bracket(lambda f: abs(self.open_loop(f)) - 1)
        return brentq(lambda f: abs(self.open_loop(f)) - 1, low, high, xtol=1e-9 * low, rtol=1e-12)

    def phase_margin_deg(self):
        crossover = self.crossover_hz()
        s = 2j * np.pi * crossover
        # the phase of each factor, added so that no branch cut folds it
        phase = -math.pi / 2 - math.atan2(self.zero_rad, 2 * math.pi * crossover) - s.imag * self.delay_s
        if self.pole_rad is not None:
            phase -= math.atan2(2 * math.pi * crossover, self.pole_rad)
        return 180 + math.degrees(phase)

    def bandwidth_hz(self):
        """Highest frequency where the closed-loop magnitude falls through 1/sqrt(2)."""
        level = 1 / math.sqrt(2)
        grid = np.logspace(math.log10(self.reference_hz) - 8, math.log10(self.reference_hz) + 1, 4000)
        magnitude = np.abs(self.closed_loop(grid))
        falling = np.nonzero((magnitude[:-1] >= level) & (magnitude[1:] < level))[0]
        if falling.size == 0:
            raise BudgetError("the closed loop never falls through -3 dB")
        k = falling[-1]
        return brentq(lambda f: abs(self.closed_loop(f)) - level, grid[k], grid[k + 1], rtol=1e-12)

    def _bracket(self, function):
        grid = np.logspace(math.log10(self.reference_hz) - 8, math.log10(self.reference_hz) + 1, 400)
        values = np.array([function(f) for f in grid])
        falling = np.nonzero((values[:-1] > 0) & (values[1:] <= 0))[0]
        if falling.size == 0:
            raise BudgetError("the open loop gain does not cross 1")
        return grid[falling[0]], grid[falling[0] + 1]


def loop_from_gains(gains):
    """The loop of the architecture from pump currents, filter parts and ring gains.

    gains holds ip_a and ii_a (pump currents), rp_ohm, cp_f, ci_f, kappa_p_per_v and kappa_i_per_v (magnitudes
    of (df/dV)/f) and reference_hz. K = Ip Rp kappa_p, wz = Ii kappa_i / (Ci K), wp = 1 / (Rp Cp), and the
    loop delay is half a reference period.
    """
    names = ["ip_a", "ii_a", "rp_ohm", "cp_f", "ci_f", "kappa_p_per_v", "kappa_i_per_v", "reference_hz"]
    missing = [name for name in names if name not in gains]
    if missing:
        raise BudgetError(f"the budget needs {', '.join(missing)}")
    value = {name: _positive(name, gains[name]) for name in names}
    gain = value["ip_a"] * value["rp_ohm"] * value["kappa_p_per_v"]
    zero = value["ii_a"] * value["kappa_i_per_v"] / (value["ci_f"] * gain)
    pole = 1 / (value["rp_ohm"] * value["cp_f"])
    return Loop(gain, value["reference_hz"], zero, pole, 0.5 / value["reference_hz"])


def figures(gains):
    loop = loop_from_gains(gains)
    return {"k": loop.gain, "fz_hz": loop.zero_rad / (2 * math.pi), "fp_hz": loop.pole_rad / (2 * math.pi),
            "crossover_hz": loop.crossover_hz(), "pm_deg": loop.phase_margin_deg(), "bw_hz": loop.bandwidth_hz()}
