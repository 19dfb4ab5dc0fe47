"""Sentinel statistics against hand calculations"""

import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import ndtr

from pilot_skew import fit, sentinels
from pilot_skew.density import SplitNormal
from pilot_skew.gates import GateError

JUST = 1e-6

# skewed up, skewed down and nearly symmetric columns of twelve rows, enough that
# no row resample comes out without spread
UP = [0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0, 7.0, 10.0, 12.0]
DOWN = [-value for value in UP[::-1]]
BOTH = [0.0, 1.0, 2.5, 3.0, 4.5, 6.0, 1.5, 5.0, 3.5, 2.0, 4.0, 5.5]
FIVE = [1.0, 2.0, 3.0, 4.0, 10.0]


def linear_quantile(values, probability):
    """numpy's 'linear' quantile written out: position p (n - 1) between the sorted values."""
    ordered = sorted(values)
    position = probability * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (position - low) * (ordered[high] - ordered[low])


def hand_asymmetry(values):
    return (linear_quantile(values, ndtr(1.0)) + linear_quantile(values, ndtr(-1.0))
            - 2.0 * linear_quantile(values, 0.5))


def hand_sigma(values):
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def runs():
    return {"one": (["up", "down"], np.column_stack([UP, DOWN])), "two": (["both"], np.array([BOTH]).T)}


def pair(run, column, early, late, label=None):
    return {"early": early, "late": late, "run": run, "column": column, "label": label or f"{run} {column}"}


# Swap sentinel

def test_quantile_asymmetry_matches_the_hand_calculation():
    for values in (UP, DOWN, BOTH, FIVE):
        found = float(sentinels.quantile_asymmetry(np.array(values)))
        print(f"  {values}: asymmetry {found:.6g}, by hand {hand_asymmetry(values):.6g}")
        assert found == pytest.approx(hand_asymmetry(values), rel=1e-12)

    # five values by hand: q(0.8413) at 3.365 between 4 and 10, q(0.1587) at 0.635 between 1 and 2
    assert hand_asymmetry(FIVE) == pytest.approx(4 + 6 * (4 * ndtr(1) - 3) + 1 + (4 * ndtr(-1)) - 6, rel=1e-12)


def test_pooled_asymmetry_matches_the_hand_calculation():
    asymmetries = sentinels.held_out_asymmetries(runs(), resamples=50)
    pairs = [pair("one", "up", 1.0, 2.0), pair("one", "down", 3.0, 1.5), pair("two", "both", 2.0, 2.25)]
    result = sentinels.swap_statistic(pairs, asymmetries)
    by_hand = ((2.0 - 1.0) * hand_asymmetry(UP) / hand_sigma(UP) ** 2
               + (1.5 - 3.0) * hand_asymmetry(DOWN) / hand_sigma(DOWN) ** 2
               + (2.25 - 2.0) * hand_asymmetry(BOTH) / hand_sigma(BOTH) ** 2)
    print(f"  pooled asymmetry {result['statistic']:.6g}, by hand {by_hand:.6g}, z {result['z']:.4g}")
    assert result["statistic"] == pytest.approx(by_hand, rel=1e-12)
    assert result["pairs"] == 3 and result["by_run"] == {"one": 2, "two": 1}
    assert result["z"] == pytest.approx(result["statistic"] / result["standard_error"], rel=1e-12)


def test_standard_error_is_the_spread_over_the_row_resamples():
    asymmetries = sentinels.held_out_asymmetries(runs(), resamples=200, seed=3)
    pairs = [pair("one", "up", 1.0, 2.0), pair("two", "both", 2.0, 1.0)]
    result = sentinels.swap_statistic(pairs, asymmetries)

    # the same resamples by hand: one draw of row indices for each run, runs in name order
    rng = np.random.default_rng(3)
    one = rng.integers(0, 12, size=(200, 12))
    two = rng.integers(0, 12, size=(200, 12))
    totals = []
    for rows_one, rows_two in zip(one, two):
        up = [UP[row] for row in rows_one]
        both = [BOTH[row] for row in rows_two]
        totals.append(1.0 * hand_asymmetry(up) / hand_sigma(up) ** 2
                      - 1.0 * hand_asymmetry(both) / hand_sigma(both) ** 2)
    assert result["standard_error"] == pytest.approx(float(np.std(totals, ddof=1)), rel=1e-9)


@pytest.mark.parametrize("order", ["agreeing first", "opposed first"])
def test_pooling_does_not_depend_on_the_order_of_unequal_pairs(order):
    asymmetries = sentinels.held_out_asymmetries(runs(), resamples=100)
    agreeing, opposed = pair("one", "up", 1.0, 3.0), pair("one", "down", 1.0, 1.2)
    pairs = [agreeing, opposed] if order == "agreeing first" else [opposed, agreeing]
    result = sentinels.swap_statistic(pairs, asymmetries)
    reference = sentinels.swap_statistic([agreeing, opposed], asymmetries)
    assert result["statistic"] == pytest.approx(reference["statistic"], rel=1e-12)
    assert result["standard_error"] == pytest.approx(reference["standard_error"], rel=1e-12)

    # the larger term of each sign is named, whichever came first
    assert result["most_opposed"][0][1] == "one down" and result["most_agreeing"][0][1] == "one up"
    assert result["most_opposed"][0][0] < 0 < result["most_agreeing"][0][0]


def test_swapped_pairs_turn_the_pooled_asymmetry_negative():
    asymmetries = sentinels.held_out_asymmetries(runs(), resamples=100)
    pairs = [pair("one", "up", 1.0, 2.0), pair("one", "down", 2.0, 1.0)]
    swapped = [pair("one", "up", 2.0, 1.0), pair("one", "down", 1.0, 2.0)]
    right = sentinels.swap_statistic(pairs, asymmetries)
    wrong = sentinels.swap_statistic(swapped, asymmetries)
    assert right["statistic"] > 0 and wrong["statistic"] == pytest.approx(-right["statistic"], rel=1e-12)


# exponential quantiles of 200 rows, skewed enough that one column alone passes the threshold
EXPONENTIAL = [-math.log(1.0 - (row + 0.5) / 200) for row in range(200)]
RANKED = {"big": (["up", "down"], np.column_stack([EXPONENTIAL, [-value for value in EXPONENTIAL]]))}


def swap_case(offset):
    """z of a pair agreeing with one column and one opposed to the other, whose late sigma is 1 + offset."""
    asymmetries = sentinels.held_out_asymmetries(RANKED, resamples=400)
    pairs = [pair("big", "up", 1.0, 1.05), pair("big", "down", 1.0, 1.0 + offset)]
    return sentinels.swap_statistic(pairs, asymmetries)


@pytest.mark.parametrize("side, passes", [(-1, True), (1, False)])
def test_swap_sentinel_just_either_side_of_its_threshold(side, passes):
    # find the late sigma at which z meets the threshold, then step just past it either way
    offset = brentq(lambda value: swap_case(value)["z"] + sentinels.SWAP_THRESHOLD, 0.0, 100.0, xtol=1e-12)
    result = swap_case(offset * (1 + side * JUST))
    print(f"  offset {offset:.6g}: z {result['z']:.8g} against {-sentinels.SWAP_THRESHOLD:.6g}")
    assert sentinels.swap_verdict(result) is passes


@pytest.mark.parametrize("change, message", [
    (lambda data: {"one": (["up"], np.array([UP[:-1] + [math.nan]]).T)}, "NaN"),
    (lambda data: {"one": (["up"], np.array([[1.0, 1.0, 1.0, 2.0]]).T)}, "resample has no spread"),
    (lambda data: {"one": (["up", "down"], np.array([UP]).T)}, "column names"),
    (lambda data: {"one": (["up", "up"], data["one"][1])}, "repeated"),
    (lambda data: {"one": (["up"], np.array([[1.0] * 5]).T)}, "samples have no spread"),
    (lambda data: {"one": (["up"], np.array([UP]))}, "at least two samples"),
])
def test_garbled_held_out_runs_fail(change, message):
    with pytest.raises(GateError, match=message):
        sentinels.held_out_asymmetries(change(runs()), resamples=10)


@pytest.mark.parametrize("pairs, message", [
    ([], "no sigma pair"),
    ([pair("one", "missing", 1.0, 2.0)], "no held-out column"),
    ([pair("three", "up", 1.0, 2.0)], "no held-out column"),
    ([pair("one", "up", -1.0, 2.0)], "not two positive numbers"),
    ([pair("one", "up", 1.0, math.nan)], "not two positive numbers"),
    ([pair("one", "up", 1.0, "2")], "not two positive numbers"),
])
def test_missing_or_garbled_sigma_pairs_fail(pairs, message):
    asymmetries = sentinels.held_out_asymmetries(runs(), resamples=10)
    with pytest.raises(GateError, match=message):
        sentinels.swap_statistic(pairs, asymmetries)


# Linear-leakage sentinel

@pytest.mark.parametrize("order", [1, -1])
def test_widest_state_follows_the_larger_spread_in_both_orders(order):
    spreads = [(0.3, "narrow"), (0.7, "wide")][::order]
    assert sentinels.widest(spreads) == (0.7, "wide")


def test_widest_state_takes_the_first_of_a_tie_and_refuses_garbage():
    assert sentinels.widest([(0.5, "first"), (0.5, "second")]) == (0.5, "first")
    with pytest.raises(GateError, match="no leakage state"):
        sentinels.widest([])
    with pytest.raises(GateError, match="not a finite number"):
        sentinels.widest([(math.nan, "state")])


def test_log_spread_and_tail_budget_match_the_hand_calculation():
    values = [0.5, 1.0, 2.0, 4.0]
    logs = [math.log(value) for value in values]
    assert sentinels.log_spread(values) == pytest.approx(hand_sigma(logs), rel=1e-12)
    assert sentinels.tail_budget(values) == pytest.approx(0.5 + 0.02 * 3 * 0.5, rel=1e-12)
    for garbled in ([1.0, -1.0], [1.0], [1.0, math.nan]):
        with pytest.raises(GateError):
            sentinels.log_spread(garbled)


PARAMETERS = {"mu_d": 1.0, "sigma_d": 0.05, "gamma_d": 1.2, "mu_y": 0.1, "sigma_y": 0.4, "gamma_y": 1.5, "rho": 0.3}


def test_tail_yield_matches_the_hand_calculation():
    sigma_d = (0.05 / 1.2, 0.05 * 1.2)
    sigma_y = (0.4 / 1.5, 0.4 * 1.5)

    # at the mode of y the lower half of each D side holds Phi2(0, 0; rho) or 1/2 less it
    like = 0.25 + math.asin(0.3) / (2 * math.pi)
    total = sum(sigma_d[i] * sigma_y[j] * (like if i == j else 0.5 - like) for i in (0, 1) for j in (0, 1))
    by_hand = sigma_y[0] * (sigma_d[0] * like + sigma_d[1] * (0.5 - like)) / total
    value, _ = sentinels.tail_yield(PARAMETERS, np.zeros((7, 7)), 0.1)
    print(f"  tail Y at the mode {value:.8g}, by hand {by_hand:.8g}")
    assert value == pytest.approx(by_hand, rel=1e-9)

    # with rho 0 and y0 below the mode it is the split normal's 2 share Phi((y0 - mu) / sigma_left)
    uncorrelated = {**PARAMETERS, "rho": 0.0}
    y0 = 0.1 - 2.0 * sigma_y[0]
    share = sigma_y[0] / (sigma_y[0] + sigma_y[1])
    value, _ = sentinels.tail_yield(uncorrelated, np.zeros((7, 7)), y0)
    assert value == pytest.approx(2 * share * ndtr(-2.0), rel=1e-9)


def test_tail_yield_error_matches_the_hand_calculation():
    # only mu_y uncertain: the error is the y density at y0 times its sigma
    uncorrelated = {**PARAMETERS, "rho": 0.0}
    sigma_y = (0.4 / 1.5, 0.4 * 1.5)
    y0 = 0.1 - 2.0 * sigma_y[0]
    covariance = np.zeros((7, 7))
    covariance[3, 3] = 0.01 ** 2
    _, error = sentinels.tail_yield(uncorrelated, covariance, y0)
    density = 2.0 * math.exp(-2.0) / math.sqrt(2 * math.pi) / (sigma_y[0] + sigma_y[1])
    print(f"  tail Y error {error:.8g}, by hand {density * 0.01:.8g}")
    assert error == pytest.approx(density * 0.01, rel=1e-5)


@pytest.mark.parametrize("parameters, covariance, message", [
    ({key: value for key, value in PARAMETERS.items() if key != "rho"}, np.zeros((7, 7)), "needs the parameters"),
    (PARAMETERS, np.zeros((6, 6)), "finite 7 x 7"),
    (PARAMETERS, np.full((7, 7), math.nan), "finite 7 x 7"),
    ({**PARAMETERS, "mu_y": "x"}, np.zeros((7, 7)), "needs the parameters"),
    ({**PARAMETERS, "gamma_y": 9.0}, np.zeros((7, 7)), "outside"),
])
def test_garbled_split_normal_fit_fails(parameters, covariance, message):
    with pytest.raises(GateError, match=message):
        sentinels.tail_yield(parameters, covariance, 0.0)


def test_leakage_statistic_matches_the_hand_calculation():
    held = [0.1] * 4 + [1.0] * 96
    result = sentinels.leakage_statistic([0.02, 0.03], [0.004, 0.006], held, 0.5)
    error = math.sqrt(0.005 ** 2 + 0.025 * 0.975 / 100)
    assert result["model"] == pytest.approx(0.025) and result["held_out"] == pytest.approx(0.04)
    assert result["below"] == 4 and result["z"] == pytest.approx((0.025 - 0.04) / error, rel=1e-12)


def binomial_tail(count, share, low, high):
    return sum(math.comb(count, j) * share ** j * (1 - share) ** (count - j) for j in range(low, high + 1))


def test_tail_probability_without_fit_error_is_the_binomial_by_hand():
    # 6 of 100 below P0 where the model gives 0.02: twice the upper tail from 6
    held = [0.1] * 6 + [1.0] * 94
    result = sentinels.leakage_statistic([0.02], [0.0], held, 0.5)
    by_hand = 2 * binomial_tail(100, 0.02, 6, 100)
    print(f"  probability {result['probability']:.8g}, by hand {by_hand:.8g}")
    assert result["probability"] == pytest.approx(by_hand, rel=1e-9)

    # 0 of 100 where the model gives 0.05: twice the lower tail, the one term
    result = sentinels.leakage_statistic([0.05], [0.0], [1.0] * 100, 0.5)
    assert result["probability"] == pytest.approx(2 * 0.95 ** 100, rel=1e-9)


def test_fit_error_widens_the_tail_probability():
    held = [0.1] * 8 + [1.0] * 92
    narrow = sentinels.leakage_statistic([0.02], [0.0], held, 0.5)["probability"]
    wide = sentinels.leakage_statistic([0.02], [0.01], held, 0.5)["probability"]

    # the mixture by hand: the binomial tail averaged over Y = 0.02 + 0.01 t, t on a fine normal grid
    grid = np.linspace(-8.0, 8.0, 4001)
    weights = np.exp(-grid ** 2 / 2)
    weights /= weights.sum()
    upper = sum(weight * binomial_tail(100, min(max(0.02 + 0.01 * t, 0.0), 1.0), 8, 100)
                for t, weight in zip(grid, weights))
    print(f"  without fit error {narrow:.4g}, with {wide:.6g}, by hand {2 * upper:.6g}")
    assert narrow < wide and wide == pytest.approx(2 * upper, rel=1e-3)


def leakage_case(fit_error):
    return sentinels.leakage_statistic([0.02], [fit_error], [0.1] * 9 + [1.0] * 91, 0.5)


@pytest.mark.parametrize("side, passes", [(1, True), (-1, False)])
def test_leakage_sentinel_just_either_side_of_its_threshold(side, passes):
    # the fit error at which the tail probability meets the false alarm, then a little more or less of it
    error = brentq(lambda value: leakage_case(value)["probability"] - sentinels.FALSE_ALARM, 0.0, 0.05, xtol=1e-14)
    result = leakage_case(error * (1 + side * JUST))
    print(f"  fit error {error:.6g}: probability {result['probability']:.8g} against {sentinels.FALSE_ALARM:g}")
    assert sentinels.leakage_verdict(result) is passes


@pytest.mark.parametrize("model, counted, sign", [(0.15, 2, 1), (0.02, 12, -1)])
def test_leakage_sentinel_fails_on_either_side(model, counted, sign):
    held = [0.1] * counted + [1.0] * (100 - counted)
    result = sentinels.leakage_statistic([model], [0.001], held, 0.5)
    assert math.copysign(1, result["z"]) == sign and not sentinels.leakage_verdict(result)


@pytest.mark.parametrize("arguments, message", [
    (([], [], [1.0, 2.0], 0.5), "not empty"),
    (([0.02], [0.01, 0.02], [1.0, 2.0], 0.5), "equally long"),
    (([1.5], [0.01], [1.0, 2.0], 0.5), "outside 0 .. 1"),
    (([0.02], [-0.01], [1.0, 2.0], 0.5), "not a finite number"),
    (([0.02], [0.01], [1.0, math.nan], 0.5), "held-out P"),
    (([0.02], [0.01], [1.0, 2.0], math.inf), "budget"),
])
def test_missing_or_garbled_leakage_inputs_fail(arguments, message):
    with pytest.raises(GateError, match=message):
        sentinels.leakage_statistic(*arguments)


def test_tail_yields_list_every_pair_without_a_fit():
    covariance = np.zeros((7, 7)).tolist()
    pairs = [("A rise", {"fit": PARAMETERS, "covariance": covariance}),
             ("A fall", {"failure": "gamma_y reached its limit (5)"}),
             ("B rise", None)]
    yields, errors, unfitted = sentinels.tail_yields(pairs, 1.0)
    assert len(yields) == len(errors) == 1
    assert unfitted == ["A fall: gamma_y reached its limit (5)", "B rise: no model record"]


def test_tail_yields_take_the_fits_own_leakage_axis():
    # P0 of 1 is ln P0 = 0 on the fit's axis, below the mode of 0.1
    covariance = np.zeros((7, 7)).tolist()
    (value,), _, _ = sentinels.tail_yields([("A rise", {"fit": PARAMETERS, "covariance": covariance})], 1.0)
    direct, _ = sentinels.tail_yield(PARAMETERS, covariance, float(fit.leakage_axis(np.array([1.0]))[0]))
    assert value == direct == pytest.approx(SplitNormal(**PARAMETERS).yield_at(np.inf, 0.0))
