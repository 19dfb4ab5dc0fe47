"""Sentinel statistics"""

import math

import numpy as np
from scipy.special import ndtr, ndtri
from scipy.stats import binom

from . import fit
from .density import FitError, SplitNormal
from .gates import GateError

# Each sentinel fails at a false alarm of 1e-3 under its null. The swap sentinel
# fails on one side, where the written asymmetry opposes the held-out one. The
# linear-leakage sentinel fails on either side, by the held-out count's own tail.
FALSE_ALARM = 1e-3
SWAP_THRESHOLD = float(-ndtri(FALSE_ALARM))

# the held-out quantile asymmetry is taken at Phi(-1), the median and Phi(1)
ASYMMETRY_LEVELS = (-1.0, 0.0, 1.0)
QUANTILE_METHOD = "linear"

# row resamples of each held-out run behind the swap sentinel's standard error
RESAMPLES = 1000
SEED = 20

# the leakage-tail budget: P0 at this quantile of the fit run's P, D0 open
TAIL_QUANTILE = 0.02

# central differences of the tail Y, in parts of each parameter's standard error
STEP = 1e-3

# Gauss-Hermite nodes over the tail Y's fit error in the held-out count's mixture
NODES = 64


def _matrix(values, where):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise GateError(f"{where}: samples are not numbers") from None
    if values.ndim != 2 or values.shape[0] < 2 or values.shape[1] == 0:
        raise GateError(f"{where}: samples must form rows of at least two samples and one column")
    if not np.all(np.isfinite(values)):
        raise GateError(f"{where}: samples hold a NaN or infinite value")
    return values


# Swap sentinel

def quantile_asymmetry(values, axis=-1):
    """(q(Phi(1)) - median) - (median - q(Phi(-1))) along one axis."""
    low, middle, high = np.quantile(values, ndtr(np.asarray(ASYMMETRY_LEVELS)), axis=axis, method=QUANTILE_METHOD)
    return high + low - 2.0 * middle


def held_out_asymmetries(runs, resamples=RESAMPLES, seed=SEED):
    """Quantile asymmetry and sigma of every held-out column, and of each of its row resamples.

    runs maps a run name to (columns, rows by columns). The rows of one run are
    resampled together, so that the resamples keep the correlation between its
    columns; the runs are independent. Returns {(run, column): (asymmetry,
    sigma, resampled asymmetries, resampled sigmas)}.
    """
    if not isinstance(resamples, int) or resamples < 2:
        raise GateError(f"{resamples!r} resamples, at least 2 are needed")
    rng = np.random.default_rng(seed)
    found = {}
    for run in sorted(runs):
        columns, values = runs[run]
        values = _matrix(values, f"held-out run {run}")
        if len(columns) != values.shape[1] or len(set(columns)) != len(columns):
            raise GateError(f"held-out run {run}: {len(columns)} column names for {values.shape[1]} columns, "
                            "or a name repeated")
        count = values.shape[0]
        rows = rng.integers(0, count, size=(resamples, count))
        for position, column in enumerate(columns):
            own = values[:, position]
            sigma = float(np.std(own, ddof=1))
            if not sigma > 0:
                raise GateError(f"held-out run {run} {column}: samples have no spread")
            drawn = own[rows]
            sigmas = np.std(drawn, axis=1, ddof=1)
            if not np.all(sigmas > 0):
                raise GateError(f"held-out run {run} {column}: a row resample has no spread")
            found[(run, column)] = (float(quantile_asymmetry(own)), sigma, quantile_asymmetry(drawn, axis=1), sigmas)
    return found


def swap_statistic(pairs, asymmetries):
    """The written sigma pairs' asymmetry against the held-out asymmetry, pooled, with its standard error.

    Each pair is a mapping with early, late, run, column and label. Its term is
    (late - early) times the held-out quantile asymmetry at its column, both in
    held-out sigmas. The standard error is the spread of the pooled sum over the
    held-out row resamples of held_out_asymmetries. A swapped pair turns its term
    negative wherever the held-out run is skewed.
    """
    if not pairs:
        raise GateError("the swap sentinel has no sigma pair to pool")
    total, resampled, terms = 0.0, None, []
    for pair in pairs:
        key = (pair.get("run"), pair.get("column"))
        if key not in asymmetries:
            raise GateError(f"{pair.get('label')}: no held-out column {key[1]} in run {key[0]}")
        early, late = pair.get("early"), pair.get("late")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                   for value in (early, late)):
            raise GateError(f"{pair.get('label')}: sigma pair ({early!r}, {late!r}) is not two positive numbers")
        asymmetry, sigma, drawn, sigmas = asymmetries[key]
        term = (late - early) * asymmetry / sigma ** 2
        total += term
        terms.append([term, pair["label"]])
        more = (late - early) * drawn / sigmas ** 2
        resampled = more if resampled is None else resampled + more
    error = float(np.std(resampled, ddof=1))
    if not (math.isfinite(error) and error > 0):
        raise GateError(f"the pooled asymmetry has no spread over its resamples ({error!r})")
    runs = {}
    for pair in pairs:
        runs[pair["run"]] = runs.get(pair["run"], 0) + 1
    terms.sort(key=lambda item: item[0])
    return {"statistic": total, "standard_error": error, "z": total / error, "pairs": len(pairs),
            "by_run": runs, "most_opposed": terms[:3], "most_agreeing": terms[::-1][:3]}


def swap_verdict(result, threshold=SWAP_THRESHOLD):
    return result["z"] >= -threshold


# Linear-leakage sentinel

def log_spread(values, where="leakage"):
    """Sample sigma (ddof 1) of ln P."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise GateError(f"{where}: samples are not numbers") from None
    if values.ndim != 1 or values.size < 2:
        raise GateError(f"{where}: samples must be one list of at least two values")
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise GateError(f"{where}: a leakage sample is not a positive number")
    return float(np.std(np.log(values), ddof=1))


def widest(spreads):
    """The (spread, label) with the widest spread; the first wins a tie."""
    best = None
    for spread, label in spreads:
        if not (isinstance(spread, (int, float)) and math.isfinite(spread)):
            raise GateError(f"{label}: spread {spread!r} is not a finite number")
        if best is None or spread > best[0]:
            best = (spread, label)
    if best is None:
        raise GateError("no leakage state to choose from")
    return best


def tail_budget(values):
    """P0 at TAIL_QUANTILE of the fit run's P."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise GateError("the fit run's P must be one list of at least two finite values")
    return float(np.quantile(values, TAIL_QUANTILE, method=QUANTILE_METHOD))


def _tail(parameters, y0):
    return float(SplitNormal(**dict(zip(SplitNormal.PARAMETERS, parameters))).yield_at(np.inf, y0))


def tail_yield(parameters, covariance, y0):
    """Split normal Y with D0 open at y0 on the model's leakage axis, and its delta-method error.

    parameters maps SplitNormal.PARAMETERS to the fit and covariance is theirs in that order.
    """
    names = SplitNormal.PARAMETERS
    try:
        vector = np.array([float(parameters[name]) for name in names])
        covariance = np.asarray(covariance, dtype=float)
    except (KeyError, TypeError, ValueError):
        raise GateError(f"the split normal fit needs the parameters {', '.join(names)} and their covariance") from None
    if covariance.shape != (len(names), len(names)) or not np.all(np.isfinite(covariance)):
        raise GateError(f"the split normal covariance is not a finite {len(names)} x {len(names)} matrix")
    if not (np.all(np.isfinite(vector)) and math.isfinite(y0)):
        raise GateError("a split normal parameter or the budget is not a finite number")
    try:
        value = _tail(vector, y0)
    except FitError as error:
        raise GateError(f"split normal: {error}") from None

    # step each parameter by a part of its error, one-sided where a step leaves the model's range
    gradient = np.zeros(len(names))
    for position in range(len(names)):
        step = STEP * math.sqrt(max(covariance[position, position], 0.0))
        if step == 0:
            continue
        shifted = []
        for sign in (1.0, -1.0):
            trial = vector.copy()
            trial[position] += sign * step
            try:
                shifted.append((sign, _tail(trial, y0)))
            except FitError:
                continue
        if len(shifted) == 2:
            gradient[position] = (shifted[0][1] - shifted[1][1]) / (2.0 * step)
        elif shifted:
            gradient[position] = shifted[0][0] * (shifted[0][1] - value) / step
        else:
            raise GateError(f"split normal: no step of {names[position]} stays inside the model's range")
    variance = float(gradient @ covariance @ gradient)
    if not (math.isfinite(variance) and variance >= 0):
        raise GateError(f"the tail Y has no variance from its fit ({variance!r})")
    return value, math.sqrt(variance)


def count_probabilities(model, fit_error, count):
    """P(K = j) for j = 0 .. count, with K binomial at a Y drawn from N(model, fit_error) clipped to 0 .. 1."""
    if fit_error > 0:
        nodes, weights = np.polynomial.hermite.hermgauss(NODES)
        yields = np.clip(model + math.sqrt(2.0) * fit_error * nodes, 0.0, 1.0)
        weights = weights / math.sqrt(math.pi)
    else:
        yields, weights = np.array([model]), np.array([1.0])
    return weights @ binom.pmf(np.arange(count + 1)[None, :], count, yields[:, None])


def two_sided_probability(probabilities, counted):
    """Twice the smaller tail at the count, at most 1."""
    low = float(np.sum(probabilities[:counted + 1]))
    high = float(np.sum(probabilities[counted:]))
    return min(1.0, 2.0 * min(low, high))


def leakage_statistic(model_yields, model_errors, held, p0):
    """Model Y at the leakage-tail budget against the held-out count, with fit and held-out errors combined.

    model_yields and model_errors are the tail Y and its fit error of each pair of
    the chosen state. Their mean is the model Y, and the fit error is taken as the
    mean error, because the pairs share the state's samples. The held-out count
    below P0 is judged by its two-sided tail probability under a binomial whose
    Y spreads by the fit error, because at a Y near 0.02 and 200 samples the
    normal z of the fraction is too light in its tails. z is given beside it.
    """
    yields = np.asarray(model_yields, dtype=float)
    errors = np.asarray(model_errors, dtype=float)
    if yields.ndim != 1 or yields.size == 0 or yields.shape != errors.shape:
        raise GateError("the tail Y and its errors must be two equally long lists, not empty")
    if not (np.all(np.isfinite(yields)) and np.all(np.isfinite(errors)) and np.all(errors >= 0)):
        raise GateError("a tail Y or its error is not a finite number")
    if not np.all((yields >= 0) & (yields <= 1)):
        raise GateError("a tail Y lies outside 0 .. 1")
    held = np.asarray(held, dtype=float)
    if held.ndim != 1 or held.size < 2 or not np.all(np.isfinite(held)):
        raise GateError("the held-out P must be one list of at least two finite values")
    if not math.isfinite(p0):
        raise GateError(f"the leakage-tail budget {p0!r} is not a finite number")
    model = float(np.mean(yields))
    fit_error = float(np.mean(errors))
    below = int(np.sum(held <= p0))
    error = math.sqrt(fit_error ** 2 + model * (1.0 - model) / held.size)
    if not error > 0:
        raise GateError("the tail Y has no standard error")
    probability = two_sided_probability(count_probabilities(model, fit_error, held.size), below)
    return {"model": model, "held_out": below / held.size, "below": below, "fit_error": fit_error,
            "standard_error": error, "z": (model - below / held.size) / error, "probability": probability,
            "pairs": int(yields.size), "held_out_count": int(held.size), "p0": float(p0)}


def leakage_verdict(result, false_alarm=FALSE_ALARM):
    return result["probability"] >= false_alarm


def tail_yields(pairs, p0):
    """Tail Y and its error of each fitted pair, on the fit's own leakage axis.

    pairs holds (label, model record) for the chosen state; a pair without a fit
    makes the sentinel fail, because its Y cannot be judged.
    """
    y0 = float(fit.leakage_axis(np.asarray([p0], dtype=float))[0])
    yields, errors, unfitted = [], [], []
    for label, model in pairs:
        if not isinstance(model, dict) or "failure" in model or "fit" not in model or "covariance" not in model:
            reason = model.get("failure", "no fit or covariance") if isinstance(model, dict) else "no model record"
            unfitted.append(f"{label}: {reason}")
            continue
        value, error = tail_yield(model["fit"], model["covariance"], y0)
        yields.append(value)
        errors.append(error)
    return yields, errors, unfitted
