"""Held-out gate statistics"""

import math

import numpy as np
from scipy.special import ndtr

from .fit import FitError, empirical_yield

# levels k of the judged quantiles, at Phi(k)
LEVELS = (-2.0, -1.0, 1.0, 2.0)
QUANTILE_METHOD = "linear"
QUANTITIES = ("delay", "slew")

# The project's joint model. Its Y is judged by the held-out gate and reported to
# the user; the other three models are reported beside it as scores.
YIELD_MODEL = "split normal"

# the classes, each with one bound
LVF_CLASSES = ("delay_quantile", "slew_quantile", "delay_scale", "slew_scale")

# Judge Y with one class a fit run, because the both run's 200 samples and the
# mismatch run's 50 give errors of different size, and a shared bound would be the larger.
YIELD_CLASSES = {"both": "yield_both", "mismatch": "yield_mismatch"}
CLASSES = LVF_CLASSES + tuple(YIELD_CLASSES.values())


class GateError(Exception):
    pass


def yield_class(run):
    """The Y class that judges the pairs of one fit run."""
    if run not in YIELD_CLASSES:
        raise GateError(f"no Y class for the {run!r} run, only for {', '.join(YIELD_CLASSES)}")
    return YIELD_CLASSES[run]


def _samples(values, where):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise GateError(f"{where}: samples are not numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise GateError(f"{where}: samples must be one list of at least two values")
    if not np.all(np.isfinite(values)):
        raise GateError(f"{where}: samples hold a NaN or infinite value")
    if np.ptp(values) == 0:
        raise GateError(f"{where}: samples have no spread")
    return values


def empirical_quantiles(values, levels=LEVELS, where="samples"):
    """Sample quantiles at Phi(k) for each level k."""
    values = _samples(values, where)
    return np.quantile(values, ndtr(np.asarray(levels, dtype=float)), method=QUANTILE_METHOD)


def held_out_sigma(values, where="samples"):
    """Sample standard deviation (ddof 1), the unit of every quantile error."""
    return float(np.std(_samples(values, where), ddof=1))


def implied_quantiles(nominal, early, late, levels=LEVELS):
    """nominal + k late for k > 0 and nominal + k early for k < 0, as OpenSTA reads LVF."""
    levels = np.asarray(levels, dtype=float)
    nominal, early, late = (np.asarray(value, dtype=float)[..., None] for value in (nominal, early, late))
    return nominal + levels * np.where(levels > 0, late, early)


def quantile_errors(implied, empirical, sigma):
    """(implied - empirical) / sigma, one row a point and one column a level."""
    implied, empirical = np.asarray(implied, dtype=float), np.asarray(empirical, dtype=float)
    sigma = np.asarray(sigma, dtype=float)
    if implied.shape != empirical.shape or sigma.shape != implied.shape[:-1]:
        raise GateError(f"quantile arrays disagree in shape ({implied.shape}, {empirical.shape}, "
                        f"{sigma.shape})")
    if not np.all(sigma > 0):
        raise GateError("a held-out sigma is not positive")
    return (implied - empirical) / sigma[..., None]


def scale_statistic(nominal, implied, empirical, sigma, levels=LEVELS):
    """ln of the written spread over the held-out spread about the nominal, pooled.

    Each point's quantile offsets sign(k) (q - nominal) are summed in units of its
    held-out sigma over every point and level, once for the library's quantiles and
    once for the held-out ones. The nominal cancels between the two sides of a point,
    so the held-out sum is the pooled width between its quantiles.
    """
    signs = np.sign(np.asarray(levels, dtype=float))
    nominal, sigma = np.asarray(nominal, dtype=float), np.asarray(sigma, dtype=float)
    implied, empirical = np.asarray(implied, dtype=float), np.asarray(empirical, dtype=float)

    # refuse shapes that numpy would broadcast, such as one sigma for every point
    shape = nominal.shape + signs.shape
    if implied.shape != shape or empirical.shape != shape or sigma.shape != nominal.shape:
        raise GateError(f"scale arrays disagree in shape (nominal {nominal.shape}, implied {implied.shape}, "
                        f"empirical {empirical.shape}, sigma {sigma.shape})")
    if not all(np.all(np.isfinite(values)) for values in (nominal, sigma, implied, empirical)):
        raise GateError("a nominal, quantile or sigma of the scale is a NaN or infinite value")
    if not np.all(sigma > 0):
        raise GateError("a held-out sigma is not positive")
    written = float(np.sum(signs * (implied - nominal[..., None]) / sigma[..., None]))
    measured = float(np.sum(signs * (empirical - nominal[..., None]) / sigma[..., None]))
    if not measured > 0:
        raise GateError(f"the held-out quantiles have no spread about the nominal ({measured:.4g})")
    if not written > 0:
        raise GateError(f"the library's quantiles have no spread about the nominal ({written:.4g})")
    return math.log(written / measured)


def judge_points(tables, samples, points, levels=LEVELS):
    """Quantile errors and scale of one quantity of one arc edge.

    tables holds the library's nominal, early and late tables, each with
    lookup(slew, load) in the samples' units; samples maps each point name to its
    held-out values and points maps it to (slew, load).
    """
    names = list(points)
    if set(names) != set(samples):
        raise GateError(f"held-out points {sorted(samples)} differ from the judged points {sorted(names)}")
    nominal = np.array([tables["nominal"].lookup(*points[name]) for name in names])
    early = np.array([tables["early"].lookup(*points[name]) for name in names])
    late = np.array([tables["late"].lookup(*points[name]) for name in names])
    if not (np.all(early > 0) and np.all(late > 0)):
        raise GateError("a written sigma is not positive")
    empirical = np.array([empirical_quantiles(samples[name], levels, name) for name in names])
    sigma = np.array([held_out_sigma(samples[name], name) for name in names])
    implied = implied_quantiles(nominal, early, late, levels)
    errors = quantile_errors(implied, empirical, sigma)
    return {"points": names, "levels": list(levels), "nominal": nominal, "early": early, "late": late,
            "implied": implied, "empirical": empirical, "sigma": sigma, "errors": errors,
            "scale": scale_statistic(nominal, implied, empirical, sigma, levels)}


def yield_errors(model_yield, d, p, d0s, p0s):
    """Model Y less the held-out samples' Y on the budget grid, rows D0 and columns P0."""
    model_yield = np.asarray(model_yield, dtype=float)
    d, p = np.asarray(d, dtype=float), np.asarray(p, dtype=float)
    if d.ndim != 1 or d.shape != p.shape or d.size == 0:
        raise GateError("held-out D and P must be one-dimensional, equally long and not empty")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(p))):
        raise GateError("held-out D or P holds a NaN or infinite value")

    # check the budgets, because a NaN budget is met by no sample and would pass unseen
    d0s, p0s = np.asarray(d0s, dtype=float), np.asarray(p0s, dtype=float)
    if d0s.ndim != 1 or p0s.ndim != 1 or d0s.size == 0 or p0s.size == 0:
        raise GateError("budgets D0 and P0 must each be one list of numbers")
    if not (np.all(np.isfinite(d0s)) and np.all(np.isfinite(p0s))):
        raise GateError("a budget D0 or P0 is a NaN or infinite value")
    if model_yield.shape != (len(d0s), len(p0s)):
        raise GateError(f"model Y grid {model_yield.shape} is not {len(d0s)} x {len(p0s)} budgets")
    if not np.all(np.isfinite(model_yield)):
        raise GateError("a model Y is a NaN or infinite value")
    if not np.all((model_yield >= 0) & (model_yield <= 1)):
        raise GateError("a model Y lies outside 0 .. 1")
    try:
        counted = empirical_yield(d, p, d0s, p0s)
    except FitError as error:
        raise GateError(str(error)) from None
    return model_yield - counted


def worst(items):
    """The item with the largest |value| from (value, label) pairs; the first wins a tie."""
    best = None
    for value, label in items:
        if not math.isfinite(value):
            raise GateError(f"{label}: error is not a finite number")
        if best is None or abs(value) > abs(best[0]):
            best = (value, label)
    if best is None:
        raise GateError("nothing to judge")
    return best
