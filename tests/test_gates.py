"""Held-out gate statistics"""

import math

import numpy as np
import pytest

from pilot_skew import gates
from pilot_skew.chain import Table
from pilot_skew.gates import GateError

# Phi(k) at k = -2, -1, 1 and 2
PHI = (0.022750131948179195, 0.15865525393145707, 0.8413447460685429, 0.9772498680518208)

# nine values, sorted 1, 1.5, 2.6, 3, 3.5, 4, 5, 8, 9
NINE = [3, 1, 4, 1.5, 9, 2.6, 5, 3.5, 8]


# Quantiles and sigma

def test_empirical_quantiles_follow_the_linear_rule():
    # place each level at h = 8 Phi(k) between sorted values x[floor h] and x[floor h + 1]
    by_hand = []
    for probability, low, high in zip(PHI, (1.0, 1.5, 5.0, 8.0), (1.5, 2.6, 8.0, 9.0)):
        h = 8 * probability
        by_hand.append(low + (h - math.floor(h)) * (high - low))
    assert by_hand == pytest.approx([1.0910005277927168, 1.7961662345968223, 7.192273905645029,
                                     8.817998944414566], rel=1e-14)

    found = gates.empirical_quantiles(NINE)
    print(f"  quantiles {found}, by hand {by_hand}")
    assert found == pytest.approx(by_hand, rel=1e-12)


def test_held_out_sigma_has_one_degree_of_freedom_less():
    # mean 2.5, squared offsets 2.25 + 0.25 + 0.25 + 2.25 = 5 over 3
    found = gates.held_out_sigma([1.0, 2.0, 3.0, 4.0])
    print(f"  sigma {found}")
    assert found == pytest.approx(math.sqrt(5.0 / 3.0), rel=1e-14)


@pytest.mark.parametrize("values, message", [
    ([1.0, float("nan"), 2.0], "NaN"),
    ([1.0, float("inf"), 2.0], "NaN or infinite"),
    ([[1.0, 2.0], [3.0, 4.0]], "one list"),
    ([1.0], "at least two"),
    ([2.0, 2.0, 2.0], "no spread"),
    (["a", "b"], "not numbers"),
])
def test_bad_samples_fail(values, message):
    for function in (gates.empirical_quantiles, gates.held_out_sigma):
        with pytest.raises(GateError, match=message) as caught:
            function(values)
        print(f"  {function.__name__} {values}: {caught.value}")


# Implied quantiles and errors

def test_implied_quantiles_take_early_below_and_late_above():
    found = gates.implied_quantiles([10.0, 20.0], [1.0, 3.0], [2.0, 5.0])
    print(f"  implied {found.tolist()}")
    assert found.tolist() == [[8.0, 9.0, 12.0, 14.0], [14.0, 17.0, 25.0, 30.0]]


def test_quantile_errors_are_in_held_out_sigmas():
    found = gates.quantile_errors([[8.0, 9.0, 12.0, 14.0]], [[7.0, 9.5, 12.0, 13.0]], [2.0])
    print(f"  errors {found.tolist()}")
    assert found.tolist() == [[0.5, -0.25, 0.0, 0.5]]


@pytest.mark.parametrize("implied, empirical, sigma, message", [
    ([[8.0, 9.0, 12.0, 14.0]], [[7.0, 9.5, 12.0]], [2.0], "shape"),
    ([[8.0, 9.0, 12.0, 14.0]], [[7.0, 9.5, 12.0, 13.0]], [2.0, 1.0], "shape"),
    ([[8.0, 9.0, 12.0, 14.0]], [[7.0, 9.5, 12.0, 13.0]], [0.0], "not positive"),
    ([[8.0, 9.0, 12.0, 14.0]], [[7.0, 9.5, 12.0, 13.0]], [float("nan")], "not positive"),
])
def test_quantile_errors_refuse_bad_arrays(implied, empirical, sigma, message):
    with pytest.raises(GateError, match=message) as caught:
        gates.quantile_errors(implied, empirical, sigma)
    print(f"  {caught.value}")


# Scale

def test_scale_statistic_by_hand():
    # one point, nominal 10 and held-out sigma 2: the written quantiles 8, 9, 12, 14 give
    # (2 + 1 + 2 + 4) / 2 = 4.5 and the held-out 7, 9.5, 12, 13 give (3 + 0.5 + 2 + 3) / 2 = 4.25
    found = gates.scale_statistic([10.0], [[8.0, 9.0, 12.0, 14.0]], [[7.0, 9.5, 12.0, 13.0]], [2.0])
    print(f"  scale {found}")
    assert found == pytest.approx(math.log(4.5 / 4.25), rel=1e-14)

    # a second point with sigma 1 adds 6 written and 3 held out
    found = gates.scale_statistic([10.0, 0.0], [[8.0, 9.0, 12.0, 14.0], [-2.0, -1.0, 1.0, 2.0]],
                                  [[7.0, 9.5, 12.0, 13.0], [-1.0, -0.5, 0.5, 1.0]], [2.0, 1.0])
    print(f"  scale of two points {found}")
    assert found == pytest.approx(math.log(10.5 / 7.25), rel=1e-14)


@pytest.mark.parametrize("nominal, implied, empirical, sigma, message", [
    ([10.0, 10.0], [[8.0, 9.0, 12.0, 14.0]] * 2, [[7.0, 9.5, 12.0, 13.0]] * 2, [2.0], "shape"),
    ([10.0], [[8.0, 9.0, 12.0, 14.0]], [[7.0, 9.5, 12.0]], [2.0], "shape"),
    ([float("nan")], [[8.0, 9.0, 12.0, 14.0]], [[7.0, 9.5, 12.0, 13.0]], [2.0], "NaN"),
    ([10.0], [[8.0, 9.0, 12.0, float("nan")]], [[7.0, 9.5, 12.0, 13.0]], [2.0], "NaN"),
    ([10.0], [[8.0, 9.0, 12.0, 14.0]], [[7.0, 9.5, 12.0, 13.0]], [-2.0], "not positive"),
    ([10.0], [[8.0, 9.0, 12.0, 14.0]], [[10.0, 10.0, 10.0, 10.0]], [2.0], "held-out quantiles have no spread"),
    ([10.0], [[10.0, 10.0, 10.0, 10.0]], [[7.0, 9.5, 12.0, 13.0]], [2.0], "library's quantiles have no spread"),
])
def test_scale_statistic_refuses_bad_arrays(nominal, implied, empirical, sigma, message):
    with pytest.raises(GateError, match=message) as caught:
        gates.scale_statistic(nominal, implied, empirical, sigma)
    print(f"  {caught.value}")


# Y errors

# five samples; D <= 1.0 holds for samples 0, 1 and 4, D <= 1.15 for 0, 1, 2 and 4,
# P <= 1.0 for 0 and 2, P <= 2.5 for 0, 1, 2 and 3
D = [0.9, 1.0, 1.1, 1.2, 0.95]
P = [1.0, 2.0, 0.5, 1.5, 3.0]
D0S = [1.0, 1.15]
P0S = [1.0, 2.5]
COUNTED = [[1 / 5, 2 / 5], [2 / 5, 3 / 5]]


def test_yield_errors_against_a_hand_count():
    model = [[0.25, 0.4], [0.3, 0.7]]
    found = gates.yield_errors(model, D, P, D0S, P0S)
    print(f"  model {model}, counted by hand {COUNTED}, errors {found.tolist()}")
    assert found == pytest.approx(np.array(model) - np.array(COUNTED), abs=1e-15)
    assert found == pytest.approx(np.array([[0.05, 0.0], [-0.1, 0.1]]), abs=1e-15)


@pytest.mark.parametrize("model, d, p, d0s, p0s, message", [
    ([[0.2, 0.4]], D, P, D0S, P0S, "not 2 x 2"),
    ([[0.2, 0.4], [0.4, 0.6]], D, P[:4], D0S, P0S, "equally long"),
    ([[0.2, 0.4], [0.4, 0.6]], [], [], D0S, P0S, "not empty"),
    ([[0.2, 0.4], [0.4, 0.6]], D[:4] + [float("nan")], P, D0S, P0S, "NaN"),
    ([[0.2, 0.4], [0.4, 0.6]], D, P[:4] + [float("inf")], D0S, P0S, "NaN or infinite"),
    ([[0.2, 0.4], [0.4, 0.6]], D, P, [float("nan"), 1.15], P0S, "budget D0 or P0 is a NaN"),
    ([[0.2, 0.4], [0.4, 0.6]], D, P, D0S, [1.0, float("nan")], "budget D0 or P0 is a NaN"),
    ([[0.2, 0.4], [0.4, 0.6]], D, P, [D0S], P0S, "one list"),
    ([[0.2, 0.4], [0.4, 1.2]], D, P, D0S, P0S, "outside 0 .. 1"),
    ([[0.2, 0.4], [0.4, -0.01]], D, P, D0S, P0S, "outside 0 .. 1"),
    ([[0.2, 0.4], [0.4, float("nan")]], D, P, D0S, P0S, "model Y is a NaN"),
])
def test_yield_errors_refuse_bad_inputs(model, d, p, d0s, p0s, message):
    with pytest.raises(GateError, match=message) as caught:
        gates.yield_errors(model, d, p, d0s, p0s)
    print(f"  {caught.value}")


def test_each_fit_run_has_its_own_y_class():
    assert gates.yield_class("both") == "yield_both" and gates.yield_class("mismatch") == "yield_mismatch"
    assert gates.CLASSES == gates.LVF_CLASSES + ("yield_both", "yield_mismatch")
    for run in ("process", "yield", ""):
        with pytest.raises(GateError, match="no Y class"):
            gates.yield_class(run)


# Worst

@pytest.mark.parametrize("items, expected", [
    ([(0.3, "first"), (-0.5, "second")], (-0.5, "second")),
    ([(-0.5, "first"), (0.3, "second")], (-0.5, "first")),
    ([(0.5, "first"), (-0.7, "second"), (0.6, "third")], (-0.7, "second")),
    ([(0.5, "first"), (-0.5, "second")], (0.5, "first")),
    ([(-0.5, "first"), (0.5, "second")], (-0.5, "first")),
])
def test_worst_takes_the_largest_magnitude_and_the_first_of_a_tie(items, expected):
    found = gates.worst(items)
    print(f"  {items}: {found}")
    assert found == expected


@pytest.mark.parametrize("items, message", [
    ([(0.3, "first"), (float("nan"), "second")], "second: error is not a finite number"),
    ([(float("inf"), "first")], "first: error is not a finite number"),
    ([], "nothing to judge"),
])
def test_worst_refuses_nan_and_nothing(items, message):
    with pytest.raises(GateError, match=message) as caught:
        gates.worst(items)
    print(f"  {caught.value}")


# Judged points

def tables():
    """A 3 x 4 table whose corners all differ, with early a tenth and late a fifth of it."""
    slews, loads = (1.0, 2.0, 4.0), (10.0, 20.0, 40.0, 80.0)
    nominal = ((1.0, 2.0, 4.0, 7.0), (3.0, 5.0, 8.0, 12.0), (6.0, 9.0, 15.0, 20.0))
    return {"nominal": Table(slews, loads, nominal),
            "early": Table(slews, loads, tuple(tuple(0.1 * value for value in row) for row in nominal)),
            "late": Table(slews, loads, tuple(tuple(0.2 * value for value in row) for row in nominal))}


def test_judge_points_interpolates_off_the_grid_in_the_last_interval():
    # (2.5, 70) lies a quarter across the last slew interval and three quarters across the last
    # load interval: 0.75 (0.25 x 8 + 0.75 x 12) + 0.25 (0.25 x 15 + 0.75 x 20) = 12.9375
    # (1.5, 12.5) lies half across the first slew interval and a quarter across the first load
    # interval: 0.5 (0.75 x 1 + 0.25 x 2) + 0.5 (0.75 x 3 + 0.25 x 5) = 2.375
    # (1.5, 30) lies half across the first slew interval and half across the middle load
    # interval: 0.5 (0.5 x 2 + 0.5 x 4) + 0.5 (0.5 x 5 + 0.5 x 8) = 4.75
    points = {"last": (2.5, 70.0), "first": (1.5, 12.5), "middle": (1.5, 30.0), "grid": (2.0, 40.0),
              "corner": (4.0, 80.0)}
    by_hand = {"last": 12.9375, "first": 2.375, "middle": 4.75, "grid": 8.0, "corner": 20.0}
    samples = {name: by_hand[name] + np.array(NINE) - 4.0 for name in points}
    result = gates.judge_points(tables(), samples, points)
    print(f"  points {result['points']}, nominal {result['nominal'].tolist()}, by hand {by_hand}")
    assert result["nominal"] == pytest.approx([by_hand[name] for name in result["points"]], rel=1e-14)
    assert result["early"] == pytest.approx([0.1 * by_hand[name] for name in result["points"]], rel=1e-14)
    assert result["late"] == pytest.approx([0.2 * by_hand[name] for name in result["points"]], rel=1e-14)

    # a point of the table, the last corner included, gives the stored value exactly
    stored = tables()
    for name, (row, column) in (("grid", (1, 2)), ("corner", (2, 3))):
        place = result["points"].index(name)
        for side in ("nominal", "early", "late"):
            assert result[side][place] == stored[side].values[row][column], f"{name} {side}"

    # check the errors and scale at the last point against the hand quantiles of NINE
    row = result["points"].index("last")
    sigma = gates.held_out_sigma(NINE)
    empirical = 12.9375 + np.array([1.0910005277927168, 1.7961662345968223, 7.192273905645029,
                                    8.817998944414566]) - 4.0
    implied = 12.9375 + np.array([-2.0 * 1.29375, -1.29375, 2.5875, 2.0 * 2.5875])
    print(f"  last point: implied {result['implied'][row].tolist()}, errors {result['errors'][row].tolist()}")
    assert result["implied"][row] == pytest.approx(implied, rel=1e-14)
    assert result["errors"][row] == pytest.approx((implied - empirical) / sigma, rel=1e-12, abs=1e-12)
    assert result["scale"] == pytest.approx(
        gates.scale_statistic(result["nominal"], result["implied"], result["empirical"], result["sigma"]),
        rel=1e-14)


def test_judge_points_refuses_other_points_and_a_sigma_that_is_not_positive():
    points = {"last": (2.5, 35.0)}
    with pytest.raises(GateError, match="differ from the judged points") as caught:
        gates.judge_points(tables(), {"other": np.array(NINE)}, points)
    print(f"  {caught.value}")

    broken = tables()
    broken["late"] = Table(broken["late"].slews, broken["late"].loads,
                           ((0.1, 0.2, 0.3, 0.4), (0.1, 0.2, 0.3, 0.4), (0.1, 0.2, 0.3, -0.4)))
    with pytest.raises(GateError, match="written sigma is not positive") as caught:
        gates.judge_points(broken, {"last": np.array(NINE)}, {"last": (4.0, 80.0)})
    print(f"  {caught.value}")
