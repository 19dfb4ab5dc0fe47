"""Split normal fit and LVF sigmas"""

import math
from statistics import NormalDist

import numpy as np
import pytest
from scipy import integrate, optimize
from scipy.special import ndtr

from pilot_skew.density import CLAMP
from pilot_skew.sigma import (K, MIN_SAMPLES, LvfError, fit_split_normal, sigmas, split_normal_cdf,
                              split_normal_quantile)

SKEWED = {"mode": 1.0, "left": 0.6, "right": 1.0}
NOMINAL = 1.05

# The profile is flat at its minimum, so rounding in its sums moves the fitted mode
# by a few 1e-8 of the spread when the samples are reordered or mirrored.
RESOLUTION = 1e-6

# Cases that do not behave as a correct fit should
KNOWN_MISSES = set()


def draw(count, seed, mode=1.0, left=0.6, right=1.0):
    """Split normal samples by the inverse CDF."""
    return split_normal_quantile(np.random.default_rng(seed).random(count), mode, left, right)


def quantile_samples(count, gamma):
    """Split normal at evenly spaced probabilities, left sigma 1 and factor gamma."""
    return split_normal_quantile((np.arange(count) + 0.5) / count, 0.0, 1.0, gamma ** 2)


def density(x, mode, left, right):
    scale = left if x < mode else right
    return math.sqrt(2.0 / math.pi) / (left + right) * math.exp(-0.5 * ((x - mode) / scale) ** 2)


def integrated_cdf(x, mode, left, right):
    """P(X <= x) by quadrature of the density, split at the mode."""
    def part(low, high):
        return integrate.quad(density, low, high, args=(mode, left, right), epsabs=1e-15, epsrel=1e-13)[0]
    if x <= mode:
        return part(-np.inf, x)
    return part(-np.inf, mode) + part(mode, x)


def log_likelihood(values, mode, left, right):
    if left <= 0 or right <= 0:
        return -np.inf
    scale = np.where(values < mode, left, right)
    return float(np.sum(0.5 * math.log(2.0 / math.pi) - math.log(left + right)
                        - 0.5 * ((values - mode) / scale) ** 2))


def standard_errors(count, mode, left, right):
    """Asymptotic errors of (mode, left, right) from the split normal's Fisher information."""
    total, half = left + right, math.sqrt(2.0 / math.pi)
    information = np.array([
        [1 / (left * right), -2 * half / (total * left), 2 * half / (total * right)],
        [-2 * half / (total * left), 3 / (total * left) - 1 / total ** 2, -1 / total ** 2],
        [2 * half / (total * right), -1 / total ** 2, 3 / (total * right) - 1 / total ** 2]])
    return np.sqrt(np.diag(np.linalg.inv(information)) / count)


def upper_tail(x, mode, left, right):
    """P(X > x), from ndtr of a negative argument above the mode."""
    share = left / (left + right)
    if x >= mode:
        return 2.0 * (1.0 - share) * ndtr(-(x - mode) / right)
    return 1.0 - float(split_normal_cdf(x, mode, left, right))


def outcome(values):
    try:
        fitted = fit_split_normal(values)
    except (LvfError, ValueError) as error:
        return f"{type(error).__name__}: {error}"
    return f"pass, gamma {math.sqrt(fitted['right'] / fitted['left']):.4f}"


def test_sigmas_match_quantiles_by_root_finding():
    early, late = sigmas(SKEWED, NOMINAL)

    # find both quantiles on the integrated density
    low, high = (optimize.brentq(lambda x: integrated_cdf(x, **SKEWED) - probability, -10.0, 10.0,
                                 xtol=1e-14) for probability in (ndtr(-K), ndtr(K)))
    print(f"  early {early:.10f} (root {(NOMINAL - low) / K:.10f}), "
          f"late {late:.10f} (root {(high - NOMINAL) / K:.10f})")
    assert late / early > 1.3
    assert early == pytest.approx((NOMINAL - low) / K, rel=1e-9)
    assert late == pytest.approx((high - NOMINAL) / K, rel=1e-9)


def test_cdf_and_quantile_are_inverse():
    share = SKEWED["left"] / (SKEWED["left"] + SKEWED["right"])
    probabilities = np.array([1e-6, ndtr(-K), 0.1, share, 0.5, 0.9, ndtr(K), 1 - 1e-6])
    values = split_normal_quantile(probabilities, **SKEWED)
    back = split_normal_cdf(values, **SKEWED)
    print(f"  quantiles {np.round(values, 4)}, worst CDF error {np.max(np.abs(back - probabilities)):.1e}")
    assert np.any(values < SKEWED["mode"]) and np.any(values > SKEWED["mode"])
    assert back == pytest.approx(probabilities, rel=1e-10, abs=1e-15)

    points = np.array([-2.0, 0.5, 1.0, 1.3, 4.0])
    assert split_normal_quantile(split_normal_cdf(points, **SKEWED), **SKEWED) == pytest.approx(points, rel=1e-10)


@pytest.mark.parametrize("left, right", [(1.4, 0.6), (0.6, 1.4)])
@pytest.mark.parametrize("z", [-30.0, -8.0, -3.0, 0.0, 3.0, 8.5, 12.0, 30.0])
def test_quantile_matches_root_finding_in_both_tails(z, left, right):
    mode = 1.0
    scale = left if z < 0 else right
    target = mode + scale * z

    # solve the lower tail on the CDF and the upper tail on its complement, in logs
    if z <= 0:
        probability = float(split_normal_cdf(target, mode, left, right))
        quantile = float(split_normal_quantile(probability, mode, left, right))
        tail = lambda x: math.log(split_normal_cdf(x, mode, left, right))
    else:
        probability = upper_tail(target, mode, left, right)
        quantile = float(split_normal_quantile(probability, mode, left, right, upper=True))
        tail = lambda x: -math.log(upper_tail(x, mode, left, right))
    root = optimize.brentq(lambda x: tail(x) - tail(target), target - scale, target + scale, xtol=1e-14, rtol=1e-15)
    print(f"  z {z:+5.1f}, left {left}, right {right}: probability {probability:.6e}, "
          f"quantile {quantile:.15f}, root {root:.15f}")
    assert quantile == pytest.approx(root, rel=0, abs=1e-12 * scale * max(1.0, abs(z)))
    assert quantile == pytest.approx(target, rel=0, abs=1e-12 * scale * max(1.0, abs(z)))


def test_lower_form_loses_the_far_upper_tail_where_the_upper_form_holds():
    probability = upper_tail(SKEWED["mode"] + 12.0 * SKEWED["right"], **SKEWED)
    lower = float(split_normal_quantile(1.0 - probability, **SKEWED))
    upper = float(split_normal_quantile(probability, **SKEWED, upper=True))
    print(f"  z 12: lower form {lower}, upper form {upper:.12f}")
    assert lower == np.inf
    assert upper == pytest.approx(SKEWED["mode"] + 12.0 * SKEWED["right"], rel=1e-13)


@pytest.mark.parametrize("upper", [False, True])
def test_quantile_ends_and_probabilities_out_of_range(upper):
    values = split_normal_quantile([0.0, 1.0, -1e-300, np.nextafter(1.0, 2.0), -0.5, 1.5, np.nan],
                                   **SKEWED, upper=upper)
    print(f"  upper {upper}: {values}")
    ends = [np.inf, -np.inf] if upper else [-np.inf, np.inf]
    assert list(values[:2]) == ends
    assert np.all(np.isnan(values[2:]))

    # check that probabilities just inside the range stay finite
    inside = split_normal_quantile([5e-324, 1e-300, np.nextafter(1.0, 0.0)], **SKEWED, upper=upper)
    assert np.all(np.isfinite(inside))

    # refuse a probability that is not a number
    with pytest.raises(ValueError):
        split_normal_quantile("late", **SKEWED, upper=upper)


@pytest.mark.parametrize("left, right", [(1.4, 0.6), (0.6, 1.4)])
def test_upper_form_matches_the_lower_form_away_from_tiny_tails(left, right):
    share = left / (left + right)
    tails = np.sort([1e-4, 1e-3, ndtr(-K), 0.1, 1.0 - share, share, 0.5, 0.9, 1.0 - ndtr(-K), 0.999])
    upper = split_normal_quantile(tails, 1.0, left, right, upper=True)
    lower = split_normal_quantile(1.0 - tails, 1.0, left, right)
    print(f"  left {left}, right {right}: worst difference {np.max(np.abs(upper - lower)):.1e}")
    assert upper == pytest.approx(lower, rel=0, abs=1e-12)
    assert np.all(np.diff(upper) < 0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("k", [K, 12.0])
def test_sigmas_match_a_hand_calculation(k, sign):
    values = sign * draw(2000, seed=31)
    fitted = fit_split_normal(values)
    nominal = float(np.median(values))
    early, late = sigmas(fitted, nominal, k)

    # work out both quantiles with the standard library's normal
    mode, left, right = fitted["mode"], fitted["left"], fitted["right"]
    share = left / (left + right)
    tail = 0.5 * math.erfc(k / math.sqrt(2.0))
    low = mode + left * NormalDist().inv_cdf(tail / (2.0 * share))
    high = mode - right * NormalDist().inv_cdf(tail / (2.0 * (1.0 - share)))
    hand_early, hand_late = (nominal - low) / k, (high - nominal) / k
    print(f"  k {k}: fit {fitted}, nominal {nominal:.6f}")
    print(f"  early {early:.12f} (hand {hand_early:.12f}), late {late:.12f} (hand {hand_late:.12f})")
    assert abs(early - late) > 0.1 * early
    assert early == pytest.approx(hand_early, rel=1e-9)
    assert late == pytest.approx(hand_late, rel=1e-9)


def test_fit_recovers_a_known_split_normal():
    truth = np.array([SKEWED["mode"], SKEWED["left"], SKEWED["right"]])
    errors = standard_errors(20000, *truth)
    fitted = fit_split_normal(draw(20000, seed=5))
    pulls = (np.array([fitted["mode"], fitted["left"], fitted["right"]]) - truth) / errors
    print(f"  fit {fitted}, errors {np.round(errors, 5)}, pulls {np.round(pulls, 2)}")
    assert np.all(np.abs(pulls) < 4)

    # measure the spread over other seeds against the worked-out errors
    repeats = np.array([list(fit_split_normal(draw(20000, seed)).values()) for seed in range(100, 132)])
    ratio = repeats.std(axis=0, ddof=1) / errors
    print(f"  measured over 32 seeds / worked out: {np.round(ratio, 2)}")
    assert np.all((ratio > 0.6) & (ratio < 1.5))


def test_fit_matches_a_direct_maximisation():
    values = draw(300, seed=11)
    fitted = fit_split_normal(values)
    at_fit = log_likelihood(values, **fitted)
    for name, start in (("fit", list(fitted.values())), ("truth", list(SKEWED.values()))):
        result = optimize.minimize(lambda p: -log_likelihood(values, *p), start, method="Nelder-Mead",
                                   options={"xatol": 1e-10, "fatol": 1e-12, "maxiter": 5000})
        print(f"  Nelder-Mead from the {name}: {-result.fun:.10f} at {np.round(result.x, 6)}, "
              f"fit {at_fit:.10f}")
        assert -result.fun - at_fit < 1e-7


@pytest.mark.parametrize("name, values, passes", [
    ("19 samples", quantile_samples(MIN_SAMPLES - 1, 1.0), False),
    ("20 samples", quantile_samples(MIN_SAMPLES, 1.0), True),
    ("NaN", np.where(np.arange(30) == 4, np.nan, quantile_samples(30, 1.3)), False),
    ("inf", np.where(np.arange(30) == 29, np.inf, quantile_samples(30, 1.3)), False),
    ("-inf", np.where(np.arange(30) == 0, -np.inf, quantile_samples(30, 1.3)), False),
    ("finite", quantile_samples(30, 1.3), True),
    ("no spread", np.full(30, 1e-10), False),
    ("spread 1e-6 of the value", 1e-10 + 1e-16 * quantile_samples(30, 1.3), True),
    ("2-d", quantile_samples(40, 1.3).reshape(20, 2), False),
    ("1-d", quantile_samples(40, 1.3), True),
    ("empty", [], False),
    ("None", None, False),
    ("text samples", ["late"] * 30, False),
])
def test_sample_limits(name, values, passes):
    result = outcome(values)
    print(f"  {name}: {result}")
    if name in KNOWN_MISSES:
        print("  (listed miss)")
    elif passes:
        assert result.startswith("pass")
    else:
        assert result.startswith("LvfError")


@pytest.mark.parametrize("name, values, passes", [
    ("half normal", np.abs(np.random.default_rng(2).standard_normal(2000)), False),
    ("log-normal, sigma 1.5", np.random.default_rng(3).lognormal(0.0, 1.5, 2000), False),
    ("gamma 5.1, 20000 quantiles", quantile_samples(20000, 5.1), False),
    ("gamma 1/5.1, 20000 quantiles", quantile_samples(20000, 1 / 5.1), False),
    ("gamma 4.9, 20000 quantiles", quantile_samples(20000, 4.9), True),
    ("gamma 1/4.9, 20000 quantiles", quantile_samples(20000, 1 / 4.9), True),
    ("gamma 4.5, 20000 quantiles", quantile_samples(20000, 4.5), True),
    ("log-normal, sigma 0.3", np.random.default_rng(3).lognormal(0.0, 0.3, 2000), True),
])
def test_skewness_clamp(name, values, passes):
    result = outcome(values)
    print(f"  {name}: {result}")
    if passes == result.startswith("pass"):
        if not passes:
            assert "mode's range" in result or f"outside {CLAMP[0]} .. {CLAMP[1]}" in result
    else:
        assert name in KNOWN_MISSES, f"{name}: {result}"
        print("  (listed miss)")


def test_sigma_limits_about_the_nominal():
    low = split_normal_quantile(ndtr(-K), **SKEWED)
    high = split_normal_quantile(ndtr(-K), **SKEWED, upper=True)
    for nominal, passes in ((high - 1e-9, True), (high, False), (high + 1e-9, False),
                            (low + 1e-9, True), (low, False), (low - 1e-9, False), (np.nan, False)):
        try:
            result = "early %.3g, late %.3g" % sigmas(SKEWED, nominal)
        except LvfError as error:
            result = f"LvfError: {error}"
        print(f"  nominal {nominal:.12f}: {result}")
        assert result.startswith("early") == passes


def test_fit_ignores_sample_order():
    values = draw(500, seed=21)
    fitted = fit_split_normal(values)
    shuffled = fit_split_normal(np.random.default_rng(22).permutation(values))
    print(f"  in order {fitted}, shuffled {shuffled}")
    for key in fitted:
        assert shuffled[key] == pytest.approx(fitted[key], rel=RESOLUTION)


def test_mirrored_samples_swap_the_sigmas():
    values = draw(2000, seed=23)
    fitted, mirrored = fit_split_normal(values), fit_split_normal(-values)
    early, late = sigmas(fitted, NOMINAL)
    mirror_early, mirror_late = sigmas(mirrored, -NOMINAL)
    print(f"  fit {fitted}, mirrored {mirrored}")
    print(f"  early {early:.6f}, late {late:.6f}; mirrored early {mirror_early:.6f}, late {mirror_late:.6f}")
    assert fitted["left"] < 0.8 * fitted["right"]
    assert mirrored["mode"] == pytest.approx(-fitted["mode"], rel=RESOLUTION)
    assert (mirrored["left"], mirrored["right"]) == pytest.approx((fitted["right"], fitted["left"]),
                                                                  rel=RESOLUTION)
    assert (mirror_early, mirror_late) == pytest.approx((late, early), rel=RESOLUTION)


def test_fit_scales_with_the_samples():
    values = draw(200, seed=29)
    fitted, scaled = fit_split_normal(values), fit_split_normal(1e-10 * values + 3e-10)
    print(f"  fit {fitted}, at 1e-10 scale {scaled}")
    assert scaled["mode"] == pytest.approx(1e-10 * fitted["mode"] + 3e-10, rel=RESOLUTION)
    assert (scaled["left"], scaled["right"]) == pytest.approx((1e-10 * fitted["left"], 1e-10 * fitted["right"]),
                                                              rel=RESOLUTION)


def test_uniform_quantiles_find_the_inner_minimum():
    values = (np.arange(50) + 0.5) / 50
    fitted = fit_split_normal(values)
    gamma = math.sqrt(fitted["right"] / fitted["left"])

    # profile each end as a half normal, the limit of one sigma going to zero
    low, high = values[0], values[-1]
    at_low = log_likelihood(values, low, 1e-300, math.sqrt(np.mean((values - low) ** 2)))
    at_high = log_likelihood(values, high, math.sqrt(np.mean((values - high) ** 2)), 1e-300)
    at_fit = log_likelihood(values, **fitted)
    print(f"  fit {fitted}, gamma {gamma:.4f}")
    print(f"  log-likelihood {at_fit:.4f} at the fit, {at_low:.4f} and {at_high:.4f} as half normals at the ends")
    assert at_low > at_fit and at_high > at_fit
    assert 0.45 < fitted["mode"] < 0.5
    assert gamma == pytest.approx(1.0175, abs=1e-3)
