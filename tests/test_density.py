"""Split normal and skewness densities"""

import math

import numpy as np
import pytest
from scipy.integrate import dblquad, quad
from scipy.stats import multivariate_normal

from pilot_skew import density
from pilot_skew.density import (CLAMP, SPAN, FitError, LinearSkewness, LogarithmicSkewness,
                                SplitNormal)

# the split normal case of the design review's R7, split in D only
R7_CASE = {"mu_d": 0.0, "sigma_d": math.sqrt(0.85 * 1.15), "gamma_d": math.sqrt(1.15 / 0.85),
           "mu_y": 0.0, "sigma_y": 1.0, "gamma_y": 1.0, "rho": -0.9}

# R9: rho 0, unit sigmas, modes at 0, a D factor of 1 and a P factor of 1 + 0.3 D
R9_CASE = {"mu_d": 0.0, "sigma_d": 1.0, "mu_y": 0.0, "sigma_y": 1.0, "rho": 0.0,
           "a_d": 0.0, "b_d": 1.0, "a_y": 0.3, "b_y": 1.0}

LINEAR = {"mu_d": 1.0, "sigma_d": 0.04, "mu_y": 0.1, "sigma_y": 0.3, "rho": -0.6,
          "a_d": 0.5, "b_d": 0.8, "a_y": 2.0, "b_y": -0.8}
LOGARITHMIC = {"mu_d": 1.0, "sigma_d": 0.04, "mu_y": 0.1, "sigma_y": 0.3, "rho": -0.6,
               "a_d": 0.8, "b_d": 1.1, "a_y": 5.0, "b_y": 1.2}
SPLIT = {"mu_d": 1.0, "sigma_d": 0.04, "gamma_d": 1.3, "mu_y": 0.1, "sigma_y": 0.3,
         "gamma_y": 0.8, "rho": -0.6}


def adaptive(model, d_high=None, y_high=None):
    """Kernel integral by scipy dblquad on the grid's extent, split at the modes and clamp points."""
    (d, _), (y, _) = model.axes()
    d_high = d[-1] if d_high is None else d_high
    y_high = y[-1] if y_high is None else y_high
    d_breaks = sorted({d[0], d_high, *[v for v in [model.mu_d] + model.clamp_points_d() if d[0] < v < d_high]})
    y_breaks = sorted({y[0], y_high, *[v for v in [model.mu_y] + model.clamp_points_y() if y[0] < v < y_high]})
    total = 0.0
    for d_low, d_top in zip(d_breaks, d_breaks[1:]):
        for y_low, y_top in zip(y_breaks, y_breaks[1:]):
            total += dblquad(lambda b, a: model.kernel(a, b), d_low, d_top, y_low, y_top,
                             epsabs=1e-13, epsrel=1e-10)[0]
    return total


def test_split_normal_yield_by_quadrants_and_grid():
    model = SplitNormal(**R7_CASE)
    by_quadrants = model.yield_by_quadrants(0.37, -0.52)
    by_grid = density.SkewedNormal.yield_grid(model, [0.37], [-0.52])[0, 0]
    print(f"  R7 case: quadrants {by_quadrants:.10f}, grid {by_grid:.10f}, design review 0.03777")
    assert abs(by_quadrants - by_grid) < 1e-3
    assert by_quadrants == pytest.approx(0.03777, abs=5e-6)

    # split both variables and try budgets in every quadrant
    both = SplitNormal(0.0, math.sqrt(0.85 * 1.15), math.sqrt(1.15 / 0.85),
                       0.0, math.sqrt(0.85 * 1.15), math.sqrt(1.15 / 0.85), -0.9)
    budgets = [(0.37, -0.52), (-0.37, 0.52), (0.8, 1.1), (-1.2, -0.3)]
    for d0, y0 in budgets:
        first = both.yield_by_quadrants(d0, y0)
        second = density.SkewedNormal.yield_grid(both, [d0], [y0])[0, 0]
        print(f"  both split at ({d0}, {y0}): quadrants {first:.10f}, grid {second:.10f}")
        assert abs(first - second) < 1e-6


def test_split_normal_with_unit_factors_is_the_bivariate_normal():
    model = SplitNormal(1.0, 0.05, 1.0, -0.2, 0.4, 1.0, 0.7)
    reference = multivariate_normal([1.0, -0.2], [[0.05 ** 2, 0.7 * 0.05 * 0.4], [0.7 * 0.05 * 0.4, 0.4 ** 2]])
    for d0, y0 in ((1.03, 0.1), (0.95, -0.6), (1.1, -0.3)):
        got, expected = model.yield_at(d0, y0), reference.cdf([d0, y0])
        print(f"  ({d0}, {y0}): split normal {got:.8f}, scipy {expected:.8f}")
        assert got == pytest.approx(expected, abs=1e-6)
    assert model.pdf(1.01, 0.0) == pytest.approx(reference.pdf([1.01, 0.0]), rel=1e-12)


def test_skewness_model_against_adaptive_quadrature():
    model = LinearSkewness(**R9_CASE)
    total = adaptive(model)
    print(f"  R9 case normalisation: grid {model.normalisation():.12f}, dblquad {total:.12f}")
    assert abs(model.normalisation() - total) < 1e-3 * total

    # three budgets, one past the lower clamp point at D = -8/3
    for d0, y0 in ((0.5, 0.3), (-1.0, 1.2), (-3.0, -0.7)):
        by_grid = model.yield_grid([d0], [y0])[0, 0]
        by_quad = adaptive(model, d0, y0) / total
        print(f"  Y at ({d0}, {y0}): grid {by_grid:.10f}, dblquad {by_quad:.10f}")
        assert abs(by_grid - by_quad) < 1e-3


def test_marginal_follows_the_varying_factor():
    model = LinearSkewness(**R9_CASE)
    scale = 2.0 * math.pi

    # integrate exp(-(u^2 + v^2) / 2) over D at y = 2, the kernel without its constant
    varying = scale * model.marginal_over_d(2.0)[0]
    held = math.sqrt(2.0 * math.pi) * math.exp(-2.0)
    independent = quad(lambda d: math.exp(-d * d / 2 - 2.0 / min(max(1 + 0.3 * d, 0.2), 5.0) ** 2),
                       -20, 20, points=[-8 / 3, 0], limit=200)[0]
    print(f"  marginal at y = 2: grid {varying:.6f}, quad {independent:.6f}, factor held at D = 0 {held:.6f}")
    assert varying == pytest.approx(0.400, abs=5e-4)
    assert varying == pytest.approx(independent, rel=1e-6)
    assert held == pytest.approx(0.339, abs=5e-4)


def test_grid_spans_eight_largest_sigmas_and_splits_at_every_break():
    model = LinearSkewness(**R9_CASE)
    (d, wd), (y, wy) = model.axes([0.25], [-0.75])

    # y's factor runs over the whole clamp, so y spans eight times five sigmas
    print(f"  D from {d[0]:.3f} to {d[-1]:.3f}, y from {y[0]:.3f} to {y[-1]:.3f}")
    assert y[0] > -SPAN * 5.0 and y[-1] < SPAN * 5.0
    assert y[0] < -SPAN * 5.0 * 0.99 and y[-1] > SPAN * 5.0 * 0.99
    assert d[0] == pytest.approx(-SPAN, rel=1e-2) and d[-1] == pytest.approx(SPAN, rel=1e-2)
    assert wd.sum() == pytest.approx(2 * SPAN) and wy.sum() == pytest.approx(2 * SPAN * 5.0)

    # clamp points, modes and budgets are panel edges, so no node lies on them
    crossings = model.clamp_points_d()
    print(f"  clamp points of D: {crossings}")
    assert crossings == pytest.approx([-8.0 / 3.0, 40.0 / 3.0])
    panel = density.PANEL_NODES
    for edge in [-8.0 / 3.0, 0.0, 0.25]:
        count = int(np.sum(d < edge))
        assert count % panel == 0, f"{edge} is not a panel edge of D"
    assert int(np.sum(y < -0.75)) % panel == 0


def test_factors_stay_in_the_clamp():
    model = LogarithmicSkewness(1.0, 0.05, 0.0, 0.3, 0.2, 4.0, 1.0, -6.0, 1.0)
    (d, _), (y, _) = model.axes()
    gamma_d, gamma_y = model.gamma_d(y), model.gamma_y(d)
    print(f"  factor of D {gamma_d.min():.3f} .. {gamma_d.max():.3f}, "
          f"of y {gamma_y.min():.3f} .. {gamma_y.max():.3f}")
    assert gamma_d.min() == CLAMP[0] and gamma_d.max() == CLAMP[1]
    assert gamma_y.min() >= CLAMP[0] and gamma_y.max() <= CLAMP[1]

    # ln D has no value at D <= 0, where the factor takes its limit as D falls to 0
    assert model.gamma_y(np.array([-1.0, 0.0]))[0] == CLAMP[1]
    assert model.gamma_y(np.array([1e-300]))[0] == CLAMP[1]

    # a value just past each limit clamps, one just inside does not
    linear = LinearSkewness(0.0, 1.0, 0.0, 1.0, 0.0, 0.0, 1.0, 1.0, 0.0)
    low, high = CLAMP
    values = linear.gamma_y(np.array([low - 1e-9, low + 1e-9, high - 1e-9, high + 1e-9]))
    print(f"  factors around the limits: {values}")
    assert values.tolist() == [low, low + 1e-9, high - 1e-9, high]


@pytest.mark.parametrize("cls, parameters", [(SplitNormal, SPLIT), (LinearSkewness, LINEAR),
                                             (LogarithmicSkewness, LOGARITHMIC)])
def test_gradients_match_differences(cls, parameters):
    model = cls(**parameters)
    rng = np.random.default_rng(3)
    d, y = 1 + 0.05 * rng.standard_normal(9), 0.1 + 0.3 * rng.standard_normal(9)
    _, gradient = model.log_kernel_gradient(d, y)
    _, total = model.log_normalisation_gradient()
    for name, value in parameters.items():
        step = 1e-6 * max(1.0, abs(value))
        up, down = dict(parameters), dict(parameters)
        up[name] += step
        down[name] -= step
        upper, lower = cls(**up), cls(**down)
        kernel = (upper.log_kernel(d, y) - lower.log_kernel(d, y)) / (2 * step)
        normalisation = (math.log(upper.normalisation()) - math.log(lower.normalisation())) / (2 * step)
        print(f"  {cls.name} {name}: ln Z slope {total[name]:.8g} against {normalisation:.8g}")
        assert np.allclose(gradient[name], kernel, rtol=1e-5, atol=1e-5)
        assert total[name] == pytest.approx(normalisation, rel=1e-5, abs=1e-6)


def test_information_of_unit_factors_is_the_bivariate_normal_one():
    sigma_d, sigma_y, rho = 0.05, 0.4, 0.6
    model = SplitNormal(1.0, sigma_d, 1.0, 0.0, sigma_y, 1.0, rho)
    information = model.information()
    names = list(model.PARAMETERS)

    # the bivariate normal's information for the means is the inverse covariance
    covariance = np.array([[sigma_d ** 2, rho * sigma_d * sigma_y], [rho * sigma_d * sigma_y, sigma_y ** 2]])
    means = [names.index("mu_d"), names.index("mu_y")]
    expected = np.linalg.inv(covariance)
    print(f"  means block {information[np.ix_(means, means)].ravel()}, expected {expected.ravel()}")
    assert np.allclose(information[np.ix_(means, means)], expected, rtol=1e-6)

    # and (1 + rho^2) / (1 - rho^2)^2 for rho
    index = names.index("rho")
    print(f"  rho {information[index, index]:.6f}, expected {(1 + rho ** 2) / (1 - rho ** 2) ** 2:.6f}")
    assert information[index, index] == pytest.approx((1 + rho ** 2) / (1 - rho ** 2) ** 2, rel=1e-6)


@pytest.mark.parametrize("cls, parameters", [(SplitNormal, SPLIT), (LinearSkewness, LINEAR),
                                             (LogarithmicSkewness, LOGARITHMIC)])
def test_draws_follow_the_model(cls, parameters):
    model = cls(**parameters)
    count = 20000
    d, y = model.draw(count, seed=5)
    assert len(d) == len(y) == count
    for d0, y0 in ((0.98, -0.1), (1.03, 0.3), (1.0, 0.1)):
        expected = model.yield_grid([d0], [y0])[0, 0]
        counted = float(np.mean((d <= d0) & (y <= y0)))
        error = math.sqrt(expected * (1 - expected) / count)
        print(f"  {cls.name} at ({d0}, {y0}): drawn {counted:.4f}, model {expected:.4f} +- {error:.4f}")
        assert abs(counted - expected) < 4 * error


GARBLED = {
    "zero sigma": (SplitNormal, dict(SPLIT, sigma_d=0.0), "sigmas must be positive"),
    "negative sigma": (LinearSkewness, dict(LINEAR, sigma_y=-0.1), "sigmas must be positive"),
    "unit correlation": (LogarithmicSkewness, dict(LOGARITHMIC, rho=1.0), "not inside"),
    "factor past the clamp": (SplitNormal, dict(SPLIT, gamma_y=5.0001), "outside"),
    "factor below the clamp": (SplitNormal, dict(SPLIT, gamma_d=0.1999), "outside"),
    "NaN coefficient": (LinearSkewness, dict(LINEAR, a_d=float("nan")), "finite"),
    "infinite coefficient": (LogarithmicSkewness, dict(LOGARITHMIC, b_y=float("inf")), "finite"),
}


@pytest.mark.parametrize("label", list(GARBLED))
def test_garbled_parameters_fail(label):
    cls, parameters, message = GARBLED[label]
    with pytest.raises(FitError, match=message) as error:
        cls(**parameters)
    print(f"  {label}: {error.value}")


def test_split_normal_limits_are_accepted():
    for value in CLAMP:
        model = SplitNormal(**dict(SPLIT, gamma_y=value))
        print(f"  gamma_y {value}: normalisation {model.normalisation():.6f}")
        assert math.isfinite(model.normalisation())


def test_quadrant_masses_sum_to_the_closed_form():
    model = SplitNormal(**SPLIT)
    (left_d, right_d), (left_y, right_y) = model.sigmas()
    like = 0.25 + math.asin(SPLIT["rho"]) / (2 * math.pi)
    expected = (left_d * left_y + right_d * right_y) * like + (left_d * right_y + right_d * left_y) * (0.5 - like)
    print(f"  normalisation {model.normalisation():.10f}, hand {expected:.10f}, grid "
          f"{density.SkewedNormal.normalisation(model):.10f}")
    assert model.normalisation() == pytest.approx(expected, rel=1e-14)
    assert density.SkewedNormal.normalisation(model) == pytest.approx(expected, rel=1e-8)


def test_split_normal_yield_stays_a_probability():
    # a bootstrap replicate's fit (rho near -0.96) whose quadrant sum came to -1.1e-18 at the lowest budgets
    model = SplitNormal(mu_d=0.9970054659908234, sigma_d=0.03733105181161262, gamma_d=1.1271344689115457,
                        mu_y=-0.12056909378364297, sigma_y=0.6558317647943827, gamma_y=1.3256415733976128,
                        rho=-0.9616001968863893)
    d0s = np.array([0.9561840503257268, 0.9690016703254711, 1.0021099421378223, 1.0184024255265194,
                    1.0526223874671639])
    y0s = np.log([0.5152463739642916, 0.651830101419206, 0.8948446391089944, 1.5362627093151273,
                  3.4265934997707728])
    grid = model.yield_at(d0s[:, None], y0s[None, :])
    print(f"  smallest {grid.min():.3g}, largest {grid.max():.3g}")
    assert np.all((grid >= 0.0) & (grid <= 1.0))
    assert grid[0, 0] == pytest.approx(0.0, abs=1e-12)
    assert model.yield_at(10.0, 10.0) == pytest.approx(1.0, abs=1e-12) and model.yield_at(10.0, 10.0) <= 1.0
