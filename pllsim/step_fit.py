import numpy as np
from scipy.optimize import least_squares

from pllsim.errors import MeasurementError

MINIMUM_CYCLES = 8
# a response whose step is smaller than this carries no loop gain to fit
MINIMUM_STEP = 1e-12


def response(gain, integral, start, offset, drift, count, spill=0.0, disturbance=None):
    """Phase error of a per-cycle type-II loop from its release, one value a reference cycle.

    At each edge the proportional pulse lands on Cp as one kick of gain times the error from offset, and
    VPROP then decays with Rp·Cp. The fraction spill of each kick that has not decayed by the next edge
    acts in the cycles after. The integral path adds integral times the error to a correction that it
    keeps. offset is the error the loop settles to, and drift the edge shift a cycle at release, which a
    ring running fast by a fraction x of its frequency makes x times the reference period.

    disturbance moves each REF_D edge later by its value, so the error that the PFD sees is the loop's own
    shift less it.
    """
    disturbance = np.zeros(count) if disturbance is None else disturbance
    errors = np.empty(count)
    shift = start
    kick = 0.0
    correction = drift
    for n in range(count):
        error = shift - disturbance[n]
        errors[n] = error
        left = error - offset
        kick = spill * kick + gain * left
        correction += integral * left
        shift = shift - (1.0 - spill) * kick - correction
    return errors


def _basis(gain, integral, count, spill):
    """Responses to a unit start, offset and drift, which the response is linear in."""
    return np.column_stack([response(gain, integral, 1.0, 0.0, 0.0, count, spill),
                            response(gain, integral, 0.0, 1.0, 0.0, count, spill),
                            response(gain, integral, 0.0, 0.0, 1.0, count, spill)])


def _linear_part(gain, integral, errors, held, spill, disturbance=None):
    """Start, offset and drift solved by least squares for one gain and integral strength, those given in held
    (offset and drift, None where free) kept, and the residual left."""
    basis = _basis(gain, integral, errors.size, spill)
    if disturbance is not None:
        errors = errors - response(gain, integral, 0.0, 0.0, 0.0, errors.size, spill, disturbance)
    values = [None, *held]
    target = errors - sum(value * basis[:, i] for i, value in enumerate(values) if value is not None)
    free = [i for i, value in enumerate(values) if value is None]
    solved, *_ = np.linalg.lstsq(basis[:, free], target, rcond=None)
    for i, value in zip(free, solved):
        values[i] = value
    return np.array(values), target - basis[:, free] @ solved


def _held(name, value, scale):
    """A figure for the fit to hold, scaled, or None where it is free."""
    if value is None:
        return None
    try:
        value = float(value) * scale
    except (TypeError, ValueError):
        raise MeasurementError(f"the {name} to hold, {value!r}, is not a number") from None
    if not np.isfinite(value):
        raise MeasurementError(f"the {name} to hold is not finite")
    return value


def fit(errors, reference_period=4e-9, frequency_error=None, filter_time=0.0, disturbance=None, offset=None):
    """K, integral strength, offset and release frequency error fitted to the errors after release.

    errors are FB minus REF_D in seconds, the first one at the first edge that the released loop acts on.
    Start, offset and drift enter linearly and are solved for each gain and integral strength, so only
    those two are searched. The frequency error is positive when the ring runs fast. A frequency error or
    offset (seconds) given is held instead of fitted.

    filter_time is Rp·Cp of the proportional path, and zero leaves the filter out. The pulse at an edge is
    taken as short against it: it puts a charge Ip·e on Cp, and VPROP then decays as exp(-t / (Rp·Cp)) from
    the edge. Its whole effect on the ring phase is K·e, with K = Ip·Rp·kappa_p, and exp(-T / (Rp·Cp)) of
    it is still to come at the next edge. VPROP is taken to be at rest at release.

    disturbance is a known shift of each REF_D edge (the DTC's uncancelled rounding, in seconds), which the
    loop answers like any other error. Its response is taken out before the fit, and None leaves it out.

    With all four free the fit is poorly conditioned, because the two slow poles of the loop, the offset
    and the drift can together follow a residual pattern of a picosecond. Hold a measured frequency error
    and a known static error where there are.

    The integral strength is bounded at zero. Over 40 cycles a loop with a negative integral strength, whose
    slow mode grows away from an offset of 10 to 20 ps, follows the tail of the true response about as
    closely as the true loop does, and a residual pattern of 3 ps peak to peak (the DTC's rounding over the
    modulator's cycle) tips the fit into that minimum at about half of its phases. A fit that ends on either
    bound raises.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < MINIMUM_CYCLES:
        raise MeasurementError(f"a step fit needs {MINIMUM_CYCLES} errors or more in one vector")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("an error of the step response is not finite")
    if not reference_period > 0:
        raise MeasurementError("the reference period must be positive")
    try:
        filter_time = float(filter_time)
    except (TypeError, ValueError):
        raise MeasurementError(f"the filter time {filter_time!r} is not a number") from None
    if not (np.isfinite(filter_time) and filter_time >= 0):
        raise MeasurementError(f"the filter time of {filter_time} s is not a time constant")
    spill = float(np.exp(-reference_period / filter_time)) if filter_time > 0 else 0.0
    if np.ptp(errors) < MINIMUM_STEP:
        raise MeasurementError(f"the response moves {np.ptp(errors) * 1e12:.3g} ps, so it holds no step")

    # picoseconds keep the residuals near unity
    scaled = errors * 1e12
    drift = _held("frequency error", frequency_error, reference_period * 1e12)
    settled = _held("offset", offset, 1e12)
    if disturbance is not None:
        disturbance = np.asarray(disturbance, dtype=float)
        if disturbance.shape != errors.shape or not np.all(np.isfinite(disturbance)):
            raise MeasurementError("the disturbance must be a finite vector, one value an error")
        disturbance = disturbance * 1e12

    def residuals(parameters):
        return _linear_part(parameters[0], parameters[1], scaled, (settled, drift), spill, disturbance)[1]

    best = None
    for gain in (0.05, 0.15, 0.4):
        for integral in (0.001, 0.01):
            found = least_squares(residuals, [gain, integral], bounds=([0.0, 0.0], [1.5, 0.5]),
                                  x_scale=[0.1, 0.01], xtol=1e-12, ftol=1e-12, gtol=1e-12)
            if best is None or found.cost < best.cost:
                best = found
    gain, integral = best.x
    (start, offset, drift), left = _linear_part(gain, integral, scaled, (settled, drift), spill, disturbance)
    if best.active_mask[0] or not 0 < gain < 1.5:
        raise MeasurementError(f"the fitted K of {gain:.4g} lies at a bound, so the response is not a loop's")
    if best.active_mask[1] or not 0 < integral < 0.5:
        raise MeasurementError(f"the fitted integral strength of {integral:.4g} a cycle lies at a bound, so the "
                               f"response is not a type-II loop's")
    return {"k": float(gain), "ki": float(integral), "start": start * 1e-12, "offset": offset * 1e-12,
            "frequency_error": drift * 1e-12 / reference_period,
            "residual_rms": float(np.sqrt(np.mean(left ** 2))) * 1e-12, "cycles": int(errors.size)}


def step_error(transistor, model):
    """The larger of the K and integral-strength differences of two fits, in % of the transistor fit."""
    differences = []
    for key in ("k", "ki"):
        reference = transistor[key]
        if not np.isfinite(reference) or reference == 0 or not np.isfinite(model[key]):
            raise MeasurementError(f"the transistor fit's {key} of {reference} cannot be compared")
        differences.append(abs(model[key] - reference) / abs(reference) * 100)
    return max(differences)
