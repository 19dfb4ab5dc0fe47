"""Early and late sigma of one variable"""

import math

import numpy as np
from scipy import optimize
from scipy.special import ndtr, ndtri

from .density import CLAMP

# OpenSTA's sta_pocv_quantile; the late bound nominal + K sigma lands on the fitted Phi(K) quantile
K = 3.0
MIN_SAMPLES = 20
SEARCH_POINTS = 401


class LvfError(Exception):
    pass


def split_normal_cdf(x, mode, left, right):
    """P(X <= x) for the split normal with sigma left below the mode and right above it."""
    x = np.asarray(x, dtype=float)
    share = left / (left + right)
    below = 2.0 * share * ndtr((x - mode) / left)
    above = share + 2.0 * (1.0 - share) * (ndtr((x - mode) / right) - 0.5)
    return np.where(x < mode, below, above)


def split_normal_quantile(probability, mode, left, right, upper=False):
    """The value with probability below it, or above it when upper is set.

    Each side's branch works from its own tail probability, so no 1 - tiny is formed
    and either tail holds its accuracy out to about 37 sigma. A probability of 0 or 1
    gives an infinite value, and one outside 0 .. 1 or a NaN gives NaN.
    """
    probability = np.asarray(probability, dtype=float)
    share = left / (left + right)

    # take each side's tail probability from the form given
    if upper:
        below, above = 1.0 - probability, probability
    else:
        below, above = probability, 1.0 - probability

    # compute both branches, either giving a NaN where it is not chosen
    with np.errstate(invalid="ignore", divide="ignore"):
        low = mode + left * ndtri(below / (2.0 * share))
        high = mode - right * ndtri(above / (2.0 * (1.0 - share)))
    upper_side = above <= 1.0 - share if upper else below > share
    values = np.where(upper_side, high, low)
    return np.where((probability >= 0.0) & (probability <= 1.0), values, np.nan)


def _profile(ordered, modes):
    """A^(1/3) + B^(1/3) at each trial mode, with A and B the summed squared offsets below and above."""
    modes = np.atleast_1d(np.asarray(modes, dtype=float))
    below_count = np.searchsorted(ordered, modes, side="left")
    sums = np.concatenate(([0.0], np.cumsum(ordered)))
    squares = np.concatenate(([0.0], np.cumsum(ordered ** 2)))
    count = ordered.size
    below = squares[below_count] - 2.0 * modes * sums[below_count] + below_count * modes ** 2
    above = ((squares[count] - squares[below_count]) - 2.0 * modes * (sums[count] - sums[below_count])
             + (count - below_count) * modes ** 2)
    below, above = np.maximum(below, 0.0), np.maximum(above, 0.0)
    return np.cbrt(below) + np.cbrt(above), below, above


def fit_split_normal(values):
    """Maximum-likelihood split normal of one variable as {mode, left, right}.

    For a given mode the likelihood is greatest at left = A^(1/3) c and right =
    B^(1/3) c, with A and B the summed squared offsets below and above it and
    c = sqrt((A^(1/3) + B^(1/3)) / n), so the fit minimises A^(1/3) + B^(1/3)
    over the mode alone.
    """
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LvfError("samples are not numbers") from None
    if values.ndim != 1:
        raise LvfError(f"samples must form one list, not an array of shape {values.shape}")
    if values.size < MIN_SAMPLES:
        raise LvfError(f"{values.size} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(values)):
        raise LvfError("samples hold a NaN or infinite value")
    if np.ptp(values) == 0:
        raise LvfError("samples have no spread")

    # work in the samples' own units, because delays of 1e-10 s lose digits in the sums
    centre, spread = float(np.mean(values)), float(np.std(values))
    ordered = np.sort((values - centre) / spread)

    # Descend from the median to the nearest minimum, within the quantiles that a
    # clamped factor allows. The global minimum often lies on the outermost sample
    # (a half normal) at 50 samples, and that is no fit.
    share = 1.0 / (1.0 + CLAMP[1] ** 2)
    modes = np.linspace(*np.quantile(ordered, (share, 1.0 - share)), SEARCH_POINTS)
    profile = _profile(ordered, modes)[0]
    best = int(np.argmin(np.abs(modes - np.median(ordered))))
    while True:
        step = min((best - 1, best + 1), key=lambda i: profile[i] if 0 <= i < modes.size else np.inf)
        if not 0 <= step < modes.size or profile[step] >= profile[best]:
            break
        best = step
    result = optimize.minimize_scalar(lambda mode: float(_profile(ordered, mode)[0][0]),
                                      bounds=(modes[max(best - 1, 0)], modes[min(best + 1, modes.size - 1)]),
                                      method="bounded", options={"xatol": 1e-10})
    if min(result.x - modes[0], modes[-1] - result.x) < 1e-8 * (modes[-1] - modes[0]):
        raise LvfError("the likelihood rises to the end of the mode's range, so no split normal fits")
    total, below, above = _profile(ordered, result.x)
    scale = math.sqrt(float(total[0]) / ordered.size)
    left, right = float(np.cbrt(below[0])) * scale, float(np.cbrt(above[0])) * scale

    # the joint models' clamp on the skewness factor holds here too
    gamma = math.sqrt(right / left)
    if not CLAMP[0] < gamma < CLAMP[1]:
        raise LvfError(f"skewness factor {gamma:.3g} is outside {CLAMP[0]} .. {CLAMP[1]}")
    return {"mode": centre + spread * float(result.x), "left": spread * left, "right": spread * right}


def sigmas(fitted, nominal, k=K):
    """Early and late sigma about the nominal value that OpenSTA adds k of."""
    low = float(split_normal_quantile(ndtr(-k), fitted["mode"], fitted["left"], fitted["right"]))
    high = float(split_normal_quantile(ndtr(-k), fitted["mode"], fitted["left"], fitted["right"], upper=True))
    early, late = (nominal - low) / k, (high - nominal) / k
    if not (early > 0 and late > 0):
        raise LvfError(f"sigma not positive (early {early:.4g}, late {late:.4g}) about the "
                       f"nominal {nominal:.6g}")
    return early, late
