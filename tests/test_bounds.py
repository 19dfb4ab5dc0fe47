"""Bounds of the held-out gates"""

import json
import math
from pathlib import Path

import numpy as np
import pandas as pd
import pytest
from scipy import integrate
from scipy.special import ndtr

from pilot_skew import bounds, fit, lvf, montecarlo
from pilot_skew.bounds import BoundsError
from pilot_skew.cells import Arc, Cell, read_cell
from pilot_skew.density import CLAMP, SplitNormal
from pilot_skew.gates import CLASSES, LEVELS, YIELD_CLASSES
from pilot_skew.kits import get_kit
from pilot_skew.montecarlo import sample_points, state_label
from pilot_skew.nominal import arc_label, grid_of
from pilot_skew.sigma import LvfError, fit_split_normal, split_normal_quantile

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HALF = math.sqrt(2.0 / math.pi)
SKEWED = [(0.6, 1.0), (1.0, 0.6)]
HELD = {"mismatch_heldout": 50, "both_heldout": 200}

# the Monte Carlo of the fitted Phi(3) quantile
MC_COUNT = 400
MC_DRAWS = 300
MC_SEED = 7
MC_TOLERANCE = 0.15


def phi(z):
    return math.exp(-0.5 * z * z) / math.sqrt(2.0 * math.pi)


@pytest.fixture(autouse=True)
def pinned_template(monkeypatch):
    """Pin both kits' LVF template to three slews and three loads.

    The point names and counts below are worked out on it, and must not follow
    the template study's choice of each kit's template.
    """
    for name in ("sky130hd", "sg13g2"):
        monkeypatch.setitem(montecarlo.LVF_POSITIONS, name, {"slew": (0, 5, 9), "load": (0, 5, 9)})


def density(x, mode, left, right):
    scale = left if x < mode else right
    return 2.0 * phi((x - mode) / scale) / (left + right)


def score(x, mode, left, right):
    total = left + right
    offset = x - mode
    scale = left if offset < 0 else right
    by_left = -1.0 / total + (offset ** 2 / left ** 3 if offset < 0 else 0.0)
    by_right = -1.0 / total + (offset ** 2 / right ** 3 if offset >= 0 else 0.0)
    return np.array([offset / scale ** 2, by_left, by_right])


def expectation(function, mode, left, right):
    """Integral of function(x) f(x) over each side of the mode."""
    def part(low, high):
        return integrate.quad(lambda x: function(x) * density(x, mode, left, right), low, high,
                              epsabs=1e-13, epsrel=1e-12, limit=200)[0]
    return part(-np.inf, mode) + part(mode, np.inf)


# Split normal of one variable

@pytest.mark.parametrize("left, right", SKEWED)
def test_information_matches_quadrature(left, right):
    mode = 0.3
    expected = np.array([[expectation(lambda x, i=i, j=j: score(x, mode, left, right)[i]
                                      * score(x, mode, left, right)[j], mode, left, right)
                          for j in range(3)] for i in range(3)])
    found = bounds.information(left, right)
    print(f"left {left}, right {right}: information\n{found}")
    assert np.allclose(found, expected, rtol=1e-8, atol=1e-10)
    assert np.allclose(found, found.T)


def test_information_refuses_a_sigma_that_is_not_positive():
    for left, right in ((0.0, 1.0), (1.0, -0.5), (float("nan"), 1.0)):
        with pytest.raises(BoundsError, match="not a positive number"):
            bounds.information(left, right)


@pytest.mark.parametrize("left, right", SKEWED + [(0.8, 0.8)])
def test_standard_deviation_matches_quadrature(left, right):
    mode = -0.2
    mean = expectation(lambda x: x, mode, left, right)
    variance = expectation(lambda x: (x - mean) ** 2, mode, left, right)
    print(f"left {left}, right {right}: sd {bounds.standard_deviation(left, right):.10f}, "
          f"quadrature {math.sqrt(variance):.10f}")
    assert bounds.standard_deviation(left, right) == pytest.approx(math.sqrt(variance), rel=1e-9)


@pytest.mark.parametrize("left, right", SKEWED)
@pytest.mark.parametrize("level", [-3.0, -1.0, 0.0, 2.0, 3.0])
def test_quantile_gradient_matches_differences(left, right, level):
    mode, probability, step = 1.5, float(ndtr(level)), 1e-6
    found = bounds.quantile_gradient(probability, mode, left, right)
    base = np.array([mode, left, right])
    expected = []
    for i in range(3):
        up, down = base.copy(), base.copy()
        up[i] += step
        down[i] -= step
        expected.append((float(split_normal_quantile(probability, *up))
                         - float(split_normal_quantile(probability, *down))) / (2.0 * step))
    print(f"left {left}, right {right}, level {level}: {found} against {np.array(expected)}")
    assert np.allclose(found, expected, rtol=1e-6, atol=1e-8)


@pytest.mark.parametrize("left, right", SKEWED)
def test_density_at_quantile_is_the_inverse_slope(left, right):
    step = 1e-7
    for probability in (0.01, 0.3, 0.5, 0.8, 0.999):
        slope = (float(split_normal_quantile(probability + step, 0.0, left, right))
                 - float(split_normal_quantile(probability - step, 0.0, left, right))) / (2.0 * step)
        assert bounds.density_at_quantile(probability, 0.0, left, right) == pytest.approx(1.0 / slope, rel=1e-6)


def test_probability_outside_the_open_interval_is_refused():
    for probability in (0.0, 1.0, -0.1):
        with pytest.raises(BoundsError, match="not inside"):
            bounds.quantile_gradient(probability, 0.0, 1.0, 1.0)
        with pytest.raises(BoundsError, match="not inside"):
            bounds.density_at_quantile(probability, 0.0, 1.0, 1.0)


# Standard errors

def test_held_out_error_by_hand():
    probability = float(ndtr(2.0))
    hand = math.sqrt(probability * (1.0 - probability) / 50) / phi(2.0)
    found = bounds.held_quantile_error(2.0, {"mode": 0.0, "left": 1.0, "right": 1.0}, 50)
    print(f"held-out error at Phi(2), n = 50: {found:.4f}, by hand {hand:.4f}")
    assert found == pytest.approx(hand, rel=1e-12)
    assert found == pytest.approx(0.391, abs=5e-4)


def symmetric_fit_error():
    """sqrt(n) times the error of the fitted Phi(3) quantile of a standard normal, by hand."""
    mills = (1.0 - ndtr(3.0)) / phi(3.0)
    information = np.array([[1.0, -HALF, HALF], [-HALF, 1.25, -0.25], [HALF, -0.25, 1.25]])
    gradient = np.array([1.0, -mills / 2.0, 3.0 + mills / 2.0])
    return math.sqrt(gradient @ np.linalg.solve(information, gradient))


def test_fit_error_of_a_symmetric_split_normal_by_hand():
    shape = {"mode": 0.0, "left": 1.0, "right": 1.0}
    hand = symmetric_fit_error()
    print(f"sqrt(n) x error of the fitted Phi(3) quantile: split normal {hand:.4f}, "
          f"normal sqrt(1 + 9/2) = {math.sqrt(5.5):.4f}")

    # The mode and the two sigmas trade off, so the error is well above the normal's.
    assert hand > 1.4 * math.sqrt(5.5)
    assert bounds.fit_quantile_error(3.0, shape, 400) == pytest.approx(hand / 20.0, rel=1e-12)
    for level in (-2.0, 2.0):
        assert bounds.fit_quantile_error(level, shape, 50) == pytest.approx(2.0 / 3.0 * hand / math.sqrt(50),
                                                                            rel=1e-12)


def test_fit_error_against_a_monte_carlo_of_the_fit():
    rng = np.random.default_rng(MC_SEED)
    quantiles, failures = [], 0
    for _ in range(MC_DRAWS):
        try:
            fitted = fit_split_normal(rng.standard_normal(MC_COUNT))
        except LvfError:
            failures += 1
            continue
        quantiles.append(float(split_normal_quantile(ndtr(3.0), fitted["mode"], fitted["left"], fitted["right"])))
    spread = float(np.std(quantiles, ddof=1)) * math.sqrt(MC_COUNT)
    hand = symmetric_fit_error()
    print(f"{MC_DRAWS} fits of {MC_COUNT} normal samples, {failures} failed: sqrt(n) x sd of the Phi(3) "
          f"quantile {spread:.4f}, asymptotic {hand:.4f} (ratio {spread / hand:.3f})")
    assert failures == 0
    assert abs(spread / hand - 1.0) < MC_TOLERANCE
    assert abs(spread / math.sqrt(5.5) - 1.0) > MC_TOLERANCE


def test_order_statistic_covariance_in_both_orders():
    probabilities, densities = [0.2, 0.9], [0.3, 0.1]
    forward = bounds.order_statistic_covariance(probabilities, densities, 40)
    backward = bounds.order_statistic_covariance(probabilities[::-1], densities[::-1], 40)
    off = 0.2 * (1.0 - 0.9) / (40 * 0.3 * 0.1)
    assert forward[0, 1] == pytest.approx(off) and forward[1, 0] == pytest.approx(off)
    assert backward[0, 1] == pytest.approx(off)
    assert forward[0, 0] == pytest.approx(0.2 * 0.8 / (40 * 0.09))
    assert backward[0, 0] == pytest.approx(0.9 * 0.1 / (40 * 0.01))


@pytest.mark.parametrize("probabilities, densities, count, message", [
    ([0.0, 0.5], [0.1, 0.2], 40, "probability"),
    ([0.2, 0.5], [0.1, -0.2], 40, "density"),
    ([0.2, 0.5], [0.1, float("nan")], 40, "density"),
    ([0.2, 0.5], [0.1], 40, "one length"),
    ([0.2, 0.5], [0.1, 0.2], 1, "count"),
    ([0.2, 0.5], [0.1, 0.2], 40.0, "count"),
])
def test_order_statistic_covariance_refuses_garbled_input(probabilities, densities, count, message):
    with pytest.raises(BoundsError, match=message):
        bounds.order_statistic_covariance(probabilities, densities, count)


def test_point_terms_of_a_normal_by_hand():
    shape, fit_count, held_count = {"mode": 2.0, "left": 1.0, "right": 1.0}, 400, 50
    terms = bounds.point_terms(shape, fit_count, held_count)
    mills = (1.0 - ndtr(3.0)) / phi(3.0)
    information = np.array([[1.0, -HALF, HALF], [-HALF, 1.25, -0.25], [HALF, -0.25, 1.25]])

    # move both 3-sigma quantiles with the sigmas only, (0, 3, 3)
    difference = np.array([1.0, -mills / 2.0, 3.0 + mills / 2.0]) - np.array([1.0, -3.0 - mills / 2.0, mills / 2.0])
    written_sd = math.sqrt(difference @ np.linalg.solve(information, difference) / fit_count)

    # add the held-out width's covariance over the levels
    signs = [-1.0, -1.0, 1.0, 1.0]
    variance = 0.0
    for a, ka in zip(signs, LEVELS):
        for b, kb in zip(signs, LEVELS):
            pa, pb = ndtr(ka), ndtr(kb)
            variance += a * b * min(pa, pb) * (1.0 - max(pa, pb)) / (held_count * phi(ka) * phi(kb))
    print(f"normal point: {terms}")
    assert terms["written"] == pytest.approx(6.0, rel=1e-12)
    assert terms["measured"] == pytest.approx(6.0, rel=1e-12)
    assert terms["written_sd"] == pytest.approx(written_sd, rel=1e-12)
    assert terms["measured_sd"] == pytest.approx(math.sqrt(variance), rel=1e-12)
    for error, level in zip(terms["quantile"], LEVELS):
        p = ndtr(level)
        held = math.sqrt(p * (1.0 - p) / held_count) / phi(level)
        fitted = abs(level) / 3.0 * symmetric_fit_error() / math.sqrt(fit_count)
        assert error == pytest.approx(math.hypot(held, fitted), rel=1e-12)


GRID = [f"{i}_{j}" for i in (0, 5, 9) for j in (0, 5, 9)]


def test_neighbours_of_a_between_point():
    assert sorted(bounds.neighbours("2.5_7", GRID)) == ["0_5", "0_9", "5_5", "5_9"]
    assert sorted(bounds.neighbours("7_2.5", GRID)) == ["5_0", "5_5", "9_0", "9_5"]


@pytest.mark.parametrize("point", ["5_7", "2.5_9", "10_2.5", "garbled"])
def test_neighbours_refuse_a_point_not_between(point):
    with pytest.raises(BoundsError):
        bounds.neighbours(point, GRID)


def flat_terms(value):
    return {"quantile": np.full(4, value), "written": value, "written_sd": value,
            "measured": value, "measured_sd": value}


@pytest.mark.parametrize("big", ["0_5", "5_9"])
def test_between_point_takes_the_largest_neighbour(big):
    terms = {name: flat_terms(0.1) for name in GRID}
    terms["0_5"], terms["5_9"] = flat_terms(0.2), flat_terms(0.2)
    terms[big] = flat_terms(0.3)
    terms[big]["quantile"][0] = 0.05
    between = bounds.between_terms("2.5_7", terms)
    print(f"largest neighbour {big}: {between}")
    assert list(between["quantile"]) == [0.2, 0.3, 0.3, 0.3]
    assert all(between[key] == 0.3 for key in ("written", "written_sd", "measured", "measured_sd"))


def test_scale_error_by_hand_in_both_orders():
    first = {"written": 6.0, "written_sd": 0.3, "measured": 5.0, "measured_sd": 0.5}
    second = {"written": 4.0, "written_sd": 0.1, "measured": 3.0, "measured_sd": 0.3}
    hand = math.sqrt((0.4 / 10.0) ** 2 + (0.8 / 8.0) ** 2)
    assert bounds.scale_error([first, second]) == pytest.approx(hand, rel=1e-12)
    assert bounds.scale_error([second, first]) == pytest.approx(hand, rel=1e-12)


def test_scale_error_refuses_no_spread():
    with pytest.raises(BoundsError, match="not positive"):
        bounds.scale_error([{"written": 1.0, "written_sd": 0.1, "measured": 0.0, "measured_sd": 0.1}])
    with pytest.raises(BoundsError, match="no points"):
        bounds.scale_error([])


# Y

PARAMETERS = {"mu_d": 1.01, "sigma_d": 0.02, "gamma_d": 1.2, "mu_y": 0.05, "sigma_y": 0.3,
              "gamma_y": 0.9, "rho": -0.4}
D0S = [0.985, 0.998, 1.008, 1.02, 1.035]
P0S = [0.75, 0.9, 1.05, 1.25, 1.5]
DEVIATIONS = np.array([0.002, 0.002, 0.1, 0.03, 0.02, 0.08, 0.06])


def covariance(scale=1.0):
    correlation = np.full((7, 7), 0.2) + 0.8 * np.eye(7)
    return (scale ** 2 * correlation * np.outer(DEVIATIONS, DEVIATIONS)).tolist()


def yield_entry(parameters=PARAMETERS, scale=1.0):
    model = SplitNormal(**parameters)
    return {"fit": dict(parameters), "covariance": covariance(scale),
            "yield_model": fit.yield_grid(model, D0S, P0S).tolist()}


def yield_budgets():
    return {"quantiles": list(fit.QUANTILES), "delay": list(D0S), "leakage": list(P0S)}


def independent_gradient(parameters, step=1e-4):
    """dY / d(parameter) by central differences with a fixed step."""
    result = []
    for name in SplitNormal.PARAMETERS:
        up, down = dict(parameters), dict(parameters)
        up[name] += step
        down[name] -= step
        result.append((fit.yield_grid(SplitNormal(**up), D0S, P0S)
                       - fit.yield_grid(SplitNormal(**down), D0S, P0S)) / (2.0 * step))
    return np.array(result)


def test_yield_error_without_fit_error_is_binomial():
    entry = yield_entry(scale=0.0)
    found = bounds.yield_errors(entry, yield_budgets(), 200)
    stored = np.array(entry["yield_model"])
    assert np.allclose(found, np.sqrt(stored * (1.0 - stored) / 200), rtol=1e-12, atol=0.0)


def test_yield_error_adds_the_fit_through_its_gradient():
    entry = yield_entry()
    gradient = independent_gradient(PARAMETERS)
    stored = np.array(entry["yield_model"])
    fitted = np.einsum("iab,ij,jab->ab", gradient, np.array(entry["covariance"]), gradient)
    expected = np.sqrt(stored * (1.0 - stored) / 50 + fitted)
    found = bounds.yield_errors(entry, yield_budgets(), 50)
    print(f"largest Y error {found.max():.4f} (binomial part alone {np.sqrt(stored * (1 - stored) / 50).max():.4f})")
    assert np.allclose(found, expected, rtol=1e-5)
    assert np.all(found > np.sqrt(stored * (1.0 - stored) / 50))


def test_yield_gradient_goes_one_sided_at_the_clamp():
    # take gamma_d's derivative from below a step short of the clamp
    parameters = {**PARAMETERS, "gamma_d": CLAMP[1] - 1e-6}
    found = bounds.yield_gradient(parameters, np.array(D0S), np.log(P0S), np.full(7, 0.01))
    expected = independent_gradient({**parameters, "gamma_d": CLAMP[1] - 2e-5}, step=1e-5)
    assert np.allclose(found, expected, rtol=1e-3, atol=1e-7)


@pytest.mark.parametrize("change, message", [
    (lambda entry: entry["yield_model"][2].__setitem__(2, entry["yield_model"][2][2] + 1e-6), "stored Y differs"),
    (lambda entry: entry.__setitem__("covariance", entry["covariance"][:6]), "shape"),
    (lambda entry: entry["covariance"][1].__setitem__(1, float("nan")), "NaN"),
    (lambda entry: entry["covariance"][1].__setitem__(1, -1e-6), "negative variance"),
    (lambda entry: entry["covariance"][0].__setitem__(3, 1e-3), "not symmetric"),
    (lambda entry: entry.pop("covariance"), "covariance"),
    (lambda entry: entry["fit"].pop("rho"), "fit parameters"),
    (lambda entry: entry.pop("yield_model"), "yield_model"),
])
def test_yield_error_refuses_a_garbled_fit(change, message):
    entry = yield_entry()
    change(entry)
    with pytest.raises(BoundsError, match=message):
        bounds.yield_errors(entry, yield_budgets(), 50)


def test_yield_error_refuses_a_covariance_that_is_not_positive_semidefinite():
    entry = yield_entry()
    matrix = np.array(entry["covariance"])
    matrix[0, 1] = matrix[1, 0] = 5.0 * DEVIATIONS[0] * DEVIATIONS[1]
    entry["covariance"] = matrix.tolist()
    with pytest.raises(BoundsError, match="semidefinite"):
        bounds.yield_errors(entry, yield_budgets(), 50)


def test_yield_error_refuses_garbled_budgets():
    for key, value in (("leakage", [0.0] + P0S[1:]), ("delay", D0S[:4]), ("delay", None)):
        with pytest.raises(BoundsError):
            bounds.yield_errors(yield_entry(), {**yield_budgets(), key: value}, 50)


# Family-wise error

def test_normal_quantile_known_values():
    assert bounds.normal_quantile(1e-3, 1) == pytest.approx(3.2905267314919255, rel=1e-12)
    assert bounds.normal_quantile(0.05, 1) == pytest.approx(1.959963984540054, rel=1e-12)
    assert bounds.normal_quantile(1e-3, 1000) == pytest.approx(4.891638475714780, rel=1e-9)


@pytest.mark.parametrize("false_alarm, count", [(0.0, 10), (1.0, 10), (1e-3, 0), (1e-3, 2.0), (1e-3, True)])
def test_normal_quantile_refuses_garbled_input(false_alarm, count):
    with pytest.raises(BoundsError):
        bounds.normal_quantile(false_alarm, count)


def made_up_inverter():
    arc = Arc("A", "Y", (), "negative_unate", "", "")
    return Cell(name="nokit_inv", kit="nokit", ports=("A", "Y"), inputs=("A",), outputs=("Y",),
                supplies={}, devices=(), arcs=(arc,))


def test_comparisons_on_a_small_cell_set():
    nand2 = read_cell(get_kit("sky130hd"), "nand2_1", netlist=CASES / "cells_nand2.spice")
    inverter = made_up_inverter()

    # nand2: 2 arcs, 4 states; inverter: 1 arc, 2 states
    nand2_count = 4 * 13 * 4 * 2 * 2 + 4 * 2 * 2 + 4 * 4 * 2 * 25
    inverter_count = 2 * 13 * 4 * 2 * 2 + 2 * 2 * 2 + 2 * 2 * 2 * 25
    assert nand2_count == 1648 and inverter_count == 624
    assert bounds.comparisons([nand2], 13) == nand2_count
    assert bounds.comparisons([nand2, inverter], 13) == nand2_count + inverter_count
    assert bounds.comparisons([inverter], 9) == inverter_count - 2 * 4 * 4 * 2 * 2

    # a 4 x 3 template judges 12 points and the 6 between them
    assert bounds.comparisons([inverter], 18) == inverter_count + 2 * 5 * 4 * 2 * 2


def test_comparisons_refuse_a_cell_without_arcs():
    empty = Cell(name="nokit_tie", kit="nokit", ports=("Y",), inputs=(), outputs=("Y",),
                 supplies={}, devices=())
    with pytest.raises(BoundsError, match="no arcs"):
        bounds.comparisons([empty], 13)


@pytest.mark.parametrize("items, expected", [
    ([(0.2, "a"), (0.3, "b")], (0.3, "b")),
    ([(0.3, "b"), (0.2, "a")], (0.3, "b")),
    ([(0.3, "first"), (0.3, "second")], (0.3, "first")),
    ([(0.0, "zero")], (0.0, "zero")),
])
def test_largest_picks_the_greatest(items, expected):
    assert bounds.largest(items) == expected


@pytest.mark.parametrize("items, message", [
    ([(0.2, "a"), (float("nan"), "b")], "b: standard error"),
    ([(float("inf"), "a")], "a: standard error"),
    ([(-0.1, "a")], "a: standard error"),
    ([], "no standard error"),
])
def test_largest_refuses_garbled_errors(items, message):
    with pytest.raises(BoundsError, match=message):
        bounds.largest(items)


# Bounds file

def bounds_data(bound_scale=1.0):
    z = bounds.normal_quantile(1e-3, 5000)
    classes = {name: {"bound": z * 0.1 * (i + 1) * bound_scale, "unit": bounds.UNITS[name],
                      "largest_standard_error": 0.1 * (i + 1) * bound_scale, "where": f"somewhere {i}"}
               for i, name in enumerate(CLASSES)}
    counts = {"mismatch_fit": 50, "mismatch_heldout": 50, "both_fit": 200, "both_heldout": 200}
    return {"generator": "make bounds", "source_revision": "abc1234", "false_alarm": 1e-3,
            "comparisons": 5000, "normal_quantile": z, "cells": ["nand3_1", "xor2_1"],
            "counts": {"sky130hd": {**counts, "release": 400}, "sg13g2": {**counts, "release": 250}},
            "classes": classes}


def write(path, data):
    path.write_text(json.dumps(data, indent=1) + "\n")
    return path


def test_read_bounds_accepts_a_whole_file(tmp_path):
    data = bounds.read_bounds(write(tmp_path / "bounds.json", bounds_data()))
    assert data["classes"]["yield_both"]["bound"] == pytest.approx(data["normal_quantile"] * 0.5)
    assert data["classes"]["yield_mismatch"]["bound"] == pytest.approx(data["normal_quantile"] * 0.6)

    # accept a bound just above 0
    tiny = bounds.read_bounds(write(tmp_path / "tiny.json", bounds_data(1e-12)))
    assert tiny["classes"]["delay_quantile"]["bound"] > 0


def test_read_bounds_refuses_a_missing_garbled_or_truncated_file(tmp_path):
    with pytest.raises(BoundsError, match="missing"):
        bounds.read_bounds(tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("bounds: 3\n")
    with pytest.raises(BoundsError, match="not readable JSON"):
        bounds.read_bounds(tmp_path / "garbled.json")
    text = json.dumps(bounds_data(), indent=1)
    (tmp_path / "truncated.json").write_text(text[:len(text) // 2])
    with pytest.raises(BoundsError, match="not readable JSON"):
        bounds.read_bounds(tmp_path / "truncated.json")
    write(tmp_path / "list.json", [bounds_data()])
    with pytest.raises(BoundsError, match="not a mapping"):
        bounds.read_bounds(tmp_path / "list.json")


TOP_FIELDS = ["generator", "source_revision", "false_alarm", "comparisons", "normal_quantile",
              "cells", "counts", "classes"]


@pytest.mark.parametrize("field", TOP_FIELDS)
def test_read_bounds_refuses_a_missing_field(tmp_path, field):
    data = bounds_data()
    del data[field]
    with pytest.raises(BoundsError, match=field):
        bounds.read_bounds(write(tmp_path / "bounds.json", data))


@pytest.mark.parametrize("name", CLASSES)
def test_read_bounds_refuses_a_missing_class(tmp_path, name):
    data = bounds_data()
    del data["classes"][name]
    with pytest.raises(BoundsError, match=f"no class {name}"):
        bounds.read_bounds(write(tmp_path / "bounds.json", data))


def test_read_bounds_refuses_the_single_y_class_and_unknown_classes(tmp_path):
    data = bounds_data()
    data["classes"]["yield"] = data["classes"].pop("yield_both")
    with pytest.raises(BoundsError, match="unknown classes yield, "):
        bounds.read_bounds(write(tmp_path / "bounds.json", data))
    data = bounds_data()
    data["classes"]["yield_process"] = dict(data["classes"]["yield_both"])
    with pytest.raises(BoundsError, match="unknown classes yield_process"):
        bounds.read_bounds(write(tmp_path / "bounds.json", data))


@pytest.mark.parametrize("field", ["bound", "unit", "largest_standard_error", "where"])
def test_read_bounds_refuses_a_missing_class_field(tmp_path, field):
    data = bounds_data()
    del data["classes"]["slew_scale"][field]
    with pytest.raises(BoundsError, match="slew_scale"):
        bounds.read_bounds(write(tmp_path / "bounds.json", data))


@pytest.mark.parametrize("key", bounds.COUNT_KEYS)
def test_read_bounds_refuses_a_missing_count(tmp_path, key):
    data = bounds_data()
    del data["counts"]["sg13g2"][key]
    with pytest.raises(BoundsError, match=f"sg13g2: {key}"):
        bounds.read_bounds(write(tmp_path / "bounds.json", data))


@pytest.mark.parametrize("value", [0.0, -1.0, float("nan"), float("inf"), "1.0", None])
def test_read_bounds_refuses_a_bound_that_is_not_positive_and_finite(tmp_path, value):
    data = bounds_data()
    data["classes"]["delay_scale"]["bound"] = value
    with pytest.raises(BoundsError, match="delay_scale bound"):
        bounds.read_bounds(write(tmp_path / "bounds.json", data))


def test_read_bounds_refuses_a_repeated_cell(tmp_path):
    data = bounds_data()
    data["cells"] = ["nand3_1", "nand3_1"]
    with pytest.raises(BoundsError, match="once each"):
        bounds.read_bounds(write(tmp_path / "bounds.json", data))


def test_read_bounds_refuses_another_generator(tmp_path):
    data = bounds_data()
    data["generator"] = "written by hand"
    with pytest.raises(BoundsError, match="generator"):
        bounds.read_bounds(write(tmp_path / "bounds.json", data))


def test_read_bounds_refuses_figures_that_disagree(tmp_path):
    data = bounds_data()
    data["normal_quantile"] *= 1.001
    with pytest.raises(BoundsError, match="normal_quantile"):
        bounds.read_bounds(write(tmp_path / "bounds.json", data))
    for name in YIELD_CLASSES.values():
        data = bounds_data()
        data["classes"][name]["bound"] *= 1.001
        with pytest.raises(BoundsError, match=f"{name} bound"):
            bounds.read_bounds(write(tmp_path / "bounds.json", data))


# Derivation on synthetic inputs

def lvf_data(kit, count, shape_of, failure=None, cells=("inv_1",)):
    """An LVF parameter file whose every column has the split normal shape_of(edge, point, quantity)."""
    grid = grid_of(kit)
    data = lvf.empty_file(kit, grid, generator="test")
    for short in cells:
        cell = read_cell(kit, kit.cell_name(short))
        arcs = []
        for arc in cell.arcs:
            entry = {"label": arc_label(arc), "input": arc.input, "output": arc.output, "when": arc.when}
            if failure:
                entry["failure"] = failure
            else:
                entry["edges"] = {}
                for edge in bounds.EDGES:
                    entry["edges"][edge] = {}
                    for point in sample_points(kit, "lvf", grid):
                        entry["edges"][edge][point] = {}
                        for quantity in ("delay", "slew"):
                            shape = shape_of(edge, point, quantity)
                            entry["edges"][edge][point][quantity] = {"nominal": shape["mode"], **shape}
            arcs.append(entry)
        data["cells"][cell.name] = {"count": count, "run_seed": 1, "source_revision": "test",
                                    "digests": {"models": {"model": "0"}, "deck": "0", "plan": "0",
                                                "ngspice": "0"},
                                    "verdict": None, "arcs": arcs}
    return data


def plain_shape(edge, point, quantity):
    return {"mode": 1e-10, "left": 4e-12, "right": 5e-12}


def skewed_at(where):
    """Plain shapes but a strongly skewed one at where = (edge, point, quantity)."""
    def shape_of(edge, point, quantity):
        if (edge, point, quantity) == where:
            return {"mode": 1e-10, "left": 2e-12, "right": 9e-12}
        return plain_shape(edge, point, quantity)
    return shape_of


def write_manifest(build, kit, mode, short, count):
    frame = pd.DataFrame({"sample": range(count),
                          "seed": [montecarlo.sample_seed(1, i) for i in range(count)],
                          "leakage:A0": np.linspace(1e-12, 2e-12, count)})
    montecarlo.write_table(montecarlo.table_folder(build, kit, mode, 1, short), frame,
                           {"kit": kit.short, "cell": kit.cell_name(short), "mode": mode, "run_seed": 1,
                            "count": count})


def write_fit(build, kit, mode, short, count, failed=(), scale=None):
    cell = read_cell(kit, kit.cell_name(short))
    pairs = []
    for number, (arc, edge, (vector, _)) in enumerate(
            (arc, edge, state) for arc in cell.arcs for edge in bounds.EDGES for state in cell.states()):
        label, state = arc_label(arc), state_label(vector)
        parameters = {**PARAMETERS, "rho": -0.4 + 0.1 * number}
        entry = {"failure": "gamma_d reached its limit"} if (label, edge, state) in failed \
            else yield_entry(parameters, scale=math.sqrt(50 / count) if scale is None else scale)
        pairs.append({"arc": label, "edge": edge, "state": state, "samples": count, "budgets": yield_budgets(),
                      "models": {"split normal": entry}})
    path = fit.fit_folder(build, kit, mode, 1) / f"{short}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    write(path, {"kit": kit.short, "mode": mode, "run_seed": 1, "count": count, "pairs": pairs})
    return pairs


def synthetic(tmp_path, kits=("sky130hd",), release_shape=plain_shape, sample_shape=plain_shape,
              release_failure=None, failed=()):
    build, release = tmp_path / "build", tmp_path / "release"
    pairs = {}
    for name in kits:
        kit = get_kit(name)
        lvf.write_file(lvf.release_path(kit, release), lvf_data(kit, 400, release_shape, release_failure))
        lvf.write_file(lvf.sample_path(build, kit), lvf_data(kit, 50, sample_shape))
        for mode, count in (("mismatch", 50), ("both", 200)):
            write_manifest(build, kit, mode, "inv_1", count)
            pairs[(name, mode)] = write_fit(build, kit, mode, "inv_1", count, failed)
    return build, release, pairs


def expected_yield(pairs, run, held=HELD):
    """Largest Y error over every fitted pair of one run, from yield_errors itself."""
    found = []
    for (kit, mode), records in pairs.items():
        for record in records:
            entry = record["models"]["split normal"]
            if mode == run and "failure" not in entry:
                found.append(bounds.yield_errors(entry, record["budgets"], held[f"{mode}_heldout"]).max())
    return max(found)


def test_derive_on_synthetic_inputs(tmp_path, capsys):
    where = ("rise", "5_9", "delay")
    build, release, pairs = synthetic(tmp_path, sample_shape=skewed_at(where), release_shape=skewed_at(where),
                                      failed={("A_Y", "fall", "A1")})

    # leave a garbled held-out run, which must never be read
    garbage = montecarlo.table_folder(build, get_kit("sky130hd"), "mismatch", 2, "inv_1")
    garbage.mkdir(parents=True)
    (garbage / "samples.json").write_text("not read")

    data = bounds.derive(build, ["sky130hd"], ["inv_1"], HELD, release=release)
    output = capsys.readouterr().out
    print(output)
    bounds.check_bounds(data)
    assert data["counts"] == {"sky130hd": {"mismatch_fit": 50, "mismatch_heldout": 50, "both_fit": 200,
                                           "both_heldout": 200, "release": 400}}
    assert data["comparisons"] == 624
    assert data["normal_quantile"] == pytest.approx(bounds.normal_quantile(1e-3, 624))
    assert "2 pairs without a split normal fit skipped" in output

    # find the largest quantile error at the skewed point of the 50-sample library
    terms = bounds.point_terms(skewed_at(where)(*where), 50, 50)
    level = LEVELS[int(np.argmax(terms["quantile"]))]
    delay = data["classes"]["delay_quantile"]
    assert delay["largest_standard_error"] == pytest.approx(terms["quantile"].max(), rel=1e-12)
    assert delay["where"] == f"sky130hd sample library inv_1 A_Y rise delay at 5_9, level {level:+g}"
    assert data["classes"]["delay_scale"]["where"] == "sky130hd sample library inv_1 A_Y rise delay"
    plain = bounds.point_terms(plain_shape(*where), 50, 50)
    assert data["classes"]["slew_quantile"]["largest_standard_error"] == pytest.approx(plain["quantile"].max())
    for run, name in YIELD_CLASSES.items():
        assert data["classes"][name]["largest_standard_error"] == pytest.approx(expected_yield(pairs, run), rel=1e-12)
        assert data["classes"][name]["where"].startswith(f"sky130hd {run} fit inv_1 ")
    for name, entry in data["classes"].items():
        assert entry["bound"] == pytest.approx(data["normal_quantile"] * entry["largest_standard_error"])
        assert entry["unit"] == bounds.UNITS[name]


def test_derive_scale_error_by_hand(tmp_path):
    build, release, _ = synthetic(tmp_path)
    data = bounds.derive(build, ["sky130hd"], ["inv_1"], HELD, release=release)

    # With every point alike, the pooled ratios are one point's.
    terms = bounds.point_terms(plain_shape("rise", "0_0", "delay"), 50, 50)
    hand = math.hypot(terms["written_sd"] / terms["written"], terms["measured_sd"] / terms["measured"])
    assert data["classes"]["delay_scale"]["largest_standard_error"] == pytest.approx(hand, rel=1e-12)
    assert data["classes"]["slew_scale"]["largest_standard_error"] == pytest.approx(hand, rel=1e-12)


def test_derive_on_a_template_of_four_slews_and_three_loads(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(montecarlo.LVF_POSITIONS, "sky130hd", {"slew": (0, 3, 6, 9), "load": (0, 5, 9)})
    where = ("fall", "6_9", "slew")
    build, release, _ = synthetic(tmp_path, release_shape=skewed_at(where), sample_shape=skewed_at(where))
    data = bounds.derive(build, ["sky130hd"], ["inv_1"], HELD, release=release)
    print(capsys.readouterr().out)

    # 12 template points and 6 between them, the skewed point one the 3 x 3 template lacks
    inverter = read_cell(get_kit("sky130hd"), "sky130_fd_sc_hd__inv_1")
    terms = bounds.point_terms(skewed_at(where)(*where), 50, 50)
    level = LEVELS[int(np.argmax(terms["quantile"]))]
    slew = data["classes"]["slew_quantile"]
    print(f"  comparisons {data['comparisons']}, slew_quantile at {slew['where']}")
    assert data["comparisons"] == bounds.comparisons([inverter], 18) == 784
    assert slew["where"] == f"sky130hd sample library inv_1 A_Y fall slew at 6_9, level {level:+g}"
    assert slew["largest_standard_error"] == pytest.approx(terms["quantile"].max(), rel=1e-12)


def test_derive_skips_an_arc_whose_release_fit_failed(tmp_path, capsys):
    build, release, _ = synthetic(tmp_path, release_failure="skewness factor 6 is outside 0.2 .. 5",
                                  sample_shape=skewed_at(("fall", "0_0", "slew")))
    data = bounds.derive(build, ["sky130hd"], ["inv_1"], HELD, release=release)
    output = capsys.readouterr().out
    assert "sky130hd main library inv_1 A_Y: not judged" in output

    # check that the sample library takes its shape from CI's own fit
    terms = bounds.point_terms(skewed_at(("fall", "0_0", "slew"))("fall", "0_0", "slew"), 50, 50)
    slew = data["classes"]["slew_quantile"]
    assert slew["where"].startswith("sky130hd sample library inv_1 A_Y fall slew at 0_0")
    assert slew["largest_standard_error"] == pytest.approx(terms["quantile"].max(), rel=1e-12)
    assert data["comparisons"] == 624


@pytest.mark.parametrize("order", [("sky130hd", "sg13g2"), ("sg13g2", "sky130hd")])
def test_derive_takes_the_largest_over_both_kits(tmp_path, order):
    build, release, _ = synthetic(tmp_path, kits=("sky130hd", "sg13g2"))

    # skew one slew point of sg13g2's release fit
    kit = get_kit("sg13g2")
    lvf.write_file(lvf.release_path(kit, release), lvf_data(kit, 400, skewed_at(("rise", "9_9", "slew"))))
    data = bounds.derive(build, list(order), ["inv_1"], HELD, release=release)
    assert data["classes"]["slew_quantile"]["where"].startswith("sg13g2 sample library inv_1 A_Y rise slew at 9_9")
    assert data["classes"]["delay_quantile"]["largest_standard_error"] == pytest.approx(
        bounds.point_terms(plain_shape("rise", "0_0", "delay"), 50, 50)["quantile"].max(), rel=1e-12)
    assert data["comparisons"] == 2 * 624


@pytest.mark.parametrize("larger", ["mismatch", "both"])
def test_derive_gives_each_run_its_own_y_bound(tmp_path, larger):
    build, release, pairs = synthetic(tmp_path)

    # widen the both fit's covariance until its errors pass the mismatch run's
    if larger == "both":
        pairs[("sky130hd", "both")] = write_fit(build, get_kit("sky130hd"), "both", "inv_1", 200, scale=3.0)
    data = bounds.derive(build, ["sky130hd"], ["inv_1"], HELD, release=release)
    errors = {run: expected_yield(pairs, run) for run in YIELD_CLASSES}
    print(f"  larger {larger}: largest Y errors {errors}")
    assert max(errors, key=errors.get) == larger
    for run, name in YIELD_CLASSES.items():
        entry = data["classes"][name]
        assert entry["largest_standard_error"] == pytest.approx(errors[run], rel=1e-12)
        assert entry["bound"] == pytest.approx(data["normal_quantile"] * errors[run], rel=1e-12)
        assert entry["where"].startswith(f"sky130hd {run} fit ")
    assert data["comparisons"] == 624


def break_fit_file(build, mode, change):
    path = fit.fit_folder(build, get_kit("sky130hd"), mode, 1) / "inv_1.json"
    data = json.loads(path.read_text())
    change(data)
    write(path, data)


@pytest.mark.parametrize("breakage, message", [
    (lambda build: (fit.fit_folder(build, get_kit("sky130hd"), "both", 1) / "inv_1.json").unlink(), "missing"),
    (lambda build: (fit.fit_folder(build, get_kit("sky130hd"), "both", 1) / "inv_1.json").write_text("{"),
     "not readable"),
    (lambda build: break_fit_file(build, "mismatch", lambda data: data["pairs"].pop()), "pairs differ"),
    (lambda build: break_fit_file(build, "mismatch", lambda data: data.__setitem__("count", 60)), "count"),
    (lambda build: break_fit_file(build, "both", lambda data: data["pairs"][0]["models"]["split normal"]
                                  .pop("covariance")), "covariance"),
    (lambda build: break_fit_file(build, "both", lambda data: data["pairs"][1]["models"].pop("split normal")),
     "no split normal"),
    (lambda build: (montecarlo.table_folder(build, get_kit("sky130hd"), "both", 1, "inv_1")
                    / "samples.json").unlink(), "missing"),
    (lambda build: lvf.sample_path(build, get_kit("sky130hd")).unlink(), "missing"),
])
def test_derive_refuses_missing_or_garbled_inputs(tmp_path, breakage, message):
    build, release, _ = synthetic(tmp_path)
    breakage(build)
    with pytest.raises(BoundsError, match=message):
        bounds.derive(build, ["sky130hd"], ["inv_1"], HELD, release=release)


def test_derive_refuses_disagreeing_counts(tmp_path):
    build, release, _ = synthetic(tmp_path)
    kit = get_kit("sky130hd")
    lvf.write_file(lvf.sample_path(build, kit), lvf_data(kit, 60, plain_shape))
    with pytest.raises(BoundsError, match="CI's LVF fit holds 60 samples"):
        bounds.derive(build, ["sky130hd"], ["inv_1"], HELD, release=release)
    for counts in ({"mismatch_heldout": 50}, {"mismatch_heldout": 50, "both_heldout": 1},
                   {"mismatch_heldout": 50.0, "both_heldout": 200}):
        with pytest.raises(BoundsError, match="heldout"):
            bounds.derive(build, ["sky130hd"], ["inv_1"], counts, release=release)


def test_derive_refuses_a_cell_missing_from_the_committed_file(tmp_path):
    build, release, _ = synthetic(tmp_path)
    with pytest.raises(BoundsError, match="no entry for sky130_fd_sc_hd__buf_1"):
        bounds.derive(build, ["sky130hd"], ["buf_1"], HELD, release=release)
    with pytest.raises(BoundsError, match="nokit"):
        bounds.derive(build, ["nokit"], ["inv_1"], HELD, release=release)


def test_command_writes_a_file_that_reads_back(tmp_path, capsys):
    build, release, _ = synthetic(tmp_path)
    output = tmp_path / "doc" / "bounds.json"
    arguments = ["--build", str(build), "--kit", "sky130hd", "--cells", "inv_1", "--mismatch-heldout", "50",
                 "--both-heldout", "200", "--release", str(release), "--output", str(output)]
    assert bounds.main(arguments) == 0
    printed = capsys.readouterr().out
    print(printed)
    data = bounds.read_bounds(output)
    assert data["generator"] == "make bounds" and data["cells"] == ["inv_1"]
    for name in CLASSES:
        assert name in printed

    # fail a build without its fit files
    (fit.fit_folder(build, get_kit("sky130hd"), "both", 1) / "inv_1.json").unlink()
    assert bounds.main(arguments) == 1
    assert "missing" in capsys.readouterr().err
