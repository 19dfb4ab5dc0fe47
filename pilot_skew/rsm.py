"""Response surface from a central composite design"""

import math
from dataclasses import dataclass, replace
from itertools import combinations

import numpy as np
import pydoe
from scipy import stats

from .fit import QUANTILE_METHOD, empirical_yield, moments

MAX_VARIABLES = 6
CENTRE = "centre"
COMPARED_QUANTILES = (0.01, 0.50, 0.99)


class RsmError(Exception):
    pass


@dataclass(frozen=True)
class Screening:
    """One-at-a-time screening of every variable at z = -1, 0 and +1.

    slopes, curvatures and shares map a response to a map of variable to value;
    scores maps a variable to the sum of its shares over all responses.
    """
    variables: tuple
    responses: tuple
    centre: dict
    slopes: dict
    curvatures: dict
    shares: dict
    scores: dict


@dataclass(frozen=True)
class Quadratic:
    """One response as a quadratic in the chosen variables plus linear terms in the others.

    cross maps a pair of chosen variables (in chosen order) to its coefficient;
    remainder maps each unchosen variable to its screening slope.
    """
    constant: float
    linear: dict
    squares: dict
    cross: dict
    remainder: dict
    rms: float
    remainder_share: float

    @property
    def mean(self):
        return self.constant + sum(self.squares.values())

    @property
    def variance(self):
        return self.quadratic_variance + self.remainder_variance

    @property
    def quadratic_variance(self):
        return (sum(b * b for b in self.linear.values())
                + 2.0 * sum(b * b for b in self.squares.values())
                + sum(b * b for b in self.cross.values()))

    @property
    def remainder_variance(self):
        return sum(s * s for s in self.remainder.values())


@dataclass(frozen=True)
class Surface:
    """Quadratics of every response; variables lists every screened variable in draw order."""
    variables: tuple
    chosen: tuple
    responses: dict


def _names(variables, what):
    names = tuple(variables)
    if not names:
        raise RsmError(f"{what}: no variables given")
    seen = set()
    for name in names:
        if not isinstance(name, str) or not name:
            raise RsmError(f"{what}: variable {name!r} is not a name")
        if name in seen:
            raise RsmError(f"{what}: variable {name} is listed twice")
        seen.add(name)
    return names


def _value(run, response, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise RsmError(f"run {run}: response {response} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise RsmError(f"run {run}: response {response} is {number}")
    return number


def _results(labels, results, responses=None, reference="the centre run"):
    """Check that every run has a finite value of every response and return them as floats.

    With responses None the first label's response names set the list.
    """
    extra = sorted(map(str, set(results) - set(labels)))
    if extra:
        raise RsmError(f"results for runs that were not asked for: {', '.join(extra)}")
    missing = [label for label in labels if label not in results]
    if missing:
        raise RsmError(f"runs without a result: {', '.join(missing)}")
    if responses is None:
        responses = tuple(results[labels[0]])
        if not responses:
            raise RsmError(f"run {labels[0]} has no responses")

    # compare each run's responses with the list
    wanted = set(responses)
    checked = {}
    for label in labels:
        values = results[label]
        lacking = [name for name in responses if name not in values]
        if lacking:
            raise RsmError(f"run {label} lacks responses {', '.join(lacking)}")
        unknown = sorted(set(values) - wanted)
        if unknown:
            raise RsmError(f"run {label} has responses that {reference} lacks: {', '.join(unknown)}")
        checked[label] = {name: _value(label, name, values[name]) for name in responses}
    return responses, checked


def _runs(runs, names, design, stray):
    """The runs as a list with their labels, refusing a repeated label or a stray variable."""
    runs = list(runs)
    labels = [label for label, _ in runs]
    if len(set(labels)) != len(labels):
        raise RsmError(f"{design} runs repeat a label")
    for label, point in runs:
        others = sorted(set(point) - set(names))
        if others:
            raise RsmError(f"{design} run {label} sets {stray} variables {', '.join(others)}")
    return runs, labels


def screening_runs(variables):
    """The 2T + 1 screening runs, the centre first, then each variable at -1 and at +1."""
    names = _names(variables, "screening")
    runs = [(CENTRE, {name: 0.0 for name in names})]
    for name in names:
        for label, z in ((f"low:{name}", -1.0), (f"high:{name}", 1.0)):
            point = {other: 0.0 for other in names}
            point[name] = z
            runs.append((label, point))
    return runs


def _find_run(runs, names, name, z):
    for label, point in runs:
        if all(point.get(other, 0.0) == (z if other == name else 0.0) for other in names):
            return label
    where = "the centre" if name is None else f"{name} at {z:+g}"
    raise RsmError(f"no screening run puts {where} with the other variables at 0")


def screen(variables, runs, results):
    """Linear slopes, curvatures, variance shares and pooled scores of every variable."""
    names = _names(variables, "screening")
    runs, labels = _runs(runs, names, "screening", "unknown")

    # locate the centre and the -1 and +1 runs of each variable
    centre = _find_run(runs, names, None, 0.0)
    low = {name: _find_run(runs, names, name, -1.0) for name in names}
    high = {name: _find_run(runs, names, name, 1.0) for name in names}
    ordered = [centre] + [label for label in labels if label != centre]
    responses, values = _results(ordered, results)

    # slope and curvature of every response and variable
    slopes, curvatures, shares = {}, {}, {}
    for response in responses:
        y0 = values[centre][response]
        slopes[response] = {name: (values[high[name]][response] - values[low[name]][response]) / 2.0
                            for name in names}
        curvatures[response] = {name: values[high[name]][response] + values[low[name]][response] - 2.0 * y0
                                for name in names}

        # share of the linear variance, none for a flat response
        total = sum(s * s for s in slopes[response].values())
        shares[response] = {name: (s * s / total if total > 0.0 else 0.0)
                            for name, s in slopes[response].items()}

    scores = {name: sum(shares[response][name] for response in responses) for name in names}
    return Screening(names, tuple(responses), dict(values[centre]), slopes, curvatures, shares, scores)


def choose(scores, limit=MAX_VARIABLES):
    """The min(limit, T) variables with the highest pooled score, ties going to the lower name."""
    if isinstance(limit, bool) or not isinstance(limit, int):
        raise RsmError(f"limit {limit!r} is not a whole number")
    if limit > MAX_VARIABLES:
        raise RsmError(f"limit {limit} is above the {MAX_VARIABLES} variables a CCRD may hold")
    if limit < 1:
        raise RsmError(f"limit {limit} chooses no variable")
    if not scores:
        raise RsmError("no variables to choose from")
    for name, score in scores.items():
        if not math.isfinite(score):
            raise RsmError(f"variable {name} has score {score}")
    ranked = sorted(scores, key=lambda name: (-scores[name], name))
    return tuple(ranked[:limit])


def _design(t):
    """Coded CCRD matrix with one centre run and alpha = 2^(t/4)."""
    if t >= 2:
        return pydoe.ccdesign(t, center=(0, 1), alpha="rotatable", face="circumscribed")

    # ccdesign refuses a single factor, so build it from the same parts
    axial, _ = pydoe.star(1, alpha="rotatable")
    return np.vstack([pydoe.ff2n(1), axial, np.zeros((1, 1))])


def ccrd_runs(chosen):
    """The 2t + 2^t + 1 runs of the rotatable CCRD, in pyDOE's order: factorial, axial, centre."""
    names = _names(chosen, "CCRD")
    t = len(names)
    if t > MAX_VARIABLES:
        raise RsmError(f"{t} variables are more than the {MAX_VARIABLES} a CCRD may hold")
    alpha = 2.0 ** (t / 4.0)
    matrix = np.asarray(_design(t), dtype=float)
    if matrix.shape != (2 * t + 2 ** t + 1, t):
        raise RsmError(f"pyDOE gave a {matrix.shape} design for {t} variables")

    # label each row by its kind and check the kinds add up
    runs = []
    counts = {"factorial": 0, "axial": 0, CENTRE: 0}
    for row in matrix:
        nonzero = np.flatnonzero(row)
        if nonzero.size == 0:
            kind, label = CENTRE, CENTRE
        elif nonzero.size == t and np.all(np.abs(row) == 1.0):
            kind = "factorial"
            label = "factorial:" + "".join("+" if z > 0 else "-" for z in row)
        elif nonzero.size == 1 and math.isclose(abs(row[nonzero[0]]), alpha, rel_tol=1e-12):
            kind = "axial"
            side = "high" if row[nonzero[0]] > 0 else "low"
            label = f"axial:{side}:{names[nonzero[0]]}"
        else:
            raise RsmError(f"pyDOE gave a CCRD row {row.tolist()} that is neither factorial, "
                           "axial nor centre")
        counts[kind] += 1
        runs.append((label, {name: float(z) for name, z in zip(names, row)}))
    if counts != {"factorial": 2 ** t, "axial": 2 * t, CENTRE: 1}:
        raise RsmError(f"pyDOE gave {counts} runs for {t} variables")
    return runs


def _terms(chosen):
    pairs = list(combinations(range(len(chosen)), 2))
    return pairs, 1 + 2 * len(chosen) + len(pairs)


def _columns(z, pairs):
    """Constant, linear, square and cross columns of a quadratic in the columns of z."""
    parts = [np.ones((z.shape[0], 1)), z, z * z]
    if pairs:
        first, second = zip(*pairs)
        parts.append(z[:, list(first)] * z[:, list(second)])
    return np.hstack(parts)


def fit_surface(chosen, runs, results, screening):
    """Least-squares quadratic of every response on the CCRD, plus the screening slopes of the rest."""
    chosen = _names(chosen, "surface")
    unknown = [name for name in chosen if name not in screening.variables]
    if unknown:
        raise RsmError(f"chosen variables {', '.join(unknown)} were not screened")
    unchosen = tuple(name for name in screening.variables if name not in chosen)

    # coded matrix of the CCRD runs
    runs, labels = _runs(runs, chosen, "CCRD", "unchosen")
    z = np.array([[point.get(name, 0.0) for name in chosen] for _, point in runs], dtype=float)
    z = z.reshape(-1, len(chosen))
    pairs, count = _terms(chosen)
    design = _columns(z, pairs)
    if np.linalg.matrix_rank(design) < count:
        raise RsmError(f"the {len(runs)} CCRD runs do not determine the {count} terms of a quadratic "
                       f"in {len(chosen)} variables")

    # fit every response at once
    _, values = _results(labels, results, screening.responses, "the screening")
    y = np.array([[values[label][response] for response in screening.responses] for label in labels])
    coefficients, *_ = np.linalg.lstsq(design, y, rcond=None)
    residuals = y - design @ coefficients
    rms = np.sqrt(np.mean(residuals * residuals, axis=0))

    t = len(chosen)
    surfaces = {}
    for k, response in enumerate(screening.responses):
        b = coefficients[:, k]
        quadratic = Quadratic(
            constant=float(b[0]),
            linear={name: float(b[1 + i]) for i, name in enumerate(chosen)},
            squares={name: float(b[1 + t + i]) for i, name in enumerate(chosen)},
            cross={(chosen[i], chosen[j]): float(b[1 + 2 * t + n]) for n, (i, j) in enumerate(pairs)},
            remainder={name: screening.slopes[response][name] for name in unchosen},
            rms=float(rms[k]),
            remainder_share=0.0,
        )
        total = quadratic.variance
        share = quadratic.remainder_variance / total if total > 0.0 else 0.0
        surfaces[response] = replace(quadratic, remainder_share=share)
    return Surface(screening.variables, chosen, surfaces)


def predict(surface, count=100_000, *, seed):
    """Values of every response at count draws of z ~ N(0, 1), one draw giving every response."""
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise RsmError(f"count {count!r} is not a positive whole number")
    z = np.random.default_rng(seed).standard_normal((count, len(surface.variables)))
    column = {name: i for i, name in enumerate(surface.variables)}
    unchosen = [name for name in surface.variables if name not in surface.chosen]
    pairs, _ = _terms(surface.chosen)
    columns = _columns(z[:, [column[name] for name in surface.chosen]], pairs)
    rest = z[:, [column[name] for name in unchosen]]

    predicted = {}
    for response, quadratic in surface.responses.items():
        b = np.concatenate([[quadratic.constant],
                            [quadratic.linear[name] for name in surface.chosen],
                            [quadratic.squares[name] for name in surface.chosen],
                            [quadratic.cross[surface.chosen[i], surface.chosen[j]] for i, j in pairs]])
        slopes = np.array([quadratic.remainder[name] for name in unchosen], dtype=float)
        predicted[response] = columns @ b + rest @ slopes
    return predicted


def _sample(values, what):
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise RsmError(f"{what} values are empty")
    bad = np.count_nonzero(~np.isfinite(values))
    if bad:
        raise RsmError(f"{what} values hold {bad} that are NaN or infinite")
    return values


def _statistics(values):
    record = moments(values)
    quantiles = np.quantile(values, COMPARED_QUANTILES, method=QUANTILE_METHOD)
    for q, value in zip(COMPARED_QUANTILES, quantiles):
        record[f"q{round(q * 100):02d}"] = float(value)
    return record


def compare(predicted, samples):
    """Moments, 1, 50 and 99 % quantiles and KS distance of predicted against Monte Carlo values."""
    predicted = _sample(predicted, "predicted")
    samples = _sample(samples, "Monte Carlo")
    return {"predicted": _statistics(predicted),
            "monte_carlo": _statistics(samples),
            "ks": float(stats.ks_2samp(predicted, samples).statistic)}


def yield_grid(predicted_d, predicted_p, d0s, p0s):
    """Fraction of predicted pairs with D <= D0 and P <= P0, rows D0 and columns P0."""
    d = _sample(predicted_d, "predicted delay")
    p = _sample(predicted_p, "predicted leakage")
    if d.size != p.size:
        raise RsmError(f"{d.size} predicted delays do not pair with {p.size} predicted leakages")
    return empirical_yield(d, p, d0s, p0s)
